# ============================================================================
# modelbench.py - section model against the transistors at the run's corner
# ============================================================================
# Section 1 is read at the codes of reset (FCODE 16, RCODE 8), which need no
# trim, section 2 for the input that loads section 1, and the buffer for its
# own noise.

import sys

import numpy as np

from retlag import blockrun, measure, model
from tapsim import (ALIVE, RESET_FCODE, RESET_RCODE, TOP, SimulationError, alive, conditions, control, fixture,
                    simulate, table)

WIRE_BETWEEN_SECTIONS = 20e-15      # cws1p of the top cell
FLAT_HZ = 1e6
LOAD_HZ = 5e6
NOISE_SWEEP = "100k 30meg 1"

# Parameters printed for the records: conductances in siemens beside the
# ratios a_x, K and K_eff, and capacitances in pF
CONDUCTANCES = ("gm1", "gm2", "gmb2", "gm_x", "a_x", "gds_x", "g_well", "g_o", "g_g", "g_dp", "g_in", "K", "K_eff")
CAPACITANCES = ("C", "C_out", "Cgd1", "Co", "Cg", "Cgx", "C_gd", "C_od", "C_dx", "C_dg", "C_do",
                "C_in", "C_ig", "C_io", "C_id")


def report(name, value):
    print(f"{name} = {value:.6g}")


def error_pct(modelled, simulated):
    return 100 * abs(modelled / simulated - 1)


def p_half(elements, ports):
    """Every resistor and capacitor of a section, and the transistors of its P half."""
    probe = blockrun.Half(elements, ports, {})
    return [e for e in elements if e.kind in ("res", "cap") or probe.p_side(e)]


def difference(ports, side):
    return f"(v({ports[side + 'p']}) - v({ports[side + 'n']}))"


def main():
    run = conditions()
    deck = fixture(run, RESET_FCODE, RESET_RCODE)
    netlist, top = run["netlist"].read_text(), TOP.read_text()
    try:
        (ports1, elements1), (ports2, elements2) = blockrun.tap_sections(netlist, deck, top)
        buffer_ports, buffer_elements = blockrun.tap_buffer(netlist, deck, top)
        own, following = p_half(elements1, ports1), p_half(elements2, ports2)
    except blockrun.BlockRunError as error:
        raise SimulationError(f"netlist: {error}") from None
    names = list(dict.fromkeys(blockrun.requests(own) + blockrun.requests(following)))

    analyses = ["op", *ALIVE, *(f"print {name}" for name in names),
                "ac dec 40 100k 30meg",
                f"let s1 = {difference(ports1, 'out')} / {difference(ports1, 'in')}",
                f"let buffer = {difference(buffer_ports, 'out')} / {difference(buffer_ports, 'in')}",
                "wrdata section.dat real(s1) imag(s1) real(buffer) imag(buffer)",
                f"noise v({ports1['outp']}, {ports1['outn']}) vsig dec 40 {NOISE_SWEEP}",
                "setplot noise1",
                "set filetype=ascii",
                "write section_noise.raw",
                f"noise v({buffer_ports['outp']}, {buffer_ports['outn']}) vsig dec 40 {NOISE_SWEEP}",
                "setplot noise3",
                "write tap_noise.raw",
                "wrdata tap_noise.dat inoise_spectrum"]
    output = simulate(run, "section", deck + control(analyses))
    iref, vcm = alive(output, "section")
    frequency, (real, imag, buffer_real, buffer_imag) = table(run["folder"] / "section.dat", 4)
    response = real + 1j * imag

    try:
        values = blockrun.read_printed(output, names)
        first = blockrun.section_parameters(blockrun.Half(own, ports1, values))
        port = blockrun.input_port(blockrun.Half(following, ports2, values))
        section = model.replace(first, Co=first.Co + WIRE_BETWEEN_SECTIONS, **port)
    except blockrun.BlockRunError as error:
        raise SimulationError(f"block run: {error}") from None

    f90_model, f90_transistors = model.f90_hz(section), measure.f90_hz(frequency, response)
    gain_model = model.flat_gain(section, FLAT_HZ)
    gain_transistors = float(np.interp(FLAT_HZ, frequency, np.abs(response)))
    report("f90_error_pct", error_pct(f90_model, f90_transistors))
    report("f90_model_mhz", f90_model / 1e6)
    report("f90_transistors_mhz", f90_transistors / 1e6)
    report("flat_gain_error_pct", error_pct(gain_model, gain_transistors))
    report("flat_gain_model", gain_model)
    report("flat_gain_transistors", gain_transistors)
    report("op_iref_ua", iref)
    report("op_vcm_v", vcm)
    for name in CONDUCTANCES:
        report(f"par_{name}", getattr(section, name))
    for name in CAPACITANCES:
        report(f"par_{name}_pf", 1e12 * getattr(section, name))
    report("par_f_mirror_mhz", section.f_mirror / 1e6)
    report("par_f_well_khz", section.f_well / 1e3)

    # Section 2's input on section 1's output at 5 MHz
    load = model.input_admittance(section, LOAD_HZ)
    report("load_g_us", 1e6 * load.real)
    report("load_c_pf", 1e12 * load.imag / (2 * np.pi * LOAD_HZ))

    noise(run, section, (elements1, ports1), buffer_elements, (frequency, np.abs(buffer_real + 1j * buffer_imag)))


def owners(elements, label):
    """ngspice instance name of every device that makes noise -> its group."""
    return {blockrun.osdi_name(e): label(e) for e in elements if e.kind != "cap"}


def grouping(owner):
    def group(name):
        device = name[len("onoise_"):]
        for prefix, label in owner.items():
            if device.startswith(prefix + "_") or device == prefix:
                return label
        return "elsewhere"
    return group


def read_noise(path):
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    try:
        names, columns = measure.read_ascii_raw(path.read_text())
        return names, columns, columns[:, names.index("frequency")]
    except ValueError as error:
        raise SimulationError(f"{path.name}: {error}") from None


def own_density(names, columns, group):
    """Output noise density of the generators that belong to a group."""
    try:
        own = [index for index in measure.generators(names) if group(names[index]) != "elsewhere"]
    except ValueError as error:
        raise SimulationError(f"noise generators: {error}") from None
    if not own:
        raise SimulationError("no noise generator belongs to the stage")
    return np.sqrt(np.sum(columns[:, own] ** 2, axis=1))


def noise(run, section, first, buffer_elements, buffer_response):
    """The tap's input noise as a cascade of three stages, each with its own
    output noise, against the tap's input noise from the same run's
    transistors.

    Both sections are drawn alike and biased alike at these codes, so section
    2 is taken to add the same output noise as section 1, which its own
    generators give at its own output. The buffer's generators give its own
    noise at the tap's output, and its gain is read from the same run's AC.
    Each stage is referred frequency by frequency, because the section gain
    falls by about a tenth over the band.
    """
    elements, ports = first
    half = blockrun.Half(elements, ports, {})
    section_group = grouping(owners(elements, lambda e: half.role(e) if e.kind in ("nmos", "pmos") else "resistors"))
    buffer_group = grouping(owners(buffer_elements, lambda e: "buffer"))

    names, columns, frequency = read_noise(run["folder"] / "section_noise.raw")
    section_density = own_density(names, columns, section_group)
    try:
        shares = measure.generator_shares(names, columns, section_group)
    except ValueError as error:
        raise SimulationError(f"section_noise.raw: {error}") from None

    names, columns, tap_frequency = read_noise(run["folder"] / "tap_noise.raw")
    if not np.array_equal(tap_frequency, frequency):
        raise SimulationError("the two noise sweeps do not share their frequencies")
    buffer_density = own_density(names, columns, buffer_group)

    T = np.abs(model.transfer(section, frequency))
    buffer_gain = np.interp(frequency, *buffer_response)
    density = model.input_noise_density([section_density, section_density, buffer_density], [T, T, buffer_gain])
    modelled = measure.integrated_uvrms(frequency, density)
    inoise_frequency, (inoise,) = table(run["folder"] / "tap_noise.dat", 1)
    simulated = measure.integrated_uvrms(inoise_frequency, inoise)
    report("noise_error_pct", error_pct(modelled, simulated))
    report("noise_model_uvrms", modelled)
    report("noise_transistors_uvrms", simulated)
    report("noise_buffer_gain", float(np.interp(FLAT_HZ, frequency, buffer_gain)))
    report("noise_buffer_output_uvrms", measure.integrated_uvrms(frequency, buffer_density))
    for label, share in sorted(shares.items(), key=lambda item: -item[1]):
        report(f"noise_share_{label}", share)

    np.savetxt(run["folder"] / "noise_density.dat",
               np.column_stack([frequency, density, np.interp(frequency, inoise_frequency, inoise)]),
               header="frequency_hz model_v_per_rthz transistors_v_per_rthz")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"model bench: {error}")
