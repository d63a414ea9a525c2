# ============================================================================
# test_blockrun.py - section parameters from a printed operating point
# ============================================================================

import math
from pathlib import Path

import pytest

from retlag import blockrun
from retlag.blockrun import BlockRunError

NETLIST = (Path(__file__).parent / "cases" / "section_small.spice").read_text()
PORTS = {port: port for port in
         ["vdd", "vss", "inp", "inn", "outp", "outn", "gp", "gn", "dp", "dn", "wp", "wn", "ibf", "ibr"]}
PREFIX = "xsec"

VOLTAGES = {"vdd": 1.2, "vss": 0.0, "outp": 0.5, "outn": 0.5, "gp": 0.8, "dp": 0.3,
            "xsec.tail": 0.7}

# Operating point of the reduced section, in siemens and farads; every value
# not given is zero
DEVICES = {
    "x1":  {"gm": 480e-6, "gds": 6e-6},
    "x2":  {"gm": 330e-6, "gmb": 37e-6, "gds": 4e-6},
    "x3":  {"cgs": 2e-12, "cgd": 2e-12, "cgg": 4e-12, "csg": 1.9e-12, "cdg": 1.9e-12,
            "css": 1.9e-12, "cdd": 1.9e-12},
    "x4":  {"gm": 1.5e-3, "gmb": 0.3e-3, "gds": 20e-6},
    "x5":  {"gds": 7e-6},
    "x6":  {"gm": 200e-6, "gds": 10e-6, "cgs": 0.2e-12, "cgg": 0.2e-12},
    "x7":  {"gm": 100e-6, "gds": 1.5e-6},
    "x8":  {"gm": 100e-6, "gds": 1.5e-6},
    "x9":  {"gds": 5e-6},
    "x10": {"gds": 5e-6},
    "x20": {"gm": 1.0, "gds": 1.0},
}
RESISTANCES = {"x11": 200e3, "x12": 200e3, "x13": 1e3}


def elements():
    return blockrun.flatten(NETLIST, "section", PORTS, PREFIX)


def printed_values(elements):
    values = {}
    for element in elements:
        name = element.path.split(".")[-1]
        if element.kind == "res":
            values[f"@{blockrun.osdi_name(element)}[r_ac]"] = RESISTANCES[name]
        elif element.kind != "cap":
            own = DEVICES[name]
            for quantity in blockrun.MOS_VALUES:
                values[f"@{blockrun.osdi_name(element)}[{quantity}]"] = own.get(quantity, 0.0)
    for net, voltage in VOLTAGES.items():
        values[f"v({net})"] = voltage
    return values


def ngspice_output(values, names):
    return "\n".join(["Circuit: reduced section", *(f"{name} = {values[name]:e}" for name in names), ""])


def half():
    found = elements()
    return blockrun.Half(found, PORTS, printed_values(found))


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def test_flatten_names_devices_below_the_instance():
    found = {element.path: element for element in elements()}
    assert found["xsec.x1"].kind == "pmos"
    assert found["xsec.x1"].nets == ("outp", "inp", "xsec.tail", "xsec.tail")
    assert found["xsec.x1"].width == pytest.approx(40e-6)
    assert found["xsec.x1"].length == pytest.approx(1e-6)
    assert found["xsec.x11"].nets == ("outp", "xsec.mid")
    assert found["xsec.c1"].value == pytest.approx(0.1e-12)
    assert blockrun.osdi_name(found["xsec.x2"]) == "n.xsec.x2.nsg13_lv_nmos"
    assert blockrun.osdi_name(found["xsec.x11"]) == "n.xsec.x11.nr1"


def test_roles_from_nets():
    probe = half()
    roles = {element.path.split(".")[-1]: probe.role(element)
             for element in probe.elements if element.kind in ("nmos", "pmos")}
    assert roles == {"x1": "m1", "x2": "m2", "x3": "mc", "x4": "mx", "x5": "mg", "x6": "md",
                     "x7": "mk", "x8": "mk", "x9": "mr", "x10": "sinks", "x20": "m1"}
    assert not probe.p_side(next(e for e in probe.elements if e.path == "xsec.x20"))


def test_orientation_follows_the_voltages():
    probe = half()
    by_name = {element.path.split(".")[-1]: element for element in probe.elements}
    assert probe.terminals(by_name["x2"])[0] == "vdd"          # NMOS drain at the higher side
    assert probe.terminals(by_name["x7"])[0] == "outp"
    assert probe.terminals(by_name["x4"])[0] == "dp"           # PMOS drain at the lower side


def test_sense_resistor_chain_and_dummy():
    found = elements()
    chains = blockrun.resistor_chains(found, printed_values(found))
    assert chains == {("outp", "xsec.cmout"): pytest.approx(400e3)}


# ---------------------------------------------------------------------------
# Section parameters, worked by hand
# ---------------------------------------------------------------------------

def test_section_parameters_by_hand():
    section = blockrun.section_parameters(half())
    assert section.gm1 == pytest.approx(480e-6)
    assert section.gm2 == pytest.approx(330e-6)
    assert section.gmb2 == pytest.approx(37e-6)
    # g_o: gds of M2, M1, both copy fingers and the sink, and 400 kOhm
    assert section.g_o == pytest.approx(4e-6 + 6e-6 + 3e-6 + 5e-6 + 2.5e-6)
    # Diode node: diode gm + gds and the removal sink, Mx's own gds apart
    g_dp = 200e-6 + 10e-6 + 5e-6
    assert section.K == pytest.approx(1.0)
    assert section.K_eff == pytest.approx(200e-6 / g_dp)        # 0.93023
    # Well: 0.9 pF to G and 0.1 pF to ground, so it follows G by k = 0.9
    # and Mx keeps a tenth of its body term
    G_x = 1.5e-3 + 0.1 * 0.3e-3 + 20e-6
    assert section.gm_x == pytest.approx(G_x / (1 + 20e-6 / g_dp))
    assert section.gm_x == pytest.approx(1.41809e-3, rel=1e-5)
    assert section.a_x == pytest.approx(1.5 / 1.55)
    assert section.f_mirror == pytest.approx(g_dp / (2 * math.pi * 0.2e-12))
    # Capacitor: 4 pF from G, 3.8 pF from the output; to ground, 0.1 pF from
    # G and the well's 0.9 pF and 0.1 pF in series
    assert section.C == pytest.approx(4e-12)
    assert section.C_out == pytest.approx(3.8e-12)
    assert section.Cg == pytest.approx(0.1e-12 + 0.09e-12)
    assert section.Co == pytest.approx(0.0, abs=1e-18)
    assert section.g_g == pytest.approx(7e-6)


def test_isolated_follower_has_no_body_term():
    # M2 in its own p-well, bulk on its source
    isolated = NETLIST.replace("x2   OUTP  GP    VDD   VSS", "x2   OUTP  GP    VDD   OUTP")
    found = blockrun.flatten(isolated, "section", PORTS, PREFIX)
    section = blockrun.section_parameters(blockrun.Half(found, PORTS, printed_values(found)))
    assert section.gmb2 == 0.0
    assert section.g_o == pytest.approx(4e-6 + 6e-6 + 3e-6 + 5e-6 + 2.5e-6)


def test_swapped_follower_is_read_the_right_way():
    # Read in the netlist's order, M2's gm would land on the drain side and
    # g_o would come out negative
    probe = half()
    probe.values = {**probe.values, "v(vdd)": 0.0}
    assert blockrun.section_parameters(probe).g_o < 0


# ---------------------------------------------------------------------------
# Missing or garbled output
# ---------------------------------------------------------------------------

def test_printed_values_read_back():
    found = elements()
    values = printed_values(found)
    names = blockrun.requests(found)
    read = blockrun.read_printed(ngspice_output(values, names), names)
    assert read == pytest.approx({name: values[name] for name in names})


def test_missing_value_fails():
    found = elements()
    values = printed_values(found)
    names = blockrun.requests(found)
    text = ngspice_output(values, names[:-1])
    with pytest.raises(BlockRunError, match="not printed"):
        blockrun.read_printed(text, names)


def test_garbled_value_fails():
    found = elements()
    values = printed_values(found)
    names = blockrun.requests(found)
    lines = ngspice_output(values, names).splitlines()
    lines[4] = f"{names[3]} = 4.1e-0x5"
    with pytest.raises(BlockRunError, match="unreadable value"):
        blockrun.read_printed("\n".join(lines), names)


def test_value_that_is_not_finite_fails():
    found = elements()
    values = {**printed_values(found)}
    names = blockrun.requests(found)
    values[names[0]] = float("nan")
    with pytest.raises(BlockRunError, match="not finite"):
        blockrun.read_printed(ngspice_output(values, names), names)


@pytest.mark.parametrize("text, message", [
    (".subckt allpass A B\n.ends\n", "no .subckt section"),
    (NETLIST.replace("sg13_lv_pmos w=40u  l=1u   ng=8\nx2", "sg13_lv_pmos l=1u ng=8\nx2"), "unreadable transistor"),
    (NETLIST.replace("sg13_lv_pmos w=40u  l=1u   ng=8\nx2", "sg13_lv_pmos w=40u ng=8\nx2"), "unreadable transistor"),
    (NETLIST.replace("x5   GP    IBF   VDD   VDD   sg13_lv_pmos", "x5   GP    IBF   VDD   VDD   nokit_pmos"),
     "neither a device nor a cell"),
])
def test_unreadable_netlist_fails(text, message):
    with pytest.raises(BlockRunError, match=message):
        blockrun.flatten(text, "section", PORTS, PREFIX)


def test_port_without_a_net_fails():
    with pytest.raises(BlockRunError, match="no net is given"):
        blockrun.flatten(NETLIST, "section", {key: value for key, value in PORTS.items() if key != "dp"}, PREFIX)


def test_device_without_its_voltages_fails():
    probe = half()
    probe.values = {name: value for name, value in probe.values.items() if name != "v(dp)"}
    with pytest.raises(BlockRunError, match="cannot be oriented"):
        blockrun.section_parameters(probe)


def test_section_without_a_copy_fails():
    probe = half()
    probe.elements = [element for element in probe.elements if element.path not in ("xsec.x7", "xsec.x8")]
    with pytest.raises(BlockRunError, match="missing"):
        blockrun.section_parameters(probe)
