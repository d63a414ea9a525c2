# ============================================================================
# modelbench.py - section model against the transistors at the run's corner
# ============================================================================
# Section 1 is read at the codes of reset (FCODE 16, RCODE 8), which need no
# trim, and section 2 only as the load on its output.

import sys

import numpy as np

from retlag import blockrun, measure, model
from tapsim import RESET_FCODE, RESET_RCODE, TOP, SimulationError, conditions, control, fixture, simulate, table

WIRE_BETWEEN_SECTIONS = 20e-15      # cws1p of the top cell
FLAT_HZ = 1e6
NOISE_SWEEP = "100k 30meg 1"


def report(name, value):
    print(f"{name} = {value:.6g}")


def main():
    run = conditions()
    deck = fixture(run, RESET_FCODE, RESET_RCODE)
    try:
        (ports1, elements1), (ports2, elements2) = blockrun.tap_sections(run["netlist"].read_text(), deck,
                                                                         TOP.read_text())
        probe = blockrun.Half(elements1, ports1, {})

        # Section 1's P half, section 2's positive input
        own = [e for e in elements1 if e.kind in ("res", "cap") or probe.p_side(e)]
        load = [e for e in elements2 if e.kind in ("res", "cap") or ports2["inp"] in e.nets]
    except blockrun.BlockRunError as error:
        raise SimulationError(f"netlist: {error}") from None
    names = blockrun.requests(own) + blockrun.requests(load)

    analyses = ["op", *(f"print {name}" for name in names),
                "ac dec 40 100k 30meg",
                "let s1 = (v(xdut.s1p) - v(xdut.s1n)) / (v(inp) - v(inn))",
                "wrdata section.dat real(s1) imag(s1)",
                f"noise v(xdut.s1p, xdut.s1n) vsig dec 40 {NOISE_SWEEP}",
                "setplot noise1",
                "set filetype=ascii",
                "write section_noise.raw",
                f"noise v(outp, outn) vsig dec 40 {NOISE_SWEEP}",
                "setplot noise3",
                "wrdata tap_noise.dat inoise_spectrum"]
    output = simulate(run, "section", deck + control(analyses))
    frequency, (real, imag) = table(run["folder"] / "section.dat", 2)
    response = real + 1j * imag

    try:
        values = blockrun.read_printed(output, names)
        first = blockrun.section_parameters(blockrun.Half(own, ports1, values))
        conductance, capacitance = blockrun.input_load(blockrun.Half(load, ports2, values), first.a_x)
        section = model.replace(first, g_o=first.g_o + conductance,
                                Co=first.Co + capacitance + WIRE_BETWEEN_SECTIONS)
    except blockrun.BlockRunError as error:
        raise SimulationError(f"block run: {error}") from None

    f90_model, f90_transistors = model.f90_hz(section), measure.f90_hz(frequency, response)
    report("f90_error_pct", 100 * abs(f90_model / f90_transistors - 1))
    report("f90_model_mhz", f90_model / 1e6)
    report("f90_transistors_mhz", f90_transistors / 1e6)
    report("flat_gain_model", model.flat_gain(section, FLAT_HZ))
    report("flat_gain_transistors", float(np.interp(FLAT_HZ, frequency, np.abs(response))))
    for name in ("gm1", "gm2", "gmb2", "gm_x", "a_x", "g_o", "g_g", "K", "K_eff"):
        report(f"par_{name}", getattr(section, name))
    for name in ("C", "C_out", "Cgd1", "Co", "Cg", "Cgx"):
        report(f"par_{name}_pf", 1e12 * getattr(section, name))
    report("par_f_mirror_mhz", section.f_mirror / 1e6)
    report("load_g_us", 1e6 * conductance)
    report("load_c_pf", 1e12 * capacitance)
    noise(run, section, elements1, ports1)


def noise(run, section, elements, ports):
    """The tap's input noise from section 1's own output noise, group by group,
    against the tap's input noise from the same run's transistors.

    Both sections are drawn alike and biased alike at these codes, so section
    2 is taken to add the same output noise as section 1. The buffer's own
    noise is left out of the model; the transistors' figure has it.
    """
    raw = run["folder"] / "section_noise.raw"
    if not raw.is_file():
        raise SimulationError("section_noise.raw was not written")
    try:
        names, columns = measure.read_ascii_raw(raw.read_text())
    except ValueError as error:
        raise SimulationError(f"section_noise.raw: {error}") from None
    half = blockrun.Half(elements, ports, {})
    owner = {blockrun.osdi_name(e): (half.role(e) if e.kind in ("nmos", "pmos") else "resistors")
             for e in elements if e.kind != "cap"}

    def group(name):
        device = name[len("onoise_"):]
        for prefix, label in owner.items():
            if device.startswith(prefix + "_") or device == prefix:
                return label
        return "elsewhere"

    # Section 1's own generators, frequency by frequency
    try:
        frequency = columns[:, names.index("frequency")]
        own = [index for index in measure.generators(names) if group(names[index]) != "elsewhere"]
        shares = measure.generator_shares(names, columns, group)
    except ValueError as error:
        raise SimulationError(f"section_noise.raw: {error}") from None
    own_density = np.sqrt(np.sum(columns[:, own] ** 2, axis=1))
    own_power = (1e-6 * measure.integrated_uvrms(frequency, own_density)) ** 2
    gain = model.flat_gain(section, FLAT_HZ)

    tap_frequency, (tap_density,) = table(run["folder"] / "tap_noise.dat", 1)
    report("noise_model_uvrms", model.input_noise_uvrms([own_power, own_power], [gain, gain]))
    report("noise_transistors_uvrms", measure.integrated_uvrms(tap_frequency, tap_density))
    for label, share in sorted(shares.items(), key=lambda item: -item[1]):
        report(f"noise_share_{label}", share)

    # Both sections through the model's own response, beside the whole tap
    T = np.abs(model.transfer(section, frequency))
    density = own_density * np.sqrt(1 / T ** 2 + 1 / T ** 4)
    np.savetxt(run["folder"] / "noise_density.dat",
               np.column_stack([frequency, density, np.interp(frequency, tap_frequency, tap_density)]),
               header="frequency_hz model_v_per_rthz transistors_v_per_rthz")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"model bench: {error}")
