# ============================================================================
# test_tapsim.py - AC grid and shared trim of the command benches
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import tapsim
from retlag import trim


def test_grid_holds_the_trim_frequencies():
    points, low, high = tapsim.ac_grid((trim.PHASE_HZ, trim.HIGH_HZ, trim.LOW_HZ))
    step = (high - low) / (points - 1)
    assert (points, low, high) == (50, 200e3, 10e6)
    for frequency in (trim.PHASE_HZ, trim.HIGH_HZ, trim.LOW_HZ):
        assert (frequency - low) / step == pytest.approx(round((frequency - low) / step))


def test_grid_refuses_too_many_points():
    with pytest.raises(ValueError):
        tapsim.ac_grid((0.2e6, 5e6 + 1, 10e6))


def test_grid_refuses_a_single_frequency():
    with pytest.raises(ValueError):
        tapsim.ac_grid((5e6, 5e6))


def run_in(tmp_path, folder, temp, vdd, seed="1"):
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    folder.mkdir(parents=True)
    header.write_text(f"* tt\n.lib models mos_tt\n.option seed={seed}\n.temp {temp}\n.param vdd={vdd}\n")
    netlist.write_text(f"* The cells of bench {folder.parent.name}\nr1 a 0 1k\n")
    return {"header": header, "netlist": netlist, "folder": folder, "vdd": vdd, "temp": temp,
            "corner": "tt", "seed": seed}


def test_runs_of_one_process_share_a_trim(tmp_path):
    cold = run_in(tmp_path, tmp_path / "out" / "spec" / "ac" / "tt_cold", -20, 1.08)
    hot = run_in(tmp_path, tmp_path / "out" / "spec" / "thd" / "tt", 85, 1.32)
    assert tapsim.trim_key(cold) == tapsim.trim_key(hot)
    assert tapsim.trim_folder(cold, tapsim.trim_key(cold)) == tapsim.trim_folder(hot, tapsim.trim_key(hot))
    assert tapsim.trim_folder(cold, tapsim.trim_key(cold)).parent == tmp_path / "out" / "trim"


def test_mismatch_samples_trim_alone(tmp_path):
    first = run_in(tmp_path, tmp_path / "out" / "spec" / "ac" / "sample_1", 27, 1.2, seed="11")
    second = run_in(tmp_path, tmp_path / "out" / "spec" / "ac" / "sample_2", 27, 1.2, seed="12")
    assert tapsim.trim_key(first) != tapsim.trim_key(second)


def test_a_run_outside_signoff_trims_in_its_folder(tmp_path):
    run = run_in(tmp_path, tmp_path / "alone", 27, 1.2)
    assert tapsim.trim_folder(run, tapsim.trim_key(run)) is None
