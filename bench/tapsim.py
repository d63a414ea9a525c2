# ============================================================================
# tapsim.py - ngspice fixture and runs for the command benches
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

from retlag import runs
from retlag import trim as trimming

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "retlag_tap.spice"

TRIM_VDD = 1.2
TRIM_TEMP = 27
SOURCE_OHMS = 1000
LOAD_SIDE = 25.8e-6
RESET_FCODE = 16
RESET_RCODE = 8


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Run conditions
# ----------------------------------------------------------------------------

def conditions():
    """The corner of this run, as signoff hands it over."""
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
        }
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run this bench through signoff") from None


def bits(code, width):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit in {width} bits")
    return [(code >> bit) & 1 for bit in reversed(range(width))]


# ----------------------------------------------------------------------------
# Fixture
# ----------------------------------------------------------------------------

def fixture(run, fcode, rcode, vdd=None, temp=None, supply=None, codes=None, stimulus="", common_offset=0.0):
    """The deck's text: header, conditions, the tap, its source and its loads.

    The circuit part is the same in every deck of a run, so a mismatch sample
    draws the same values in each of them. Only values and analyses change.
    """
    vdd = run["vdd"] if vdd is None else vdd
    temp = run["temp"] if temp is None else temp
    fbits, rbits = bits(fcode, 5), bits(rcode, 4)
    supply = supply or "dc {vdd}"
    codes = codes or (lambda level: f"dc {{vdd*{level}}}")
    lines = [
        f"* Retlag tap at FCODE {fcode}, RCODE {rcode}",
        f".include {run['header']}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {run['netlist']}",
        f".include {TOP}",
        "",
        "* supply and codes",
        f"vsupply vdd 0 {supply}",
        *(f"vf{4 - index} f{4 - index} 0 {codes(level)}" for index, level in enumerate(fbits)),
        *(f"vr{3 - index} r{3 - index} 0 {codes(level)}" for index, level in enumerate(rbits)),
        "",
        "* source: the preceding stage, biased from VCM, through its own resistance",
        "ecm cmref 0 vcm 0 1",
        f"vcmoff cmshift cmref dc {common_offset}",
        f"vsig sig 0 dc 0 ac 1 {stimulus}",
        "esp sp cmshift sig 0 0.5",
        "esn sn cmshift sig 0 -0.5",
        f"rsp sp inp {SOURCE_OHMS} noisy=0",
        f"rsn sn inn {SOURCE_OHMS} noisy=0",
        "",
        "* tap and its sampling loads",
        "xdut vdd 0 inp inn outp outn vcm f4 f3 f2 f1 f0 r3 r2 r1 r0 retlag_tap",
        f"xloadp outp 0 cap_cmim w={LOAD_SIDE} l={LOAD_SIDE}",
        f"xloadn outn 0 cap_cmim w={LOAD_SIDE} l={LOAD_SIDE}",
        "",
        ".option method=gear reltol=1e-4",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

_FAILED = re.compile(r"(?im)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*failed!.*)$")


def simulate(run, name, text):
    """Runs one deck in the run's folder; returns ngspice's output."""
    deck = run["folder"] / f"{name}.sp"
    deck.write_text(text + ".end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=run["folder"], capture_output=True, text=True)
    output = done.stdout + done.stderr
    (run["folder"] / f"{name}.log").write_text(output)
    if done.returncode != 0 or (fault := _FAILED.search(output)):
        reason = fault[0].strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}); see {deck.with_suffix('.log')}")
    return output


def printed(output, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", output)
    if not found:
        raise SimulationError(f"ngspice printed no value for {name}")
    return float(found[-1])


def table(path, columns):
    """Reads a wrdata file into one array a column."""
    try:
        return runs.wrdata(path, columns)
    except runs.RunError as error:
        raise SimulationError(str(error)) from None


# ----------------------------------------------------------------------------
# Analyses
# ----------------------------------------------------------------------------

def tap_response(run, name, fcode, rcode, frequencies, **conditions):
    """Complex tap response (OUTP - OUTN) / (INP - INN) at each frequency."""
    analyses = ["op"]
    for index, frequency in enumerate(frequencies):
        analyses += [
            f"ac lin 1 {frequency:g} {frequency:g}",
            "let h = (v(outp) - v(outn)) / (v(inp) - v(inn))",
            f"let hr{index} = real(h)",
            f"let hi{index} = imag(h)",
            f"print hr{index} hi{index}",
        ]
    text = fixture(run, fcode, rcode, **conditions) + control(analyses)
    output = simulate(run, name, text)
    return {frequency: complex(printed(output, f"hr{index}"), printed(output, f"hi{index}"))
            for index, frequency in enumerate(frequencies)}


def control(lines):
    return "\n.control\n" + "\n".join(lines) + "\n.endc\n"


def trim(run):
    """The production trim at 1.2 V and 27 C on this run's process."""
    count = 0

    def measure(fcode, rcode):
        nonlocal count
        count += 1
        return tap_response(run, f"trim{count:02d}", fcode, rcode, (trimming.PHASE_HZ, trimming.HIGH_HZ, trimming.LOW_HZ),
                            vdd=TRIM_VDD, temp=TRIM_TEMP)

    return trimming.trim(measure)
