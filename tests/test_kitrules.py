# ============================================================================
# test_kitrules.py - LU.b and wide-line spacing of layout/kitrules.py on cases
#                    drawn at test time by the scripts in tests/cases/
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KITRULES = ROOT / "layout" / "kitrules.py"


def kitrules(*args):
    """Exit code, the `name = number` figures, the violation lines and stderr of one run."""
    done = subprocess.run([sys.executable, str(KITRULES), *map(str, args)],
                          capture_output=True, text=True, timeout=600)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    places = [line.strip() for line in done.stdout.splitlines() if line.startswith("  ")]
    return done.returncode, figures, places, done.stderr


@pytest.fixture
def drawn(tmp_path):
    """Draw a case into a temporary GDS; its top cell is named after the case."""
    def draw(case):
        gds = tmp_path / f"{case}.gds"
        subprocess.run([sys.executable, str(CASES / f"{case}.py"), str(gds)], check=True, timeout=60)
        return gds
    return draw


# ---------------------------------------------------------------------------
# LU.b: every part of the N+ area within 20 um of a substrate tie
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, violations, worst_um", [
    ("latchup_far_tie", 2, 22.0),
    ("latchup_near_tie", 0, 19.0),
    ("latchup_at_limit", 0, 20.0),
    ("latchup_just_beyond", 1, 20.1),
    ("latchup_long_strip", 1, 30.0),
    ("latchup_diagonal_far", 1, math.hypot(15, 15)),
    ("latchup_diagonal_near", 0, math.hypot(13, 13)),
    ("latchup_off_axis_near", 0, 19.5),
    ("latchup_nwell_not_counted", 0, 5.0),
    ("latchup_pwell_block", 0, 5.0),
    ("latchup_tie_in_nwell", 1, 26.0),
    ("latchup_guard_ring", 1, 33.0),
    ("latchup_tie_in_subcell", 0, 19.0),
    ("latchup_no_tie", 1, math.inf),
])
def test_lu_b(drawn, case, violations, worst_um):
    code, figures, places, _ = kitrules(drawn(case), case, "lu_b")
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_worst_um"] == pytest.approx(worst_um, abs=0.005)
    assert len(places) == violations and all(place.startswith("LU.b N+ at") for place in places)
    assert "wide_space_violations" not in figures
    assert code == (1 if violations else 0)


def test_lu_b_places(drawn):
    _, _, places, _ = kitrules(drawn("latchup_far_tie"), "latchup_far_tie", "lu_b")
    assert sorted(place.split(" lies ")[0] for place in places) == [
        "LU.b N+ at (-22.000, 4.000) to (-21.000, 6.000) um",
        "LU.b N+ at (22.000, 4.000) to (23.000, 6.000) um"]
    _, _, places, _ = kitrules(drawn("latchup_long_strip"), "latchup_long_strip", "lu_b")
    assert places == ["LU.b N+ at (21.000, 4.000) to (31.000, 6.000) um lies 30.000 um"
                      " from the nearest substrate tie, limit 20 um"]


# ---------------------------------------------------------------------------
# Wide-line spacing: 0.22 um (Metal1, > 0.3 um), 0.24 um (Metal2-5, > 0.39 um)
# over runs above 1 um; 0.6 um above 10 um width and run; 5 um on TopMetal2
# (> 5 um, run above 50 um)
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, gaps", [
    ("wide_metal1_close", [("Metal1", 0.20, 0.22)] * 2),
    ("wide_metal1_clear", []),
    ("wide_metal1_narrow", []),
    ("wide_metal1_short_run", []),
    ("wide_metal1_long_run", [("Metal1", 0.20, 0.22)]),
    ("wide_metal1_pair_close", [("Metal1", 0.20, 0.22)]),
    ("wide_metal1_notch", [("Metal1", 0.20, 0.22)]),
    ("wide_metal1_line_end", []),
    ("wide_metal1_in_subcells", [("Metal1", 0.20, 0.22)] * 2),
    ("wide_metal2_close", [("Metal2", 0.23, 0.24)]),
    ("wide_metal2_clear", []),
    ("wide_metal2_long_run", [("Metal2", 0.22, 0.24)]),
    ("wide_metal3to5_close", [("Metal3", 0.23, 0.24), ("Metal4", 0.23, 0.24), ("Metal5", 0.23, 0.24)]),
    ("wide_metal_very_wide_close", [("Metal1", 0.50, 0.60), ("Metal4", 0.50, 0.60)]),
    ("wide_metal_very_wide_pair", [("Metal3", 0.50, 0.60)]),
    ("wide_metal_very_wide_tiers", [("Metal2", 0.22, 0.60)]),
    ("wide_metal_very_wide_clear", []),
    ("top_metal2_wide_close", [("TopMetal2", 4.50, 5.0)]),
    ("top_metal2_wide_clear", []),
    ("top_metal2_inductor", []),
])
def test_wide_space(drawn, case, gaps):
    code, figures, places, _ = kitrules(drawn(case), case, "wide_space")
    assert figures["wide_space_violations"] == len(gaps)
    found = [re.fullmatch(r"(\w+) space ([\d.]+) um at .* um, needs ([\d.]+) um", place).groups()
             for place in places]
    assert sorted((layer, float(space), float(needs)) for layer, space, needs in found) == sorted(gaps)
    assert "lu_b_violations" not in figures
    assert code == (1 if gaps else 0)


# ---------------------------------------------------------------------------
# Both rules on one cell, and what cannot be measured
# ---------------------------------------------------------------------------

def test_clean_section(drawn):
    code, figures, places, _ = kitrules(drawn("section_clean"), "section_clean")
    assert figures == {"lu_b_violations": 0, "lu_b_worst_um": 8.0, "wide_space_violations": 0}
    assert places == [] and code == 0


def test_broken_section(drawn):
    code, figures, places, _ = kitrules(drawn("section_broken"), "section_broken")
    assert figures == {"lu_b_violations": 1, "lu_b_worst_um": 25.0, "wide_space_violations": 1}
    assert len(places) == 2 and code == 1


def test_missing_file(tmp_path):
    code, figures, places, error = kitrules(tmp_path / "nothing.gds", "section_clean")
    assert code == 2 and figures == {} and places == []
    assert "cannot read" in error


def test_not_a_gds(tmp_path):
    (tmp_path / "text.gds").write_text("not a layout\n")
    code, figures, _, error = kitrules(tmp_path / "text.gds", "section_clean")
    assert code == 2 and figures == {} and "cannot read" in error


def test_missing_cell(drawn):
    code, figures, places, error = kitrules(drawn("section_clean"), "no_such_cell")
    assert code == 2 and figures == {} and places == []
    assert "no cell no_such_cell" in error


def test_lu_b_without_activ_is_not_measured(drawn):
    code, figures, _, error = kitrules(drawn("wide_metal1_clear"), "wide_metal1_clear", "lu_b")
    assert code == 2 and figures == {} and "no Activ" in error


def test_lu_b_without_nplus_outside_nwell_is_not_measured(drawn):
    code, figures, _, error = kitrules(drawn("latchup_all_in_nwell"), "latchup_all_in_nwell", "lu_b")
    assert code == 2 and figures == {} and "no N+ Activ outside NWell" in error


def test_wide_space_without_metal_is_not_measured(drawn):
    code, figures, _, error = kitrules(drawn("latchup_near_tie"), "latchup_near_tie", "wide_space")
    assert code == 2 and figures == {} and "wide_space: none of" in error


def test_rule_not_measured_fails_the_run(drawn):
    """A metal-only cell: wide spacing is measured, LU.b is not, and the run fails."""
    code, figures, _, error = kitrules(drawn("wide_metal1_clear"), "wide_metal1_clear")
    assert figures == {"wide_space_violations": 0}
    assert code == 2 and "LU.b" in error


def test_unknown_rule(drawn):
    code, figures, _, _ = kitrules(drawn("section_clean"), "section_clean", "lu_a")
    assert code == 2 and figures == {}


# ---------------------------------------------------------------------------
# The cases' layer numbers are the kit's
# ---------------------------------------------------------------------------

def test_case_layers_are_the_kits():
    lyp = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not lyp.is_file():
        pytest.skip("kit layer map not found under $PDK_ROOT")
    kit = dict(re.findall(r"<name>(\S+)</name>\s*<source>(\d+/\d+)</source>", lyp.read_text()))
    sys.path.insert(0, str(CASES))
    try:
        from kitdraw import LAYERS
    finally:
        sys.path.remove(str(CASES))
    for name, (layer, datatype) in LAYERS.items():
        assert kit[name if "." in name else name + ".drawing"] == f"{layer}/{datatype}", name
