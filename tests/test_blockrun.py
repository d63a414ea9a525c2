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
RESISTANCES = {"x11": 200e3, "x12": 200e3, "x13": 1e3, "x14": 4e6}

# Each end of a kit resistor piece of W 0.5 um: 90 aF/um^2 on half its area
# with the 0.86 um head, and 25 aF/um on its perimeter. L 385 um gives
# 8.68185 + 9.6590 = 18.34085 fF and L 1400 um 31.51935 + 35.034 = 66.55335 fF.
END_385 = 18.34085e-15
END_1400 = 66.55335e-15
FEED = "x14  WP    LEVEL VSS   rhigh w=0.5u l=1400u\n"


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
    assert found["xsec.x11.end1"].nets == ("outp", "vss")
    assert found["xsec.x11.end1"].value == pytest.approx(END_385, rel=1e-6)
    assert found["xsec.x11.end2"].nets == ("xsec.mid", "vss")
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


def test_net_inside_a_chain_has_its_place():
    # 100 kOhm from OUTP to MID and 200 kOhm on to CMOUT
    found = elements()
    values = printed_values(found)
    values["@n.xsec.x11.nr1[r_ac]"] = 100e3
    assert blockrun.chain_interior(found, values) == {"xsec.mid": ("outp", "xsec.cmout", pytest.approx(1 / 3))}


def test_bent_resistor_is_refused():
    bent = NETLIST.replace("rppd  w=0.5u l=385u", "rppd  w=0.5u l=385u b=2", 1)
    with pytest.raises(BlockRunError, match="bends"):
        blockrun.flatten(bent, "section", PORTS, PREFIX)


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
    assert section.g_dp == pytest.approx(g_dp)
    # Well: 0.9 pF to G and 0.1 pF to ground, so it follows G by k = 0.9,
    # Mx keeps a tenth of its body term, and with no feed it is never held
    assert section.gm_x == pytest.approx(1.5e-3 + 0.1 * 0.3e-3 + 20e-6)
    assert section.gds_x == pytest.approx(20e-6)
    assert section.a_x == pytest.approx(1.5 / 1.55)
    assert section.g_well == pytest.approx(0.9 * 0.3e-3)
    assert section.f_well == 0.0
    assert section.f_mirror == pytest.approx(g_dp / (2 * math.pi * 0.2e-12))
    # Capacitor: 4 pF from G, 3.8 pF from the output; to ground, 0.1 pF from
    # G and the well's 0.9 pF and 0.1 pF in series
    assert section.C == pytest.approx(4e-12)
    assert section.C_out == pytest.approx(3.8e-12)
    assert section.Cg == pytest.approx(0.1e-12 + 0.09e-12)
    # Output: the sense chain's end at OUTP whole, and the two ends at its
    # middle, which moves by half, a quarter
    assert section.Co == pytest.approx(END_385 + 2 * END_385 / 4, rel=1e-6)
    assert section.Co == pytest.approx(27.511e-15, rel=1e-4)
    assert section.g_g == pytest.approx(7e-6)
    assert section.C_dx == section.C_dg == section.C_do == section.C_gd == section.C_od == 0


def test_feed_resistor_sets_the_well_corner():
    # 4 MOhm to the loop, and the feed's own 66.55 fF at the well: the well
    # holds 1.06655 pF, so k = 0.84384 and f_well = 1 / (2 pi 4 MOhm
    # 1.06655 pF) = 37.306 kHz
    found = blockrun.flatten(NETLIST.replace("c1   GP", FEED + "c1   GP"), "section", PORTS, PREFIX)
    section = blockrun.section_parameters(blockrun.Half(found, PORTS, printed_values(found)))
    own = 1e-12 + END_1400
    assert section.f_well == pytest.approx(1 / (2 * math.pi * 4e6 * own), rel=1e-6)
    assert section.f_well == pytest.approx(37.306e3, rel=1e-4)
    assert section.g_well == pytest.approx(0.9e-12 / own * 0.3e-3, rel=1e-6)
    assert section.g_well == pytest.approx(0.84384 * 0.3e-3, rel=1e-4)


def test_input_port_by_hand():
    # M1 and Mx overlaps: input to the tail 0.3 pF, to the output 0.05 pF,
    # to G 0.5 pF and to the diode node 0.1 pF
    found = elements()
    values = printed_values(found)
    for device, name, amount in (("x1", "cgsol", 0.3e-12), ("x1", "cgdol", 0.05e-12),
                                 ("x4", "cgsol", 0.5e-12), ("x4", "cgdol", 0.1e-12)):
        values[f"@n.xsec.{device}.nsg13_lv_pmos[{name}]"] = amount
    port = blockrun.input_port(blockrun.Half(found, PORTS, values))
    assert port == pytest.approx({"g_in": 0.0, "C_in": 0.3e-12, "C_ig": 0.5e-12, "C_io": 0.05e-12, "C_id": 0.1e-12})
    section = blockrun.section_parameters(blockrun.Half(found, PORTS, values))
    assert section.C_dx == pytest.approx(0.1e-12)
    assert section.Cgd1 == pytest.approx(0.05e-12)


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


BUFFER = """.subckt buffer VDD VSS INP INN OUTP OUTN IBB
xmfp VSS INP OUTP OUTP sg13_lv_pmos w=100u l=0.5u ng=20
xmfn VSS INN OUTN OUTN sg13_lv_pmos w=100u l=0.5u ng=20
.ends buffer
"""
TOP = """.subckt tap VDD VSS INP INN OUTP OUTN
xbuf VDD VSS S2P S2N OUTP OUTN IB buffer
.ends tap
"""
DECK = "xdut vdd 0 inp inn outp outn tap\n"


def test_buffer_of_the_tap():
    ports, found = blockrun.tap_buffer(BUFFER, DECK, TOP)
    assert ports == {"vdd": "vdd", "vss": "0", "inp": "xdut.s2p", "inn": "xdut.s2n",
                     "outp": "outp", "outn": "outn", "ibb": "xdut.ib"}
    assert [(e.path, e.nets) for e in found] == [("xdut.xbuf.xmfp", ("0", "xdut.s2p", "outp", "outp")),
                                                 ("xdut.xbuf.xmfn", ("0", "xdut.s2n", "outn", "outn"))]


def test_tap_without_a_buffer_fails():
    with pytest.raises(BlockRunError, match="no instance xbuf"):
        blockrun.tap_buffer(BUFFER, DECK, TOP.replace("xbuf", "xout"))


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
