# ============================================================================
# blockrun.py - section model parameters from a block run's operating point
# ============================================================================
# The model bench simulates the tap and prints the small-signal values of
# every device of one section. This module finds those devices in the
# netlist that signoff hands over (the schematic, or the drawn section as
# extracted, whose devices are renumbered and split into fingers), names each
# by its terminal nets, and sums their values into the parameters of
# model.Section.
#
# Differential half circuit: INP, GP, OUTP, DP and the sensor well WP carry
# the signal, their N-side twins carry its negative, and every other net
# (supplies, tail, bias lines, the loop's level, the common-mode sense nodes)
# is an AC ground. A net inside a resistor chain moves with the chain's ends
# in proportion to its place along it. The well is folded into the other
# nodes as a capacitive divider.

import math
import re
from dataclasses import dataclass, field

from retlag.model import Section


class BlockRunError(ValueError):
    pass


SIGNAL = {"INP": ("IN", 1), "INN": ("IN", -1), "GP": ("G", 1), "GN": ("G", -1),
          "OUTP": ("OUT", 1), "OUTN": ("OUT", -1), "DP": ("DP", 1), "DN": ("DP", -1),
          "WP": ("W", 1), "WN": ("W", -1)}

# Ports whose capacitors the top cell carries for the section: the sensor
# wells' junctions to the substrate, which the kit does not model
WELL_PORTS = ("wp", "wn")
MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RESISTOR_MODELS = {"rppd", "rhigh"}

# End capacitance of the kit's rppd and rhigh to their body, which Magic does
# not extract: ca (l + l_head) w / 2 + cp (l + l_head + w) on each end of a
# piece without bends (subcircuits rppd and rhigh of the kit's
# resistors_mod.lib). Along a 400 kOhm sense serpentine it puts about 25 fF
# on each end, and the two on a section's output move f90 by about 0.3 %.
RESISTOR_AREA_CAP      = 90e-6      # F/m^2
RESISTOR_PERIMETER_CAP = 25e-12     # F/m
RESISTOR_HEAD          = 0.86e-6    # m

# Small-signal values that the bench prints for each transistor: the
# conductances, the intrinsic charge derivatives c_xy = -dQx/dVy (x != y)
# and c_xx = dQx/dVx, the overlaps and the junctions.
MOS_VALUES = ["ids", "gm", "gmb", "gds",
              "cdd", "cdg", "cds", "cdb", "cgd", "cgg", "cgs", "cgb",
              "csd", "csg", "css", "csb", "cbd", "cbg", "cbs", "cbb",
              "cgsol", "cgdol", "cjs", "cjd"]
RESISTOR_VALUES = ["r_ac"]
TERMINALS = "dgsb"

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_number(text):
    match = _NUMBER.match(text.strip().lower())
    if not match:
        raise BlockRunError(f"{text!r} is not a SPICE number")
    return float(match[1]) * _SUFFIX.get(match[2], 1.0)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

@dataclass
class Element:
    kind:   str                 # nmos, pmos, res or cap
    path:   str                 # instance path below the section, lower case
    nets:   tuple               # d g s b for a transistor, 1 2 for the others
    width:  float = 0.0         # a transistor's total width (fingers and m included) or a resistor's
    length: float = 0.0         # a transistor's or a resistor's length
    multiplier: float = 1.0     # a transistor's m
    value:  float = 0.0         # a capacitor's value


def subcircuits(text):
    """Name to (ports, element lines) of every .subckt in a netlist."""
    lines, joined = text.splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found, current = {}, None
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise BlockRunError(f"unreadable .subckt line {line!r}")
            current = words[1].lower()
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def _parameters(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def resistor_end_capacitance(width, length):
    """Capacitance of one end of a kit resistor piece to its body."""
    return (RESISTOR_AREA_CAP * (length + RESISTOR_HEAD) * width / 2
            + RESISTOR_PERIMETER_CAP * (length + RESISTOR_HEAD + width))


def flatten(text, top, ports, prefix):
    """Every transistor, resistor and capacitor of one instance of a cell.

    ports maps each port of the cell to the net that it meets, by its ngspice
    name; the instance's own nets and devices are named below prefix, the
    instance's path, as ngspice names them (lower case).
    """
    cells = subcircuits(text)
    if top not in cells:
        raise BlockRunError(f"the netlist holds no .subckt {top}")
    missing = [port for port in cells[top][0] if port.lower() not in ports]
    if missing:
        raise BlockRunError(f"no net is given for port {missing[0]} of {top}")
    elements = []

    def expand(cell, path, mapping):
        inner = lambda net: mapping.get(net.lower(), ".".join(path + [net.lower()]))
        for words in cells[cell][1]:
            name = words[0].lower()
            local = ".".join(path + [name])
            if name.startswith("c"):
                if len(words) < 4:
                    raise BlockRunError(f"unreadable capacitor {' '.join(words)!r}")
                elements.append(Element("cap", local, tuple(inner(net) for net in words[1:3]),
                                        value=spice_number(words[3])))
                continue
            if not name.startswith("x"):
                continue
            positional = [word for word in words[1:] if "=" not in word]
            if not positional:
                raise BlockRunError(f"unreadable instance {' '.join(words)!r}")
            model, nets = positional[-1].lower(), tuple(inner(net) for net in positional[:-1])
            if model in MOS_MODELS:
                values = _parameters(words)
                if len(nets) != 4 or "w" not in values or "l" not in values:
                    raise BlockRunError(f"unreadable transistor {' '.join(words)!r}")
                multiplier = float(values.get("m", 1))
                elements.append(Element(MOS_MODELS[model], local, nets,
                                        width=spice_number(values["w"]) * multiplier,
                                        length=spice_number(values["l"]), multiplier=multiplier))
            elif model in RESISTOR_MODELS:
                values = _parameters(words)
                if len(nets) != 3 or "w" not in values or "l" not in values:
                    raise BlockRunError(f"unreadable resistor {' '.join(words)!r}")
                if spice_number(values.get("b", "0")) != 0:
                    raise BlockRunError(f"{name} has bends, whose end capacitance is not modelled")
                width, length = spice_number(values["w"]), spice_number(values["l"])
                end = float(values.get("m", 1)) * resistor_end_capacitance(width, length)
                elements.append(Element("res", local, nets[:2], width=width, length=length))
                elements.extend(Element("cap", f"{local}.end{index}", (net, nets[2]), value=end)
                                for index, net in enumerate(nets[:2], 1))
            elif model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(nets):
                    raise BlockRunError(f"{name} gives {len(nets)} nets to {model} of {len(inner_ports)} ports")
                expand(model, path + [name], {port.lower(): net for port, net in zip(inner_ports, nets)})
            else:
                raise BlockRunError(f"{name} instances {model}, which is neither a device nor a cell here")

    expand(top, [prefix.lower()], {port.lower(): net.lower() for port, net in ports.items()})
    if not any(element.kind in MOS_MODELS.values() for element in elements):
        raise BlockRunError(f"{top} holds no transistor")
    return elements


def instance_nets(text, cell, instance, outer, prefix):
    """The nets that the ports of one instance meet, inside a cell (or at the
    deck's top level where cell is None), by ngspice name."""
    if cell is None:
        lines, ports = [line.split() for line in text.splitlines()], []
    else:
        cells = subcircuits(text)
        if cell not in cells:
            raise BlockRunError(f"the netlist holds no .subckt {cell}")
        ports, lines = cells[cell]
    ports = [port.lower() for port in ports]
    for words in lines:
        if words and words[0].lower() == instance:
            positional = [word.lower() for word in words[1:] if "=" not in word]
            model, nets = positional[-1], positional[:-1]
            name = lambda net: outer[net] if net in ports else (f"{prefix}.{net}" if prefix else net)
            return model, [name(net) for net in nets]
    raise BlockRunError(f"no instance {instance} in {cell or 'the deck'}")


def _tap(deck, top):
    """The cell that the deck's xdut instances, and the nets its ports meet."""
    model_name, nets = instance_nets(deck, None, "xdut", {}, "")
    cells = subcircuits(top)
    if model_name not in cells:
        raise BlockRunError(f"the deck's xdut instances {model_name}, which the top cell file lacks")
    tap_ports = [port.lower() for port in cells[model_name][0]]
    if len(tap_ports) != len(nets):
        raise BlockRunError("the deck's xdut does not match the top cell's ports")
    return model_name, dict(zip(tap_ports, nets))


def _cell_ports(netlist, cell):
    cells = subcircuits(netlist)
    if cell not in cells:
        raise BlockRunError(f"the netlist holds no .subckt {cell}")
    return [port.lower() for port in cells[cell][0]]


def tap_sections(netlist, deck, top):
    """Both sections of the tap that a deck instances as xdut, each as the
    nets its ports meet and its devices. netlist holds the section cell and
    top the tap's."""
    model_name, outer = _tap(deck, top)
    section_ports = _cell_ports(netlist, "section")
    found = []
    for instance in ("xsec1", "xsec2"):
        _, nets = instance_nets(top, model_name, instance, outer, "xdut")
        ports = dict(zip(section_ports, nets))
        wells = {ports[port] for port in WELL_PORTS if port in ports}
        junctions = [c for c in top_capacitors(top, model_name, outer, "xdut") if wells & set(c.nets)]
        found.append((ports, flatten(netlist, "section", ports, f"xdut.{instance}") + junctions))
    return found


def tap_buffer(netlist, deck, top):
    """The tap's output buffer, as the nets its ports meet and its devices."""
    model_name, outer = _tap(deck, top)
    _, nets = instance_nets(top, model_name, "xbuf", outer, "xdut")
    ports = dict(zip(_cell_ports(netlist, "buffer"), nets))
    return ports, flatten(netlist, "buffer", ports, "xdut.xbuf")


def top_capacitors(text, cell, outer, prefix):
    """The capacitors written in one cell itself, by ngspice name."""
    cells = subcircuits(text)
    if cell not in cells:
        raise BlockRunError(f"the netlist holds no .subckt {cell}")
    ports, lines = [port.lower() for port in cells[cell][0]], cells[cell][1]
    name = lambda net: outer[net] if net in ports else f"{prefix}.{net}"
    found = []
    for words in lines:
        if words[0].lower().startswith("c"):
            if len(words) < 4:
                raise BlockRunError(f"unreadable capacitor {' '.join(words)!r}")
            found.append(Element("cap", f"{prefix}.{words[0].lower()}",
                                 tuple(name(net.lower()) for net in words[1:3]), value=spice_number(words[3])))
    return found


def section_signals(ports):
    """Signal node and sign of the nets that a section's ports meet."""
    return {ports[port.lower()]: value for port, value in SIGNAL.items()}


def osdi_name(element):
    """The ngspice name of a device's model instance, for @name[value]."""
    if element.kind == "res":
        return f"n.{element.path}.nr1"
    return f"n.{element.path}.nsg13_lv_{element.kind}"


def value(values, element, name):
    return values[f"@{osdi_name(element)}[{name}]"]


def requests(elements):
    """Every vector that the bench prints, in order: the devices' values and
    the voltage of each net that a transistor's drain or source meets."""
    names, nets = [], []
    for element in elements:
        if element.kind in ("nmos", "pmos"):
            names += [f"@{osdi_name(element)}[{name}]" for name in MOS_VALUES]
            nets += [net for net in (element.nets[0], element.nets[2]) if net not in nets and net != "0"]
        elif element.kind == "res":
            names += [f"@{osdi_name(element)}[{name}]" for name in RESISTOR_VALUES]
    return names + [f"v({net})" for net in nets]


def read_printed(output, names):
    """Values that ngspice printed as 'name = number'; every name must be there once."""
    found = {}
    for line in output.splitlines():
        if " = " not in line:
            continue
        name, _, value = line.partition(" = ")
        name = name.strip().lower()
        if name.startswith("@") or name.startswith("v("):
            try:
                found[name] = float(value.split()[0])
            except (ValueError, IndexError):
                raise BlockRunError(f"unreadable value in {line.strip()!r}") from None
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BlockRunError(f"{len(missing)} of {len(names)} values were not printed, first {missing[0]}")
    values = {name: found[name.lower()] for name in names}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise BlockRunError(f"{bad[0]} is not finite")
    return values


# ---------------------------------------------------------------------------
# Node tables
# ---------------------------------------------------------------------------

class Half:
    """The P half of one section: its devices, the signal nets that its ports
    meet, and the values that the run printed."""

    def __init__(self, elements, ports, values):
        self.elements = elements
        self.signals = section_signals(ports)
        self.values = values

    def signal(self, net):
        """(signal node, sign) of a net, or (None, 0) for an AC ground."""
        return self.signals.get(net, (None, 0))

    def terminals(self, element):
        """d g s b of a transistor as the model reads its values.

        The model names the terminal at the higher potential the drain of an
        NMOS (the lower one of a PMOS), whatever the netlist's order, and
        extraction draws about half the fingers the other way round.
        """
        d, g, s, b = element.nets
        missing = [net for net in (d, s) if net != "0" and f"v({net})" not in self.values]
        if missing:
            raise BlockRunError(f"no voltage of {missing[0]} was printed, so {element.path} cannot be oriented")
        vd, vs = (0.0 if net == "0" else self.values[f"v({net})"] for net in (d, s))
        swapped = vs > vd if element.kind == "nmos" else vs < vd
        return (s, g, d, b) if swapped else (d, g, s, b)

    def role(self, element):
        """The part that a transistor plays in the section, from its nets."""
        d, g, s, b = (self.signal(net)[0] for net in element.nets)
        if element.kind == "pmos" and g == "IN" and "OUT" in (d, s):
            return "m1"
        if element.kind == "pmos" and g == "IN" and "G" in (d, s):
            return "mx"
        if element.kind == "nmos" and g == "G" and d == "OUT" and s == "OUT":
            return "mc"
        if element.kind == "nmos" and g == "G" and "OUT" in (d, s):
            return "m2"
        if element.kind == "nmos" and g == "DP" and "DP" in (d, s):
            return "md"
        if element.kind == "nmos" and g == "DP" and "OUT" in (d, s):
            return "mk"
        if element.kind == "pmos" and "G" in (d, s):
            return "mg"
        if element.kind == "nmos" and "DP" in (d, s):
            return "mr"
        if element.kind == "nmos" and "OUT" in (d, s):
            return "sinks"
        return "other"

    def p_side(self, element):
        """A device of the P half: it meets a P-side signal net and no N-side one."""
        signs = [self.signal(net)[1] for net in element.nets]
        return 1 in signs and -1 not in signs

    def transistors(self, wanted):
        return [e for e in self.elements
                if e.kind in ("nmos", "pmos") and self.p_side(e) and self.role(e) == wanted]

    def total(self, wanted, name):
        return sum(value(self.values, e, name) for e in self.transistors(wanted))

    def width(self, wanted):
        return sum(e.width for e in self.transistors(wanted))


@dataclass
class Node:
    """Currents that leave one node into its devices, per volt on each node.

    conductance[n] and capacitance[n] are the coefficients of v_n; the
    node's own entry holds its self terms. Couplings to an AC ground are
    summed under 'ground'.
    """
    conductance: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    well_follow: float = 0.0    # k of the sensor well on this node, once folded

    def add(self, table, node, amount):
        getattr(self, table)[node] = getattr(self, table).get(node, 0.0) + amount

    def coupling(self, node):
        """Capacitance from this node to another, as a positive number."""
        return -self.capacitance.get(node, 0.0)


def _mos_matrix(own):
    """4 x 4 capacitance coefficients, row = terminal whose charge, column =
    terminal whose voltage, with overlaps and junctions added."""
    c = {}
    for x in TERMINALS:
        for y in TERMINALS:
            c[x, y] = own[f"c{x}{y}"] if x == y else -own[f"c{x}{y}"]
    for pair, amount in ((("g", "s"), own["cgsol"]), (("g", "d"), own["cgdol"]),
                         (("d", "b"), own["cjd"]), (("s", "b"), own["cjs"])):
        x, y = pair
        c[x, x] += amount
        c[y, y] += amount
        c[x, y] -= amount
        c[y, x] -= amount
    return c


def _mos_conductance(own):
    """Drain current coefficients: i_d = gm v_gs + gmb v_bs + gds v_ds."""
    gm, gmb, gds = own["gm"], own["gmb"], own["gds"]
    into_drain = {"g": gm, "b": gmb, "d": gds, "s": -(gm + gmb + gds)}
    return {"d": into_drain, "s": {key: -amount for key, amount in into_drain.items()}}


def node_tables(half):
    """Node tables of IN, G, OUT, DP and W from every device of the section.

    The well's own row is kept beside the others, which have it folded in.
    """
    nodes = {name: Node() for name in ("IN", "G", "OUT", "DP", "W")}
    interior = chain_interior(half.elements, half.values)

    def voltage(net):
        """Signal nodes and weights that sum to a net's voltage; none for an AC ground."""
        if net in interior:
            start, end, share = interior[net]
            return [(node, sign * weight) for terminal, weight in ((start, 1 - share), (end, share))
                    for node, sign in [half.signal(terminal)] if node]
        node, sign = half.signal(net)
        return [(node, sign)] if node else []

    def place(own_net, other_net, table, amount):
        # A current into a net inside a chain leaves by the chain's ends in
        # the shares of its voltage. Half circuit: the P side is written.
        for own, share in voltage(own_net):
            if share <= 0:
                continue
            others = voltage(other_net)
            if not others:
                nodes[own].add(table, "ground", share * amount)
            for other, weight in others:
                nodes[own].add(table, other, share * weight * amount)

    for element in half.elements:
        if element.kind in ("nmos", "pmos"):
            own = {name: value(half.values, element, name) for name in MOS_VALUES}
            nets = dict(zip(TERMINALS, half.terminals(element)))
            for (x, y), amount in _mos_matrix(own).items():
                place(nets[x], nets[y], "capacitance", amount)
            for x, row in _mos_conductance(own).items():
                for y, amount in row.items():
                    place(nets[x], nets[y], "conductance", amount)
        elif element.kind == "cap":
            a, b = element.nets
            for x, y in ((a, b), (b, a)):
                place(x, x, "capacitance", element.value)
                place(x, y, "capacitance", -element.value)
    for (a, b), resistance in resistor_chains(half.elements, half.values).items():
        for x, y in ((a, b), (b, a)):
            place(x, x, "conductance", 1 / resistance)
            place(x, y, "conductance", -1 / resistance)
    return bootstrapped(nodes)


def bootstrapped(nodes):
    """The node tables with the sensor well folded into the others.

    In the band the well is a capacitive divider: its feed resistor and
    junction leakage are far below the admittance of its capacitors, so the
    well sits at v_w = sum of k_n v_n with k_n = -C_wn / C_ww, and every
    current that a node sends into the well is sent into those nodes instead.
    """
    well = nodes.pop("W")
    own = well.capacitance.get("W", 0.0)
    if own > 0:
        follow = {node: -amount / own for node, amount in well.capacitance.items() if node not in ("W", "ground")}
        for name, node in nodes.items():
            node.well_follow = follow.get(name, 0.0)
            for table in (node.conductance, node.capacitance):
                into_well = table.pop("W", 0.0)
                for other, k in follow.items():
                    table[other] = table.get(other, 0.0) + into_well * k
    nodes["W"] = well
    return nodes


def resistor_chains(elements, values):
    """Series chains of resistors between nets that carry anything else.

    The drawn sense resistors are serpentines of many pieces; a net that only
    two pieces (and capacitors) meet is inside a chain. A dummy piece with
    both ends on one net carries nothing. Returns (end, end) -> ohms.
    """
    return {(start, end): ohms for start, end, ohms, _ in _chains(elements, values)}


def chain_interior(elements, values):
    """Net inside a chain -> (start, end, share of the chain's resistance
    from start to the net)."""
    return {net: (start, end, part / ohms)
            for start, end, ohms, inside in _chains(elements, values) for net, part in inside}


def _chains(elements, values):
    """(start, end, ohms, [(inner net, ohms from start)]) of every chain."""
    pieces = [e for e in elements if e.kind == "res" and e.nets[0] != e.nets[1]]
    touches = {}
    for element in elements:
        if element.kind == "res" and element.nets[0] == element.nets[1]:
            continue
        for net in element.nets:
            touches.setdefault(net, []).append(element)
    inner = lambda net: [e.kind for e in touches[net] if e.kind != "cap"] == ["res", "res"]
    chains, ends, used = [], set(), set()
    for piece in pieces:
        if piece.path in used or all(inner(net) for net in piece.nets):
            continue
        start = next(net for net in piece.nets if not inner(net))
        net, current, ohms, inside = start, piece, 0.0, []
        while True:
            used.add(current.path)
            ohms += value(values, current, "r_ac")
            net = current.nets[1] if current.nets[0] == net else current.nets[0]
            if not inner(net):
                break
            inside.append((net, ohms))
            current = next(e for e in touches[net] if e.kind == "res" and e.path != current.path)
        if (start, net) in ends or (net, start) in ends:
            raise BlockRunError(f"two resistor chains join {start} and {net}")
        ends.add((start, net))
        chains.append((start, net, ohms, inside))
    if len(used) != len(pieces):
        raise BlockRunError(f"{len(pieces) - len(used)} resistor pieces are in no chain")
    return chains


# ---------------------------------------------------------------------------
# Section parameters
# ---------------------------------------------------------------------------

def input_port(half):
    """The parameters of model.Section that describe a section's input as the
    stage ahead sees it: g_in and C_in to ground, and C_ig, C_io and C_id to
    the section's own G, output and diode node. Its well is folded in."""
    IN = node_tables(half)["IN"]
    couplings = {name: IN.coupling(node) for name, node in (("C_ig", "G"), ("C_io", "OUT"), ("C_id", "DP"))}
    return dict(g_in=IN.conductance.get("IN", 0.0),
                C_in=IN.capacitance.get("IN", 0.0) - sum(couplings.values()), **couplings)


def section_parameters(half):
    """model.Section of one section's P half, without the next stage."""
    nodes = node_tables(half)
    G, OUT, DP, W = nodes["G"], nodes["OUT"], nodes["DP"], nodes["W"]

    gm1, gm2 = half.total("m1", "gm"), half.total("m2", "gm")
    # An M2 in its own p-well has its bulk on its source and no body effect
    gmb2 = sum(value(half.values, e, "gmb") for e in half.transistors("m2")
               if half.terminals(e)[3] != half.terminals(e)[2])
    gm_x, gmb_x, gds_x = half.total("mx", "gm"), half.total("mx", "gmb"), half.total("mx", "gds")
    gm_k = half.total("mk", "gm")
    if min(gm1, gm2, gm_x, gm_k) <= 0 or not half.width("md"):
        raise BlockRunError("a transistor of the section is missing or carries no transconductance")

    # Sensor well: in the band it follows G by k and the input by a little,
    # through Mx's gate-bulk capacitance, so Mx's body term at G shrinks to
    # (1 - k) gmb_x and the input pulls G through gm_x plus its share of
    # gmb_x. Below its corner the loop holds it through the feed resistor.
    k = G.well_follow
    G_x = gm_x + (1 - k) * gmb_x + gds_x
    pull_x = -G.conductance.get("IN", 0.0)
    C_w = W.capacitance.get("W", 0.0)
    f_well = W.conductance.get("W", 0.0) / (2 * math.pi * C_w) if C_w > 0 else 0.0

    # Diode node: i_x, Mx's drain current, meets the diode and the removal
    # sink there (g_dp), and Mx's gds_x feeds the diode voltage back into i_x.
    g_dp = DP.conductance.get("DP", 0.0) - gds_x
    C_dp = DP.capacitance.get("DP", 0.0)

    # G node: what leaves it other than through Mx
    g_g = G.conductance.get("G", 0.0) - G_x
    # Output node: every conductance but M2's own transconductances and the copy
    g_o = OUT.conductance.get("OUT", 0.0) - gm2 - gmb2
    Co = OUT.capacitance.get("OUT", 0.0) - sum(OUT.coupling(node) for node in ("G", "IN", "DP"))
    Cg = G.capacitance.get("G", 0.0) - sum(G.coupling(node) for node in ("OUT", "IN", "DP"))
    return Section(gm1=gm1, gm2=gm2, gmb2=gmb2, C=G.coupling("OUT"), C_out=OUT.coupling("G"),
                   K=half.width("mk") / half.width("md"), K_eff=gm_k / g_dp,
                   gm_x=G_x, a_x=pull_x / G_x, gds_x=gds_x, g_well=k * gmb_x, f_well=f_well,
                   g_o=g_o, Cgd1=OUT.coupling("IN"), Co=Co, g_g=g_g, Cg=Cg, Cgx=G.coupling("IN"),
                   f_mirror=g_dp / (2 * math.pi * C_dp) if C_dp > 0 else math.inf, g_dp=g_dp,
                   C_dx=DP.coupling("IN"), C_dg=DP.coupling("G"), C_do=DP.coupling("OUT"),
                   C_gd=G.coupling("DP"), C_od=OUT.coupling("DP"))
