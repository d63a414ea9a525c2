# ============================================================================
# tapbench.py - trimmed command benches of the tap
# ============================================================================

import os
import sys

import numpy as np

from retlag import measure
from retlag.trim import TrimError
from tapsim import ALIVE, Session, SimulationError, alive, control, fixture, printed, simulate, table, trim, conditions, bits

F90_LIMIT_PCT = 2.0
FLATNESS_LIMIT_DB = 0.4
COMMON_SWEEPS = (("ac_cmminus", -0.03), ("ac_cmplus", 0.03))


def report(name, value):
    print(f"{name} = {value:.6g}")


def trimmed(run, binned_is_a_miss=False):
    # A binned part is a miss in the ac bench's yield, and a bench that has
    # no codes to run with fails.
    try:
        result = trim(run)
    except TrimError as error:
        report("trim_failed", 1)
        print(f"trim failed: {error}", file=sys.stderr)
        if binned_is_a_miss:
            return None
        sys.exit(1)
    report("trim_failed", 0)
    report("fcode", result.fcode)
    report("rcode", result.rcode)
    report("trim_measurements", result.measurements)
    report("trim_phase_deg", result.phase_error_deg)
    report("trim_ratio_db", result.gain_ratio_db)
    return result


# ----------------------------------------------------------------------------
# ac: section 90-degree frequencies and tap flatness
# ----------------------------------------------------------------------------

def sweep(run, session, name, common_offset):
    """Section and tap responses from one AC sweep with the input common mode
    moved by common_offset; the operating point's reference current and VCM,
    which must be the live state's."""
    analyses = [
        f"alter vcmoff dc={common_offset:g}",
        "ac dec 40 100k 30meg",
        "let vin = v(inp) - v(inn)",
        "let s1 = (v(xdut.s1p) - v(xdut.s1n)) / vin",
        "let s2 = (v(xdut.s2p) - v(xdut.s2n)) / (v(xdut.s1p) - v(xdut.s1n))",
        "let tap = (v(outp) - v(outn)) / vin",
        "let buffer = (v(outp) - v(outn)) / (v(xdut.s2p) - v(xdut.s2n))",
        f"wrdata {name}.dat real(s1) imag(s1) real(s2) imag(s2) real(tap) imag(tap) real(buffer) imag(buffer)",
        *ALIVE,
    ]
    output = session.command(analyses)
    frequency, columns = table(run["folder"] / f"{name}.dat", 8)
    return frequency, [columns[index] + 1j * columns[index + 1] for index in range(0, 8, 2)], alive(output, name)


def report_alive(reads):
    iref, vcm = reads
    report("op_iref_ua", iref)
    report("op_vcm_v", vcm)


def ac():
    run = conditions()
    codes = trimmed(run, binned_is_a_miss=True)
    if codes is None:
        report("meets", 0)
        return

    session = Session(run, "ac", fixture(run, codes.fcode, codes.rcode))
    try:
        sweeps = {label: sweep(run, session, label, offset)
                  for label, offset in (("ac", 0.0), *COMMON_SWEEPS)}
    finally:
        session.close()

    frequency, (first, second, tap, buffer), reads = sweeps["ac"]
    report_alive(reads)
    errors = [measure.f90_error_pct(measure.f90_hz(frequency, section)) for section in (first, second)]
    ripple = measure.ripple_db(frequency, tap)
    for error in errors:
        report("f90_error_pct", error)
    report("ripple_db", ripple)
    report("meets", int(max(errors) <= F90_LIMIT_PCT and ripple <= FLATNESS_LIMIT_DB))
    report("flat_gain_db", 20 * np.log10(abs(np.interp(1e6, frequency, np.abs(tap)))))
    for index, section in enumerate((first, second), start=1):
        report(f"f90_section{index}_mhz", measure.f90_hz(frequency, section) / 1e6)
    report("buffer_lag_deg", -np.interp(5e6, frequency, np.angle(buffer, deg=True)))

    # Input common mode at the edges of its range
    shifted, flatness = [], []
    for label, _ in COMMON_SWEEPS:
        frequency, (first, second, tap, _), _ = sweeps[label]
        shifted += [measure.f90_error_pct(measure.f90_hz(frequency, section)) for section in (first, second)]
        flatness.append(measure.ripple_db(frequency, tap))
    report("f90_cm_error_pct", max(shifted))
    report("ripple_cm_db", max(flatness))


# ----------------------------------------------------------------------------
# thd: 2 MHz, 100 mVpp differential, codes held
# ----------------------------------------------------------------------------

THD_HZ = 2e6
THD_AMPLITUDE = 0.05
THD_MEASURED = 4
# The transient starts from the operating point with the tone at its zero
# crossing. The sections settle in a few of their 32 ns time constants, and
# the first period carries that start; the measured periods follow it.
THD_SETTLE = 1
THD_PERIODS = THD_SETTLE + THD_MEASURED


def thd_amplitude():
    """Differential peak of the tone, from --at amplitude=VALUES where swept."""
    text = os.environ.get("SIGNOFF_AMPLITUDE")
    if text is None:
        return THD_AMPLITUDE
    try:
        amplitude = float(text)
    except ValueError:
        amplitude = 0.0
    if not 0 < amplitude < float("inf"):
        sys.exit(f"SIGNOFF_AMPLITUDE must be a positive peak in volts, not {text!r}")
    report("amplitude_v", amplitude)
    return amplitude


def thd():
    run = conditions()
    amplitude = thd_amplitude()
    codes = trimmed(run)
    stop = THD_PERIODS / THD_HZ
    stimulus = f"sin(0 {amplitude} {THD_HZ:g})"
    analyses = [
        f"tran 0.5n {stop:g} 0 0.5n",
        "let vout = v(outp) - v(outn)",
        "wrdata thd.dat vout",
        *ALIVE,
    ]
    output = simulate(run, "thd", fixture(run, codes.fcode, codes.rcode, stimulus=stimulus) + control(analyses))
    report_alive(alive(output, "thd"))
    time, (vout,) = table(run["folder"] / "thd.dat", 1)
    report("thd_dbc", measure.thd_dbc(time, vout, THD_HZ, periods=THD_MEASURED))


# ----------------------------------------------------------------------------
# noise: input-referred, 0.5 to 10 MHz
# ----------------------------------------------------------------------------

BLOCKS = {"xsec1": "section1", "xsec2": "section2", "xbuf": "buffer"}

# Device groups by instance name; the first prefix that matches wins
DEVICE_GROUPS = [
    ("xap.xm1", "m1_pair"), ("xap.xmt", "tail"), ("xap.xm2", "m2_pair"),
    ("xap.xmc", "capacitor"), ("xap.xmx", "mx"), ("xap.xmg", "mx_bias"),
    ("xap.xmrp", "removal"), ("xap.xmrn", "removal"), ("xap.xmd", "diode"),
    ("xap.xmk", "copy"), ("xap.xms", "sinks"), ("xap.", "local_bias"), ("xcm.", "loop"),
    ("xmf", "followers"), ("xmc", "current_sources"), ("xmb", "current_sources"),
]


def noise_group(name):
    """Group of one generator: its block, and its device group where named.

    The drawn section is extracted with devices renumbered, so its generators
    are grouped by section alone.
    """
    path = name.split(".", 1)[1] if "." in name else name
    parts = path.split(".")
    if len(parts) < 3 or parts[0] != "xdut":
        return "source"
    block = BLOCKS.get(parts[1], "bias")
    inner = ".".join(parts[2:])
    for prefix, label in DEVICE_GROUPS:
        if block != "bias" and inner.startswith(prefix):
            return f"{block}_{label}"
    return block


def noise():
    run = conditions()
    codes = trimmed(run)
    analyses = [
        "ac lin 1 1meg 1meg",
        "let flat = db((v(outp) - v(outn)) / (v(inp) - v(inn)))",
        "let section1 = db((v(xdut.s1p) - v(xdut.s1n)) / (v(inp) - v(inn)))",
        "let section2 = db((v(xdut.s2p) - v(xdut.s2n)) / (v(xdut.s1p) - v(xdut.s1n)))",
        "print flat section1 section2",
        *ALIVE,
        "noise v(outp, outn) vsig dec 40 100k 30meg 1",
        "setplot noise1",
        "wrdata noise.dat inoise_spectrum",
        "set filetype=ascii",
        "write generators.raw",
    ]
    output = simulate(run, "noise", fixture(run, codes.fcode, codes.rcode) + control(analyses))
    report_alive(alive(output, "noise"))
    frequency, (density,) = table(run["folder"] / "noise.dat", 1)
    report("vin_uvrms", measure.integrated_uvrms(frequency, density))
    report("flat_gain_db", printed(output, "flat"))
    report("section1_gain_db", printed(output, "section1"))
    report("section2_gain_db", printed(output, "section2"))

    # Share of each group, summed from the generators
    raw = run["folder"] / "generators.raw"
    if not raw.is_file():
        raise SimulationError("generators.raw was not written")
    names, values = measure.read_ascii_raw(raw.read_text())
    shares = measure.generator_shares(names, values, noise_group)
    for label, share in sorted(shares.items(), key=lambda item: -item[1]):
        report(f"share_{label}", share)


# ----------------------------------------------------------------------------
# power: idle supply power from a transient
# ----------------------------------------------------------------------------
# A failed operating point can turn silently into a transient one, so the idle
# current is the mean of a transient that starts from the operating point.

POWER_STEP = 20e-9
POWER_STOP = 2e-6
POWER_FROM = 1e-6


def power():
    run = conditions()
    codes = trimmed(run)
    analyses = [
        f"tran {POWER_STEP:g} {POWER_STOP:g} 0 {POWER_STEP:g}",
        "wrdata power.dat i(vsupply)",
        *ALIVE,
    ]
    output = simulate(run, "power", fixture(run, codes.fcode, codes.rcode) + control(analyses))
    report_alive(alive(output, "power"))
    time, (current,) = table(run["folder"] / "power.dat", 1)
    report("power_mw", measure.mean_power_mw(time, current, run["vdd"], POWER_FROM, POWER_STOP))
    report("supply_ua", abs(np.mean(current[time >= POWER_FROM])) * 1e6)


# ----------------------------------------------------------------------------
# tap: whole tap with a 5 MHz tone, from the operating point
# ----------------------------------------------------------------------------
# The start-up guard leaves the tap one DC state (Retlag Architecture, section
# 3.3), which the startup bench shows with the power-up ramps, so this bench
# starts from the operating point and checks that it is the live one. The
# tone's lag is read over the last TAP_PERIODS periods, after TAP_SETTLE of
# settling from the tone's start.

TONE_HZ = 5e6
TAP_SETTLE = 1e-6
TAP_PERIODS = 10
TAP_STOP = TAP_SETTLE + TAP_PERIODS / TONE_HZ


def tap_record(run, name, fcode, rcode):
    stimulus = f"sin(0 {THD_AMPLITUDE} {TONE_HZ:g})"
    analyses = [
        f"tran 1n {TAP_STOP:g} 0 1n",
        "let vin = v(inp) - v(inn)",
        "let vout = v(outp) - v(outn)",
        f"wrdata {name}.dat vin vout",
        *ALIVE,
    ]
    output = simulate(run, name, fixture(run, fcode, rcode, stimulus=stimulus) + control(analyses))
    reads = alive(output, name)
    time, (vin, vout) = table(run["folder"] / f"{name}.dat", 2)
    return measure.phase_lag_error_deg(time, vin, vout, TONE_HZ, TAP_PERIODS), reads


def tap():
    run = conditions()
    codes = trimmed(run)
    error, reads = tap_record(run, "tap", codes.fcode, codes.rcode)
    report_alive(reads)
    report("phase_error_deg", error)


def neighbours():
    """The tap at the trimmed FCODE and one code either side."""
    run = conditions()
    codes = trimmed(run)
    for step, label in ((-1, "below"), (0, "trimmed"), (1, "above")):
        fcode = min(max(codes.fcode + step, 0), 31)
        report(f"phase_error_{label}_deg", tap_record(run, f"tap_{label}", fcode, codes.rcode)[0])


BENCHES = {"ac": ac, "thd": thd, "noise": noise, "power": power, "tap": tap, "neighbours": neighbours}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: tapbench.py {' | '.join(BENCHES)}")
    BENCHES[sys.argv[1]]()
