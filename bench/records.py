#!/usr/bin/env python3
# ============================================================================
# records.py - long model records of the tap, written to doc/records.md
# ============================================================================

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from modelbench import CAPACITANCES, CONDUCTANCES
from retlag import blockrun, model, runs
from retlag.trim import FCODE_TOP, PHASE_HZ

ROOT      = Path(__file__).resolve().parent.parent
CONFIG    = "signoff/retlag.toml"
LIMITS    = ROOT / "signoff" / "retlag.limits.toml"
RECORDS   = ROOT / "build" / "records"
DOCUMENT  = ROOT / "doc" / "records.md"
TOP       = ROOT / "cells" / "retlag_tap.spice"
SIGNOFF   = os.environ.get("SIGNOFF", "signoff")
CORES     = 2

PROCESSES    = ["tt", "ss", "ff", "sf", "fs"]
TEMPERATURES = [-20, 0, 27, 55, 85]

K_OVER_Q    = 8.617333e-5        # V/K

PARTS         = 1000
MISMATCH_SEED = 1234
YIELD_CORNERS = ["ss", "tt"]

NOISE_POINTS_MHZ = [0.2, 0.5, 1, 2, 5, 10, 20]


class RecordError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown commit (git rev-parse failed)"
    # The records' own document does not count, since each record rewrites it
    dirty = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc/records.md"], cwd=ROOT,
                           capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def spec_row(row):
    limits = tomllib.loads(LIMITS.read_text())
    for spec in limits.get("spec", []):
        if spec["name"] == row:
            return spec
    raise RecordError(f"the specification has no row {row}")


def limit(row):
    return spec_row(row)["max"]


class Simulation:
    """One signoff sim command and the run folders that it leaves."""

    def __init__(self, name, benches, corners, at, cores=CORES):
        self.folder = RECORDS / name
        self.command = [SIGNOFF, "sim", CONFIG, *benches, "--corner", ",".join(corners),
                        "--samples", "0", "-j", str(cores), "--out", str(self.folder.relative_to(ROOT))]
        for key, values in at:
            self.command += ["--at", f"{key}={values}"]
        self.returncode = None

    @property
    def text(self):
        return " ".join(self.command)

    def run(self):
        RECORDS.mkdir(parents=True, exist_ok=True)
        print(f"running {self.text}", file=sys.stderr, flush=True)
        done = subprocess.run(self.command, cwd=ROOT, capture_output=True, text=True)
        self.folder.with_suffix(".log").write_text(done.stdout + done.stderr)
        self.returncode = done.returncode


def collect(simulation, bench, points, wanted):
    """(run folder, figures) of every point, each wanted figure printed, or
    RecordError naming what failed."""
    failures = []
    if simulation.returncode not in (0, 1):
        failures.append(f"signoff sim exited with {simulation.returncode}")
    try:
        found = {(run.corner, round(run.temp, 3), round(run.vdd, 3)): run
                 for run in runs.sweep(simulation.folder, bench)}
    except runs.RunError as error:
        failures.append(str(error))
        found = {}
    results = {}
    for point in points if found else []:
        run = found.get((point[0], round(point[1], 3), round(point[2], 3)))
        missing = [name for name in wanted if run is not None and name not in run.figures]
        if run is None:
            failures.append(f"{bench} at {label(point)}: no run folder")
        elif missing:
            failures.append(f"{bench} at {label(point)}: no {missing[0]} printed")
        else:
            results[point] = (run.folder, run.figures)
    if failures:
        log = simulation.folder.with_suffix(".log")
        lines = [line.strip() for line in log.read_text().splitlines() if line.strip()] if log.is_file() else []
        failures.append(f"signoff's output ends with {lines[-1]!r}" if lines else "signoff printed nothing")
        raise RecordError("; ".join(failures))
    return results


def label(point):
    corner, temp, vdd = point
    return f"{corner}, {temp:g} C, {vdd:g} V"


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def publish(name, body):
    """Writes the record to build/records and between its markers in doc/records.md."""
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / f"{name}.md").write_text(body + "\n")
    print(body)
    begin, end = f"<!-- record {name} begin -->", f"<!-- record {name} end -->"
    text = DOCUMENT.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise RecordError(f"doc/records.md must hold exactly one pair of markers for record {name}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    DOCUMENT.write_text(f"{head}{begin}\n\n{body}\n\n{end}{tail}")


def origin(command, simulations, seconds, at):
    runs = "".join(f"\n\n    {simulation.text}" for simulation in simulations)
    return (f"Made by `{command}` at commit {at}, which ran the command{'s' * (len(simulations) > 1)} "
            f"below in {seconds:.0f} s.{runs}")


def failure(command, simulations, seconds, at, error):
    return (origin(command, simulations, seconds, at)
            + f"\n\nThe record failed and no table was written: {error}.")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Section model from a model bench run
# ---------------------------------------------------------------------------

PARAMETERS = {**{name: 1 for name in CONDUCTANCES}, **{f"{name}_pf": 1e-12 for name in CAPACITANCES},
              "f_mirror_mhz": 1e6, "f_well_khz": 1e3}


def printed_section(values):
    """model.Section from the parameters that the model bench printed."""
    fields = {}
    for name, scale in PARAMETERS.items():
        key = re.sub(r"_(pf|mhz|khz)$", "", name)
        fields[key] = values[f"par_{name}"][0] * scale
    section = model.Section(**fields)
    rebuilt, printed = model.f90_hz(section), values["f90_model_mhz"][0] * 1e6
    if abs(rebuilt / printed - 1) > 1e-4:
        raise RecordError(f"the printed parameters give {rebuilt / 1e6:.4f} MHz, "
                          f"not the bench's {printed / 1e6:.4f} MHz")
    return section


def phase_slope_deg(section, frequency=PHASE_HZ):
    """Phase of one section per unit of ln f at the frequency, in degrees."""
    step = 1e-3
    low, high = model.transfer(section, [frequency * (1 - step), frequency * (1 + step)])
    turn = np.angle(high / low, deg=True)
    return abs(turn) / math.log((1 + step) / (1 - step))


# ---------------------------------------------------------------------------
# Kit mismatch
# ---------------------------------------------------------------------------
# sg13g2_moslv_mod_mismatch.lib draws every sg13_lv_nmos and sg13_lv_pmos
# instance with delvto = agauss(0, delvto_mm / sqrt(m l w 1e12)), factuo =
# agauss(1, factuo_mm / sqrt(m l w 1e12)), w = agauss(w, dw_mm) and
# l = agauss(l, dl_mm), one sigma each, with the constants of
# sg13g2_moslv_mismatch.lib; cornerMOSlv.lib adds both files in its
# mos_*_mismatch sections, which signoff uses for its samples.

def kit_mismatch():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RecordError("PDK_ROOT is not set, so the kit's mismatch constants cannot be read")
    path = Path(root) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    text = path.read_text()
    constants = {}
    for kind in ("nmos", "pmos"):
        constants[kind] = {}
        for name in ("delvto", "factuo", "dw", "dl"):
            found = re.search(rf"(?m)^\.param\s+sg13g2_lv_{kind}_{name}_mm\s*=\s*(\S+)", text)
            if not found:
                raise RecordError(f"sg13g2_moslv_mismatch.lib sets no sg13g2_lv_{kind}_{name}_mm")
            constants[kind][name] = float(found[1])
    return constants


def inversion_share(gm, gmb, current, temp):
    """d ln gm / d ln I from the EKV interpolation at the printed gm/Id, with
    the slope factor n = 1 + gmb / gm."""
    thermal = K_OVER_Q * (temp + 273.15)
    g = min(gm / current * (1 + gmb / gm) * thermal, 1.0)
    q = 2 / g - 1
    inversion = (q * q - 1) / 4
    return 1 - 2 * inversion / (q * (1 + q))


# ---------------------------------------------------------------------------
# Output node of one half
# ---------------------------------------------------------------------------
# I02 is what the sinks and the K copy take from the output less I01, so
# each of those currents moves it whole. The removal sink and Mx's bias Mg
# reach it through the diode and the copy. Mx carries the current that Mg
# sets, and Mc carries none, so neither is drawn.

ROLES = ["sinks", "mk", "md", "mr", "mg", "m1", "m2"]


class OutputNode:
    def __init__(self, folder, constants, temp):
        deck = (folder / "section.sp").read_text()
        netlist = Path(re.findall(r"(?m)^\.include\s+(\S+)", deck)[1]).read_text()
        (ports, elements), _ = blockrun.tap_sections(netlist, deck, TOP.read_text())
        probe = blockrun.Half(elements, ports, {})
        own = [e for e in elements if e.kind in ("nmos", "pmos") and probe.p_side(e)]
        values = blockrun.read_printed((folder / "section.log").read_text(), blockrun.requests(own))
        self.half = blockrun.Half(own, ports, values)

        self.devices = {role: self.half.transistors(role) for role in ROLES}
        empty = [role for role, found in self.devices.items() if not found]
        if empty:
            raise RecordError(f"{folder.name}: section 1 has no {empty[0]} device on its positive half")
        self.current, self.vt_sigma, self.beta_sigma = {}, {}, {}
        for role, devices in self.devices.items():
            for element in devices:
                m, l = element.multiplier, element.length
                w = element.width / m
                kit = constants[element.kind]
                area = math.sqrt(m * w * l * 1e12)
                self.current[element.path] = abs(blockrun.value(values, element, "ids"))
                self.vt_sigma[element.path] = kit["delvto"] / area
                self.beta_sigma[element.path] = math.sqrt((kit["factuo"] / area) ** 2
                                                          + (kit["dw"] / w) ** 2 + (kit["dl"] / l) ** 2)
        self.total = {role: sum(self.current[e.path] for e in devices) for role, devices in self.devices.items()}
        self.gm = {role: self.half.total(role, "gm") for role in ROLES}
        self.share = {role: inversion_share(self.gm[role], self.half.total(role, "gmb"), self.total[role], temp)
                      for role in ("m1", "m2", "mk", "md")}
        self.ratio = self.gm["mk"] / self.gm["md"]

    def own_sigma(self, element):
        """Sigma of a device's drain current at fixed terminal voltages."""
        gm = blockrun.value(self.half.values, element, "gm")
        return math.hypot(gm * self.vt_sigma[element.path],
                          self.current[element.path] * self.beta_sigma[element.path])

    def reach(self, role):
        """How much of a device's own current error lands on I02."""
        return {"sinks": 1.0, "mk": 1.0, "md": self.ratio, "mr": self.ratio,
                "mg": self.ratio, "m1": math.sqrt(0.5), "m2": 0.0}[role]

    def role_sigma(self, role):
        return math.sqrt(sum(self.own_sigma(e) ** 2 for e in self.devices[role]))

    def draw(self, rng, parts):
        """Relative moves of gm2, gm1 and K_eff in each half of each section,
        arrays of shape (parts, section, half)."""
        shape = (parts, 2, 2)
        error, beta = {}, {}
        for role, devices in self.devices.items():
            error[role] = np.zeros(shape)
            beta[role] = np.zeros(shape)
            for element in devices:
                gm = blockrun.value(self.half.values, element, "gm")
                current = self.current[element.path]
                vt = rng.standard_normal(shape) * self.vt_sigma[element.path]
                spread = rng.standard_normal(shape) * self.beta_sigma[element.path]
                error[role] += gm * vt + current * spread
                beta[role] += current * spread / self.total[role]

        # M1 pair splits a shared tail, so the two halves move oppositely
        pair = (error["m1"] - error["m1"][:, :, ::-1]) / 2

        diode = error["mg"] - error["mr"]
        copy = error["mk"] - self.ratio * error["md"] + self.ratio * diode
        i02 = error["sinks"] + copy - pair

        share = self.share
        gm2 = share["m2"] * i02 / self.total["m2"] + (1 - share["m2"]) * beta["m2"]
        gm1 = share["m1"] * pair / self.total["m1"] + (1 - share["m1"]) * beta["m1"]
        gmk = share["mk"] * copy / self.total["mk"] + (1 - share["mk"]) * beta["mk"]
        gmd = share["md"] * diode / self.total["md"] + (1 - share["md"]) * beta["md"]
        return gm2, gm1, gmk - gmd


# ---------------------------------------------------------------------------
# yield: 1000 two-section parts through the production trim
# ---------------------------------------------------------------------------

def trim_readings(folder):
    """(fcode, rcode) to the phase of -H at 5 MHz of each trim measurement,
    from the run's trim.json."""
    try:
        record = json.loads((folder / "trim.json").read_text())
        return {(int(fcode), int(rcode)): float(phase) for fcode, rcode, phase, _ in record["readings"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{folder.name}: trim.json is missing or unreadable ({error})") from None


def fcode_step_deg(readings, fcode, rcode):
    """Tap phase per FCODE step at the trimmed RCODE, fitted to the trim's own
    readings within three codes of the trimmed FCODE."""
    near = sorted((code, phase) for (code, held), phase in readings.items()
                  if held == rcode and abs(code - fcode) <= 3)
    if len(near) < 2:
        raise RecordError(f"the trim read fewer than two codes near FCODE {fcode} at RCODE {rcode}")
    codes, phases = zip(*near)
    return float(np.polyfit(codes, phases, 1)[0])


def trimmed_yield(node, section, trim, rng):
    gm2, gm1, mirror = node.draw(rng, PARTS)
    s2 = model.f90_sensitivity(section, "gm2", "gmb2")
    s1 = model.f90_sensitivity(section, "gm1")
    sk = model.f90_sensitivity(section, "K_eff")
    halves = s2 * gm2 + s1 * gm1 + sk * mirror
    untrimmed = halves.mean(axis=2)

    # Tester: nearest FCODE to the phase target, RCODE held
    slope = phase_slope_deg(section)
    step = trim["step_deg"]
    per_code = step / (2 * slope)
    residual = trim["phase_deg"] + slope * untrimmed.sum(axis=1)
    shift = np.round(-residual / step)
    code = trim["fcode"] + shift
    binned = (code < 0) | (code > FCODE_TOP)
    final = np.log(trim["f90_hz"]) + untrimmed + (shift * per_code)[:, None]
    error = 100 * np.abs(np.exp(final) / PHASE_HZ - 1)
    meets = ~binned & (error.max(axis=1) <= trim["limit"])

    return {"section_sigma": 100 * untrimmed.std(),
            "difference_sigma": 100 * (untrimmed[:, 0] - untrimmed[:, 1]).std(),
            "half_sigma": 100 * halves.std(),
            "meets": int(meets.sum()), "binned": int(binned.sum()),
            "worst": float(error.max()), "per_code_pct": 100 * per_code,
            "s2": s2, "s1": s1, "sk": sk, "slope": slope}


def relation_sigma(node, section):
    """model.f90_sigma_pct of one half, each output-node current whole."""
    sigmas = [node.reach(role) * node.role_sigma(role) for role in ROLES if role != "m2"]
    return model.f90_sigma_pct(section, node.total["m2"], sigmas)


def record_yield():
    started, at = time.monotonic(), commit()
    simulation = Simulation("yield", ["model", "ac"], YIELD_CORNERS, [("vdd", "1.2"), ("temp", "27")])
    simulation.run()
    command = "make record-yield"
    points = [(corner, 27.0, 1.2) for corner in YIELD_CORNERS]
    try:
        bench = collect(simulation, "model", points, ["f90_model_mhz", "par_gm1", "par_f_mirror_mhz"])
        ac = collect(simulation, "ac", points, ["fcode", "rcode", "trim_phase_deg", "f90_section1_mhz",
                                                "f90_section2_mhz", "trim_failed"])
        constants = kit_mismatch()
        f90_limit = limit("f90_trimmed")
        yield_row = spec_row("trim_yield")
        if not {"samples", "min"} <= set(yield_row):
            raise RecordError("the trim_yield row gives no sample count or no least share")
        results = {}
        for point in points:
            folder, values = bench[point]
            trimmed_folder, trimmed = ac[point]
            if trimmed["trim_failed"][0]:
                raise RecordError(f"the ac bench's trim failed at {label(point)}")
            section = printed_section(values)
            node = OutputNode(folder, constants, point[1])
            fcode, rcode = int(trimmed["fcode"][0]), int(trimmed["rcode"][0])
            trim = {"fcode": fcode, "phase_deg": trimmed["trim_phase_deg"][0], "limit": f90_limit,
                    "step_deg": fcode_step_deg(trim_readings(trimmed_folder), fcode, rcode),
                    "f90_hz": 1e6 * np.array([trimmed["f90_section1_mhz"][0], trimmed["f90_section2_mhz"][0]])}
            outcome = trimmed_yield(node, section, trim, np.random.default_rng(MISMATCH_SEED))
            outcome["relation"] = relation_sigma(node, section)
            results[point] = (node, trim, rcode, outcome)
    except (RecordError, blockrun.BlockRunError, ValueError, OSError) as error:
        publish("yield", failure(command, [simulation], time.monotonic() - started, at, error))
        return 1

    body = [origin(command, [simulation], time.monotonic() - started, at)]
    body.append("The kit's local mismatch constants that the record used are listed below.")
    rows = [[f"sg13_lv_{kind}", f"{1e3 * kit['delvto']:g} mV um", f"{100 * kit['factuo']:g} % um",
             f"{1e9 * kit['dw']:g} nm", f"{1e9 * kit['dl']:g} nm"] for kind, kit in constants.items()]
    body.append(table(["Model", "delvto_mm", "factuo_mm", "dw_mm", "dl_mm"], rows))
    body.append(f"The yield over {PARTS} parts drawn with seed {MISMATCH_SEED} is given below, "
                f"each part counted when both sections end within the f90_trimmed limit of {f90_limit:g} %.")
    rows = []
    for point, (node, trim, rcode, outcome) in results.items():
        rows.append([label(point), f"{trim['fcode']}, {rcode}", f"{trim['step_deg']:.3f} deg",
                     f"{outcome['per_code_pct']:.2f} %", f"{outcome['section_sigma']:.3f} %",
                     f"{outcome['difference_sigma']:.3f} %", f"{outcome['worst']:.2f} %",
                     f"{outcome['meets']} of {PARTS}", f"{outcome['meets'] / PARTS:.3f}"])
    body.append(table(["Corner", "Trimmed FCODE, RCODE", "Tap phase per FCODE step", "f90 per FCODE step",
                       "Section f90 sigma", "Difference sigma", "Worst section after trim",
                       "Parts within limit", "Yield"], rows))

    point = points[0]
    node, trim, rcode, outcome = results[point]
    samples = yield_row["samples"]
    needed = math.ceil(yield_row["min"] * samples - 1e-9)
    share = outcome["meets"] / PARTS
    chance = sum(math.comb(samples, count) * share ** count * (1 - share) ** (samples - count)
                 for count in range(needed, samples + 1))
    body.append(f"The trim_yield row draws {samples} mismatch samples at {label(point)} and needs {needed} "
                f"of them. At the model's yield of {share:.3f}, {needed} or more pass with a chance of "
                f"{chance:.3f}, and all {samples} with a chance of {share ** samples:.3f}.")

    body.append(f"The share of each device group in the sigma of I02 of one half at {label(point)} "
                "is listed below, with its current, finger count and kit sigmas per finger.")
    rows = []
    for role in ROLES:
        devices = node.devices[role]
        vt = [1e3 * node.vt_sigma[e.path] for e in devices]
        beta = [100 * node.beta_sigma[e.path] for e in devices]
        reach = node.reach(role)
        rows.append([role, str(len(devices)), f"{1e6 * node.total[role]:.1f} uA",
                     f"{min(vt):.3f} to {max(vt):.3f} mV" if min(vt) != max(vt) else f"{vt[0]:.3f} mV",
                     f"{min(beta):.3f} to {max(beta):.3f} %" if min(beta) != max(beta) else f"{beta[0]:.3f} %",
                     f"{node.gm[role] / node.total[role]:.2f} /V",
                     f"{node.share.get(role, float('nan')):.2f}" if role in node.share else "",
                     f"{100 * reach * node.role_sigma(role) / node.total['m2']:.3f} %" if reach else "acts on gm2 alone"])
    body.append(table(["Role", "Fingers", "Current", "Vt sigma", "Current factor sigma", "gm/Id",
                       "d ln gm / d ln I", "Sigma on I02"], rows))

    body.append("The model's sensitivities of f90 and the inputs of the trim emulation at each corner are listed below.")
    rows = []
    for point, (node, trim, rcode, outcome) in results.items():
        rows.append([label(point), f"{outcome['s2']:+.3f}", f"{outcome['s1']:+.3f}", f"{outcome['sk']:+.3f}",
                     f"{outcome['slope']:.1f} deg", f"{outcome['half_sigma']:.3f} %",
                     f"{outcome['relation']:.3f} %",
                     " / ".join(f"{value / 1e6:.4f}" for value in trim["f90_hz"]) + " MHz",
                     f"{trim['phase_deg']:+.3f} deg"])
    body.append(table(["Corner", "d ln f90 / d ln gm2", "d ln f90 / d ln gm1", "d ln f90 / d ln K_eff",
                       "Section phase per unit ln f", "Half f90 sigma", "f90_sigma_pct of one half",
                       "Trimmed f90, sections 1 / 2", "Trim phase residual"], rows))
    publish("yield", "\n\n".join(body))
    return 0


# ---------------------------------------------------------------------------
# temperature: model against transistors over temperature
# ---------------------------------------------------------------------------

def record_temperature():
    started, at = time.monotonic(), commit()
    simulation = Simulation("temperature", ["model"], PROCESSES,
                            [("vdd", "1.2"), ("temp", ",".join(str(value) for value in TEMPERATURES))])
    simulation.run()
    command = "make record-temperature"
    points = [(corner, float(temp), 1.2) for corner in PROCESSES for temp in TEMPERATURES]
    try:
        results = collect(simulation, "model", points, ["f90_model_mhz", "f90_transistors_mhz", "f90_error_pct",
                                                        "flat_gain_error_pct"])
        bound = limit("model_f90")
    except (RecordError, OSError) as error:
        publish("temperature", failure(command, [simulation], time.monotonic() - started, at, error))
        return 1

    body = [origin(command, [simulation], time.monotonic() - started, at)]
    body.append("Section 1's 90-degree frequency from the model and from the transistors at each "
                "process and temperature is given below, at 1.2 V and the codes of reset, with the error "
                "of the model's flat section gain at 1 MHz.")
    rows, misses = [], []
    for point in points:
        _, values = results[point]
        error = values["f90_error_pct"][0]
        if error > bound:
            misses.append(point)
        rows.append([point[0], f"{point[1]:g} C", f"{values['f90_model_mhz'][0]:.4f} MHz",
                     f"{values['f90_transistors_mhz'][0]:.4f} MHz", f"{error:.3f} %",
                     "no" if error > bound else "yes", f"{values['flat_gain_error_pct'][0]:.3f} %"])
    body.append(table(["Process", "Temperature", "f90 model", "f90 transistors", "Error",
                       f"Within {bound:g} %", "Flat gain error"], rows))
    worst = max(points, key=lambda point: results[point][1]["f90_error_pct"][0])
    least = min(points, key=lambda point: results[point][1]["f90_error_pct"][0])
    summary = (f"The error runs from {results[least][1]['f90_error_pct'][0]:.3f} % ({label(least)}) "
               f"to {results[worst][1]['f90_error_pct'][0]:.3f} % ({label(worst)}). ")
    if misses:
        summary += (f"The model_f90 limit of {bound:g} % is exceeded at {len(misses)} of {len(points)} points: "
                    + ", ".join(label(point) for point in misses) + ".")
    else:
        summary += f"The model_f90 limit of {bound:g} % holds at all {len(points)} points."
    body.append(summary)
    publish("temperature", "\n\n".join(body))
    return 0


# ---------------------------------------------------------------------------
# noise: input-referred density, model and transistors
# ---------------------------------------------------------------------------

NOISE_CONDITIONS = [("tt", 27.0, 1.2, []), ("ss", 85.0, 1.08, [("temp", "85"), ("vdd", "1.08")])]


def record_noise():
    started, at = time.monotonic(), commit()
    simulations = []
    for corner, temp, vdd, extra in NOISE_CONDITIONS:
        simulations.append(Simulation(f"noise_{corner}", ["model"], [corner], extra, cores=1))
    for simulation in simulations:
        simulation.run()
    command = "make record-noise"
    try:
        results = {}
        for simulation, (corner, temp, vdd, _) in zip(simulations, NOISE_CONDITIONS):
            found = collect(simulation, "model", [(corner, temp, vdd)],
                            ["noise_model_uvrms", "noise_transistors_uvrms"])
            folder, values = found[corner, temp, vdd]
            results[corner, temp, vdd] = (values, runs.table(folder / "noise_density.dat", 3))
    except (RecordError, OSError, ValueError) as error:
        publish("noise", failure(command, simulations, time.monotonic() - started, at, error))
        return 1

    body = [origin(command, simulations, time.monotonic() - started, at)]
    body.append("The input-referred noise density of the model (both sections and the buffer) and of the "
                "transistors (the whole tap) is given below in nV/sqrt(Hz), at the codes of reset.")
    header, rows = ["Frequency"], []
    for point in results:
        header += [f"Model, {label(point)}", f"Transistors, {label(point)}"]
    for megahertz in NOISE_POINTS_MHZ:
        row = [f"{megahertz:g} MHz"]
        for values, data in results.values():
            frequency = data[:, 0]
            if not frequency[0] <= megahertz * 1e6 <= frequency[-1]:
                raise RecordError(f"{megahertz:g} MHz lies outside the noise sweep")
            for column in (1, 2):
                level = np.exp(np.interp(math.log(megahertz * 1e6), np.log(frequency), np.log(data[:, column])))
                row.append(f"{1e9 * level:.1f}")
        rows.append(row)
    body.append(table(header, rows))
    body.append("The figures integrated from 0.5 to 10 MHz, as the model bench prints them, are listed below.")
    rows = []
    for point, (values, _) in results.items():
        modelled, simulated = values["noise_model_uvrms"][0], values["noise_transistors_uvrms"][0]
        rows.append([label(point), f"{modelled:.1f} uVrms", f"{simulated:.1f} uVrms",
                     f"{100 * (modelled / simulated - 1):+.1f} %"])
    body.append(table(["Condition", "Model", "Transistors", "Model against transistors"], rows))
    publish("noise", "\n\n".join(body))
    return 0


RECORDS_BY_NAME = {"yield": record_yield, "temperature": record_temperature, "noise": record_noise}


def main():
    parser = argparse.ArgumentParser(description="Long model records of the tap")
    parser.add_argument("record", choices=RECORDS_BY_NAME)
    arguments = parser.parse_args()
    try:
        status = RECORDS_BY_NAME[arguments.record]()
    except RecordError as error:
        sys.exit(f"record {arguments.record}: {error}")
    if status:
        sys.exit(f"record {arguments.record} failed; see doc/records.md")


if __name__ == "__main__":
    main()
