# ============================================================================
# tapsim.py - ngspice fixture and runs for the command benches
# ============================================================================

import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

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
            "seed": os.environ.get("SIGNOFF_SEED", ""),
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

def code_pins(fcode, rcode):
    """Source name and logic level of each code pin, VF4 to VF0 then VR3 to VR0."""
    fbits, rbits = bits(fcode, 5), bits(rcode, 4)
    return ([(f"vf{4 - index}", level) for index, level in enumerate(fbits)]
            + [(f"vr{3 - index}", level) for index, level in enumerate(rbits)])


def fixture(run, fcode, rcode, vdd=None, temp=None, supply=None, codes=None, stimulus="", common_offset=0.0):
    """The deck's text: header, conditions, the tap, its source and its loads.

    The circuit part is the same in every deck of a run, so a mismatch sample
    draws the same values in each of them. Only values and analyses change.
    """
    vdd = run["vdd"] if vdd is None else vdd
    temp = run["temp"] if temp is None else temp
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
        *(f"{source} {source[1:]} 0 {codes(level)}" for source, level in code_pins(fcode, rcode)),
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

_FAILED = re.compile(r"(?im)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*failed!.*"
                     r"|.*no such command.*)$")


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


class Session:
    """One ngspice process in pipe mode over one deck, for a series of analyses
    between which only sources are altered.

    The deck is parsed once, so a mismatch sample keeps its draw, and each
    analysis still solves its own operating point. Everything ngspice prints
    goes to NAME.log in the run's folder.
    """

    _PROMPT = re.compile(r"^(ngspice \d+ -> )+")
    _DONE = "retlag_session_done"

    def __init__(self, run, name, text):
        self.name = name
        deck = run["folder"] / f"{name}.sp"
        deck.write_text(text + ".end\n")
        self.log = open(run["folder"] / f"{name}.log", "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", deck.name], cwd=run["folder"],
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command(["set noaskquit"])

    def command(self, lines):
        """Sends lines and returns what ngspice printed for them."""
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {self._DONE}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self.close()
            raise SimulationError(f"{self.name}: ngspice stopped; see {self.log.name}") from None
        output = []
        for line in self.process.stdout:
            line = self._PROMPT.sub("", line)
            self.log.write(line)
            if line.strip() == self._DONE:
                break
            output.append(line)
        else:
            self.close()
            raise SimulationError(f"{self.name}: ngspice stopped; see {self.log.name}")
        text = "".join(output)
        if fault := _FAILED.search(text):
            self.close()
            raise SimulationError(f"{self.name}: ngspice failed ({fault[0].strip()}); see {self.log.name}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()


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

def ac_grid(frequencies, most=1000):
    """Linear AC sweep whose points fall on every frequency: (points, low, high).

    The step is the largest that divides each frequency's distance from the
    lowest, so one sweep and one operating point give all of them.
    """
    hertz = sorted({round(frequency) for frequency in frequencies})
    if len(hertz) < 2 or hertz[0] <= 0:
        raise ValueError(f"an AC grid needs two positive frequencies, not {frequencies}")
    step = 0
    for frequency in hertz[1:]:
        step = math.gcd(step, frequency - hertz[0])
    points = (hertz[-1] - hertz[0]) // step + 1
    if points > most:
        raise ValueError(f"the frequencies {frequencies} need {points} AC points, more than {most}")
    return points, hertz[0], hertz[-1]


def response_analyses(name, frequencies):
    """Analyses of the tap response (OUTP - OUTN) / (INP - INN) at each
    frequency, from one AC sweep over a linear grid that holds them all."""
    points, low, high = ac_grid(frequencies)
    return [
        f"ac lin {points} {low} {high}",
        "let h = (v(outp) - v(outn)) / (v(inp) - v(inn))",
        f"wrdata {name}.dat real(h) imag(h)",
        *ALIVE,
    ]


def response_read(run, name, frequencies, output):
    """Complex response at each frequency from what response_analyses wrote."""
    alive(output, name)
    grid, (real, imag) = table(run["folder"] / f"{name}.dat", 2)
    response = {}
    for frequency in frequencies:
        row = np.flatnonzero(np.isclose(grid, frequency, rtol=1e-9, atol=0))
        if len(row) != 1:
            raise SimulationError(f"{name}: the AC sweep holds no point at {frequency:g} Hz")
        response[frequency] = complex(real[row[0]], imag[row[0]])
    return response


# Reads of the operating point behind each analysis. The reference current
# and VCM must be those of the live state (the startup bench's windows, above
# 2 uA and 0.15 V): the solver can land in the dead state without an error.
ALIVE = [
    "let op_iref_ua = 1e6 * abs(@n.xdut.xfdac.xmpi.nsg13_lv_pmos[ids])",
    "let op_vcm_v = @n.xdut.xbias.xmfb.nsg13_lv_nmos[vds]",
    "print op_iref_ua op_vcm_v",
]
ALIVE_IREF_UA = 2
ALIVE_VCM_V = 0.15


def alive(output, name):
    """The reference current and VCM that ALIVE printed last; raises for the dead state."""
    iref, vcm = printed(output, "op_iref_ua"), printed(output, "op_vcm_v")
    if not (iref > ALIVE_IREF_UA and vcm > ALIVE_VCM_V):
        raise SimulationError(f"{name}: the operating point is the dead state (reference {iref:.3g} uA, "
                              f"VCM {vcm:.3g} V)")
    return iref, vcm


def control(lines):
    return "\n.control\n" + "\n".join(lines) + "\n.endc\n"


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------
# The production trim runs at 1.2 V and 27 C on the run's process and mismatch
# sample, so its codes depend on neither the run's own supply and temperature
# nor its bench. Every run of one signoff sim or run that shares the process
# and the sample shares one trim: the first run that needs it trims, in a
# folder of its own under the output folder's trim/, and the others wait on
# its lock and read its codes. Each run folder keeps a trim.json that names
# that folder. Outside an output folder of signoff, each run trims alone.

TRIM_MEASUREMENTS = (trimming.PHASE_HZ, trimming.HIGH_HZ, trimming.LOW_HZ)
_CONDITION_LINE = re.compile(r"^\.(temp\s|param\s+vdd\s*=)")


def trim_key(run):
    """Digest of all that a trim rests on: the header without the run's own
    supply and temperature, the netlist, the top cell and this code, each
    without its comment lines, which name the run and its bench."""
    digest = hashlib.sha256()
    for path in (run["header"], run["netlist"], TOP, Path(trimming.__file__), Path(__file__)):
        lines = [line.strip() for line in path.read_text().splitlines()]
        kept = [line for line in lines if line and not line.startswith("*") and not _CONDITION_LINE.match(line)]
        digest.update(("\n".join(kept) + "\0").encode())
    return digest.hexdigest()


def trim_folder(run, key):
    """Folder of the shared trim, or None where the run is not under spec/."""
    folder = run["folder"].resolve()
    if len(folder.parents) < 3 or folder.parents[1].name != "spec":
        return None
    label = re.sub(r"[^A-Za-z0-9]+", "_", f"{run['corner']}_{run['seed']}").strip("_") or "run"
    return folder.parents[2] / "trim" / f"{label}_{key[:12]}"


def _trim_here(run, folder):
    """The trim in one ngspice session, its codes altered between measurements."""
    where = dict(run, folder=folder)
    session = Session(where, "trim", fixture(where, RESET_FCODE, RESET_RCODE, vdd=TRIM_VDD, temp=TRIM_TEMP))
    count = 0

    def measure(fcode, rcode):
        nonlocal count
        count += 1
        name = f"trim{count:02d}"
        pins = [f"alter {source} dc={TRIM_VDD * level:g}" for source, level in code_pins(fcode, rcode)]
        output = session.command(pins + response_analyses(name, TRIM_MEASUREMENTS))
        return response_read(where, name, TRIM_MEASUREMENTS, output)

    try:
        return trimming.trim(measure)
    finally:
        session.close()


def _record(run, folder):
    """The trim made in folder, as trim.json holds it."""
    try:
        result = _trim_here(run, folder)
    except trimming.TrimError as error:
        return {"error": str(error), "folder": str(folder)}
    return {"fcode": result.fcode, "rcode": result.rcode, "phase_error_deg": result.phase_error_deg,
            "gain_ratio_db": result.gain_ratio_db, "folder": str(folder),
            "readings": [[*pair, *result.readings[pair]] for pair in result.measured]}


def _result(record):
    if "error" in record:
        raise trimming.TrimError(record["error"])
    measured = [(fcode, rcode) for fcode, rcode, _, _ in record["readings"]]
    return trimming.TrimResult(fcode=record["fcode"], rcode=record["rcode"], measurements=len(measured),
                               phase_error_deg=record["phase_error_deg"], gain_ratio_db=record["gain_ratio_db"],
                               measured=measured,
                               readings={(fcode, rcode): (phase, ratio)
                                         for fcode, rcode, phase, ratio in record["readings"]})


def trim(run):
    """The production trim at 1.2 V and 27 C on this run's process and sample.

    Raises TrimError where the procedure bins the part, in every run that
    shares the trim.
    """
    key = trim_key(run)
    folder = trim_folder(run, key)
    if folder is None:
        record = _record(run, run["folder"])
    else:
        folder.mkdir(parents=True, exist_ok=True)
        with open(folder / "lock", "a") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            done = folder / "trim.json"
            if done.is_file():
                record = json.loads(done.read_text())
            else:
                record = _record(run, folder)
                partial = folder / "trim.json.part"
                partial.write_text(json.dumps(record, indent=1) + "\n")
                partial.replace(done)
    (run["folder"] / "trim.json").write_text(json.dumps(record, indent=1) + "\n")
    return _result(record)
