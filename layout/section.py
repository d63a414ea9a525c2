# ============================================================================
# section.py - layout of the allpass section with its loop
# ============================================================================

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "section.gds")

# ============================================================================
# Device sizes
# ============================================================================
# Each device is placed in a well of its bulk net: a PMOS in the n-well of its
# row (ROWS), an NMOS in the substrate at VSS or in an isolated p-well cell of
# its own net, and a resistor over the substrate. Finger width is w / ng, on
# the 5 nm grid.

#           kind    drain    gate     source   bulk     w      l     ng
MOS = {
    "xmbf":  ("pmos", "IBF",   "IBF",   "VDD",   "VDD",   10,    1,    2),
    "xmbr":  ("pmos", "IBR",   "IBR",   "VDD",   "VDD",   288,   4,    36),
    "xmfl":  ("pmos", "BIASN", "IBF",   "VDD",   "VDD",   20,    1,    4),
    "xmrl":  ("pmos", "BIASM", "IBR",   "VDD",   "VDD",   288,   4,    36),
    "xmnf":  ("nmos", "BIASN", "BIASN", "VSS",   "VSS",   16,    4,    4),
    "xmnr":  ("nmos", "BIASM", "BIASM", "VSS",   "VSS",   16,    8,    2),
    "xmt":   ("pmos", "TAIL",  "IBR",   "VDD",   "VDD",   2720,  4,    340),
    "xm1p":  ("pmos", "OUTP",  "INP",   "TAIL",  "TAIL",  80,    1,    16),
    "xm1n":  ("pmos", "OUTN",  "INN",   "TAIL",  "TAIL",  80,    1,    16),
    "xm2p":  ("nmos", "VDD",   "GP",    "OUTP",  "OUTP",  20,    3,    4),
    "xm2n":  ("nmos", "VDD",   "GN",    "OUTN",  "OUTN",  20,    3,    4),
    "xmcp":  ("nmos", "OUTP",  "GP",    "OUTP",  "VSS",   46,    10,   10),
    "xmcn":  ("nmos", "OUTN",  "GN",    "OUTN",  "VSS",   46,    10,   10),
    "xmxp":  ("pmos", "DP",    "INP",   "GP",    "WP",    300,   0.5,  60),
    "xmxn":  ("pmos", "DN",    "INN",   "GN",    "WN",    300,   0.5,  60),
    "xmbp":  ("pmos", "WP",    "GP",    "WP",    "WP",    400,   10,   40),
    "xmbn":  ("pmos", "WN",    "GN",    "WN",    "WN",    400,   10,   40),
    "xmgp":  ("pmos", "GP",    "IBF",   "VDD",   "VDD",   100,   1,    20),
    "xmgn":  ("pmos", "GN",    "IBF",   "VDD",   "VDD",   100,   1,    20),
    "xmrp":  ("nmos", "DP",    "BIASN", "VSS",   "VSS",   56,    4,    14),
    "xmrn":  ("nmos", "DN",    "BIASN", "VSS",   "VSS",   56,    4,    14),
    "xmdp":  ("nmos", "DP",    "DP",    "VSS",   "VSS",   24,    2,    4),
    "xmdn":  ("nmos", "DN",    "DN",    "VSS",   "VSS",   24,    2,    4),
    "xmkp":  ("nmos", "OUTP",  "DP",    "VSS",   "VSS",   24,    2,    4),
    "xmkn":  ("nmos", "OUTN",  "DN",    "VSS",   "VSS",   24,    2,    4),
    "xmsrp": ("nmos", "OUTP",  "BIASM", "VSS",   "VSS",   72,    8,    9),
    "xmsrn": ("nmos", "OUTN",  "BIASM", "VSS",   "VSS",   72,    8,    9),
    "xmsfp": ("nmos", "OUTP",  "BIASN", "VSS",   "VSS",   12,    4,    3),
    "xmsfn": ("nmos", "OUTN",  "BIASN", "VSS",   "VSS",   12,    4,    3),
    "xmct":  ("pmos", "CTAIL", "IBF",   "VDD",   "VDD",   10,    1,    2),
    "xmco":  ("pmos", "CMIR",  "CMOUT", "CTAIL", "CTAIL", 20,    2,    4),
    "xmci":  ("pmos", "ERR",   "CMIN",  "CTAIL", "CTAIL", 20,    2,    4),
    "xmli":  ("nmos", "CMIR",  "CMIR",  "VSS",   "VSS",   4,     8,    1),
    "xmlo":  ("nmos", "ERR",   "CMIR",  "VSS",   "VSS",   4,     8,    1),
    "xmw":   ("nmos", "LEVEL", "ERR",   "VSS",   "VSS",   6,     2,    2),
}

# Poly resistors as straight segments joined in series by Metal1
#            kind     first   second  w (um) l (um) segments
RES = {
    "xrip":  ("rppd",  "INP",   "CMIN",  0.5,   770,   14),
    "xrin":  ("rppd",  "INN",   "CMIN",  0.5,   770,   14),
    "xrop":  ("rppd",  "OUTP",  "CMOUT", 0.5,   770,   14),
    "xron":  ("rppd",  "OUTN",  "CMOUT", 0.5,   770,   14),
    "xrw":   ("rppd",  "VDD",   "LEVEL", 0.5,   96,    2),
    "xrfp":  ("rhigh", "LEVEL", "WP",    0.5,   1400,  25),
    "xrfn":  ("rhigh", "LEVEL", "WN",    0.5,   1400,  25),
}

PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "GP", "GN", "DP", "DN", "WP", "WN", "IBF", "IBR"]

# ============================================================================
# Floorplan
# ============================================================================
# Rows from the bottom up. A MOS row names its well net (None for the
# substrate) and its units. A device's fingers are shared among its units in
# the order they appear, and ("dummy", DEVICE, FINGERS) is a dummy of that
# device's finger size with every terminal on the row's rail. A resistor row
# lists groups of segments, and "dummy" is one segment tied to VSS. An "iso"
# row lists cells, each an isolated p-well of one net holding its units, and
# its dummies sit on that net. A "twin" row lists one n-well column on each
# side of the axis, and the twin rows that follow it share those wells.

D = "dummy"

ROWS = [
    ("res", None, [[(D, "xrip"), "xrip", "xrop", "xron", "xrin", (D, "xrin")],
                   [(D, "xrfp"), "xrfp", "xrfn", (D, "xrfn")],
                   ["xrw"]]),
    ("nmos", None, ["xmcp", "xmcn"]),
    ("nmos", None, ["xmcn", "xmcp"]),
    ("nmos", None, [(D, "xmsfp", 1), "xmsfp", "xmsrp", "xmsrn", "xmsrp", "xmsrn", "xmsrp",
                    "xmsrn", "xmsrp", "xmsrn", "xmsrp", "xmsfn", (D, "xmsfp", 1)]),
    ("nmos", None, [(D, "xmsfp", 1), (D, "xmsfp", 1), "xmsrn", "xmsrp", "xmsrn", "xmsrp", "xmsrn",
                    "xmsrp", "xmsrn", "xmsrp", "xmsrn", (D, "xmsfp", 1), (D, "xmsfp", 1)]),
    ("nmos", None, [(D, "xmrp", 2), "xmrp", "xmrn", "xmrp", "xmrn", "xmrp", "xmrn", "xmrp", (D, "xmrp", 2)]),
    ("nmos", None, [(D, "xmrp", 2), "xmrn", "xmrp", "xmrn", "xmrp", "xmrn", "xmrp", "xmrn", (D, "xmrp", 2)]),
    ("nmos", None, [(D, "xmdp", 1), "xmdp", "xmkp", "xmkp", "xmdp", (D, "xmdp", 1),
                    (D, "xmdn", 1), "xmdn", "xmkn", "xmkn", "xmdn", (D, "xmdn", 1)]),
    ("nmos", None, ["xmnf", "xmnr", "xmli", "xmlo", "xmw"]),
    ("iso", None, [("OUTP", [(D, "xm2p", 1), "xm2p"]), ("OUTN", ["xm2n", "xm2n"]),
                   ("OUTP", ["xm2p", (D, "xm2p", 1)])]),
    ("iso", None, [("OUTN", [(D, "xm2n", 1), "xm2n"]), ("OUTP", ["xm2p", "xm2p"]),
                   ("OUTN", ["xm2n", (D, "xm2n", 1)])]),
    ("pmos", "VDD", ["xmbf", "xmfl", "xmct"]),
    ("pmos", "VDD", [(D, "xmbr", 1), "xmbr", "xmrl", "xmbr", "xmrl", (D, "xmbr", 1)]),
    ("pmos", "VDD", [(D, "xmbr", 1), "xmrl", "xmbr", "xmrl", "xmbr", (D, "xmbr", 1)]),
    ("pmos", "VDD", [(D, "xmgp", 1), "xmgp", "xmgn", "xmgn", "xmgp", (D, "xmgp", 1)]),
] + [
    ("pmos", "VDD", [(D, "xmt", 1), "xmt", "xmt", "xmt", "xmt", (D, "xmt", 1)]),
] * 8 + [
    ("pmos", "TAIL", [(D, "xm1p", 2), "xm1p", "xm1n", "xm1n", "xm1p", (D, "xm1p", 2)]),
    ("pmos", "TAIL", [(D, "xm1p", 2), "xm1n", "xm1p", "xm1p", "xm1n", (D, "xm1p", 2)]),
    ("twin", None, [("WP", [(D, "xmxp", 3), "xmxp", "xmxp", (D, "xmxp", 3)]),
                    ("WN", [(D, "xmxn", 3), "xmxn", "xmxn", (D, "xmxn", 3)])]),
] + [
    ("twin", None, [("WP", ["xmbp"]), ("WN", ["xmbn"])]),
] * 4 + [
    ("pmos", "CTAIL", [(D, "xmco", 1), "xmco", "xmci", "xmci", "xmco", (D, "xmco", 1)]),
]

# ============================================================================
# Pitches and spacings (um)
# ============================================================================

GRID = 0.005
AXIS_X = 140.0         # pair axis
UNIT_GAP = 1.2         # between transistor units
GROUP_GAP = 3.0        # between resistor groups
SEGMENT_PITCH = 1.2    # resistor segments
TRACK_PITCH = 0.6      # Metal2 tracks in a channel
TRUNK_PITCH = 0.8      # Metal4 trunks
TRUNK_X0 = 4.0
RAIL_HEIGHT = 0.5      # tie Activ
WELL_MARGIN = 0.6      # NWell beyond its ring
ROW_GAP_SAME = 0.6     # between rows inside one ring
ROW_GAP_OTHER = 3.5    # between rings, more than NW.b1
TRUNK_CLEARANCE = 2.0  # trunks to the nearest ring
ISO_RING = 0.4         # n-well ring beyond its tie, inside
ISO_TIE_GAP = 0.5      # p-well tie to n-well, more than nmosi.c
ISO_WALL = 1.0         # n-well between two isolated cells
TWIN_GAP = 3.5         # between the two sensor wells, more than NW.b1
VIA = 0.19
PAD = 0.29

# GDS layers of the kit
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "nSD": (7, 0),
    "NWell": (31, 0), "nBuLay": (32, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "SalBlock": (28, 0), "EXTBlock": (111, 0),
    "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}
VIA_LAYER = {1: "Via1", 2: "Via2", 3: "Via3"}
METAL = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4"}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ============================================================================
# Layout database and kit PCells
# ============================================================================

def kit_library():
    if "SG13_dev" not in db.Library.library_names():
        kit = os.path.join(os.environ["KLAYOUT_PATH"].split(":")[0], "python")
        sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
        import sg13g2_pycell_lib  # noqa: F401
    return "SG13_dev"


LAYOUT = db.Layout()
LAYOUT.dbu = 0.001
TOP = LAYOUT.create_cell("section")
LIBRARY = kit_library()
PCELLS = {}


def layer(name):
    return LAYOUT.layer(*L[name])


def box(name, x1, y1, x2, y2):
    TOP.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, **params):
    """One kit PCell variant, made once and reused."""
    key = (name,) + tuple(sorted(params.items()))
    if key not in PCELLS:
        cell = LAYOUT.create_cell(name, LIBRARY, {k: str(v) for k, v in params.items()})
        if cell is None:
            raise RuntimeError(f"no PCell {name} in {LIBRARY}")
        PCELLS[key] = cell
    return PCELLS[key]


def shapes_of(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(name)))
    return [polygon.bbox().to_dtype(LAYOUT.dbu) for polygon in region.each()]


def place(cell, x, y):
    TOP.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(round(x * 1000), round(y * 1000)))))


# ============================================================================
# Vias and wires
# ============================================================================

def via(level, x, y, lower=(PAD, PAD), upper=(PAD, PAD)):
    """One cut between Metal(level) and Metal(level + 1), with a pad of each metal."""
    half = VIA / 2
    box(VIA_LAYER[level], x - half, y - half, x + half, y + half)
    for metal, (width, height) in ((level, lower), (level + 1, upper)):
        box(METAL[metal], x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def vertical(level, x, y1, y2, width=PAD):
    box(METAL[level], x - width / 2, min(y1, y2) - PAD / 2, x + width / 2, max(y1, y2) + PAD / 2)


def horizontal(level, y, x1, x2, width=PAD):
    box(METAL[level], min(x1, x2) - PAD / 2, y - width / 2, max(x1, x2) + PAD / 2, y + width / 2)


# ============================================================================
# Transistor unit
# ============================================================================
# A unit is one PCell with a contacted poly bar above the fingers, two Metal2
# straps over the diffusion (even diffusions on the lower one, odd on the
# upper) and three Metal3 risers that reach the channel above the row.

class Unit:
    def __init__(self, device, fingers, nets):
        kind, _, _, _, _, width, length, count = MOS[device]
        self.kind = kind
        self.finger = snap(width / count)
        self.length = length
        self.fingers = fingers
        self.nets = nets                    # gate, even diffusions, odd diffusions
        self.cell = pcell(kind, w=f"{snap(self.finger * fingers)}u", l=f"{length}u", ng=fingers)
        self.stripes = sorted(set(round(b.center().x, 3) for b in shapes_of(self.cell, "Metal1")
                                  if b.height() > self.finger * 0.9))
        active = max(shapes_of(self.cell, "Activ"), key=lambda b: b.area())
        gates = [b for b in shapes_of(self.cell, "GatPoly") if b.top > active.top]
        self.gates = sorted(set((round(b.left, 3), round(b.right, 3)) for b in gates))
        if len(self.stripes) != fingers + 1 or len(self.gates) != fingers:
            raise RuntimeError(f"{device}: PCell gave {len(self.stripes)} diffusions and {len(self.gates)} gates")
        self.width = self.cell.dbbox().width()
        self.left = self.cell.dbbox().left

    def risers(self):
        """x offsets of the gate, even and odd risers."""
        gate = sum(self.gates[-1]) / 2
        if abs(gate - self.stripes[1]) < PAD + 0.25 or abs(gate - self.stripes[0]) < PAD + 0.25:
            raise RuntimeError(f"{self.kind} unit of {self.fingers} fingers at l={self.length}u"
                               " leaves no room for its gate riser")
        return [gate, self.stripes[0], self.stripes[1]]

    def draw(self, x, y):
        """Place at x (left of the bounding box), y (bottom of Activ); returns (net, x, y) of each riser."""
        x0 = x - self.left
        place(self.cell, x0, y)
        top = y + self.finger
        gate_left, gate_right = x0 + self.gates[0][0], x0 + self.gates[-1][1]

        # poly bar and its contacts
        box("GatPoly", gate_left, top + 0.18, gate_right, top + 0.62)
        for left, right in self.gates:
            box("GatPoly", x0 + left, top, x0 + right, top + 0.18)
            count = max(1, int((right - left - 0.30 + 0.20) / 0.36))
            start = x0 + (left + right) / 2 - (count - 1) * 0.18
            for index in range(count):
                cx = snap(start + index * 0.36)
                box("Cont", cx - 0.08, top + 0.32, cx + 0.08, top + 0.48)
        box("Metal1", gate_left, top + 0.25, gate_right, top + 0.55)

        # diffusion straps
        lower, upper = snap(y + 0.30), snap(y + self.finger - 0.30)
        for strap_y, parity in ((lower, 0), (upper, 1)):
            xs = [snap(x0 + s) for k, s in enumerate(self.stripes) if k % 2 == parity]
            for sx in xs:
                via(1, sx, strap_y)
            horizontal(2, strap_y, xs[0] - 0.12, xs[-1] + 0.12)

        # risers into the channel
        gate_x, even_x, odd_x = (snap(x0 + r) for r in self.risers())
        gate_y = snap(top + 0.40)
        via(1, gate_x, gate_y, upper=(0.52, PAD))
        via(2, gate_x, gate_y, lower=(0.52, PAD))
        via(2, even_x, lower)
        via(2, odd_x, upper)
        return list(zip(self.nets, (gate_x, even_x, odd_x), (gate_y, lower, upper)))


def unit_nets(device):
    """Sources on the even diffusions, so both ends of an even unit are sources."""
    _, drain, gate, source, *_ = MOS[device]
    return [gate, source, drain]


def check_bulk(device, net):
    if MOS[device][4] != net:
        raise RuntimeError(f"{device}: bulk {MOS[device][4]} placed on {net}")


# ============================================================================
# Resistor segment
# ============================================================================

# Implants and blocks of each kind, closed over a group of segments
IMPLANTS = {"rppd": ("pSD",), "rhigh": ("pSD", "nSD")}


class Segment:
    def __init__(self, kind, width, length):
        self.cell = pcell(kind, w=f"{width}u", l=f"{length}u", b=0, ps="0.18u")
        heads = sorted(shapes_of(self.cell, "Metal1"), key=lambda b: b.bottom)
        self.heads = [heads[0], heads[-1]]
        self.kind = kind
        self.length = length
        self.width = width

    def draw(self, x, y):
        """x is the left of the body, y its bottom."""
        place(self.cell, x, y)
        center = x + self.width / 2
        return [(center, y + (h.bottom + h.top) / 2, h.moved(db.DVector(x, y))) for h in self.heads]


def fill_implants(group, y):
    """Close the gaps between the implant and blocking layers of neighbouring segments."""
    left = group[0][0]
    right = group[-1][0] + group[-1][1].width
    length = group[0][1].length
    for implant in IMPLANTS[group[0][1].kind]:
        box(implant, left - 0.18, y - 0.61, right + 0.18, y + length + 0.61)
    box("EXTBlock", left - 0.18, y - 0.61, right + 0.18, y + length + 0.61)
    box("EXTBlock", left - 0.2, y, right + 0.2, y + length)
    box("SalBlock", left - 0.2, y, right + 0.2, y + length)


# ============================================================================
# Rows
# ============================================================================

def row_units(kind, units):
    """Every unit of a MOS, iso or twin row."""
    if kind in ("iso", "twin"):
        return [unit for _, cell in units for unit in cell]
    return units


def fingers_of_units():
    """Fingers of each unit of each device, split as evenly as the count allows."""
    places = {}
    for kind, _, units in ROWS:
        if kind == "res":
            continue
        for unit in row_units(kind, units):
            if isinstance(unit, str):
                places[unit] = places.get(unit, 0) + 1
    shares = {}
    for device, count in places.items():
        total = MOS[device][7]
        if total < count:
            raise RuntimeError(f"{device}: {total} fingers for {count} units")
        base, extra = divmod(total, count)
        shares[device] = [base + (1 if k < extra else 0) for k in range(count)]
    resistors = set(entry for kind, _, units in ROWS if kind == "res"
                    for group in units for entry in group if isinstance(entry, str))
    missing = [device for device in MOS if device not in shares] + [r for r in RES if r not in resistors]
    if missing:
        raise RuntimeError("not placed: " + " ".join(missing))
    return shares


def resistor_row(units, rail_y, body_y):
    """Serpentines of straight segments; returns the row's extent, top and risers."""
    segments = []
    for group in units:
        for entry in group:
            device = entry[1] if isinstance(entry, tuple) else entry
            kind, first, second, width, length, count = RES[device]
            piece = snap(length / count)
            if isinstance(entry, tuple):
                segments.append((None, 0, 1, Segment(kind, width, piece), "VSS", "VSS"))
            else:
                for index in range(count):
                    segments.append((device, index, count, Segment(kind, width, piece), first, second))
        segments.append("gap")
    segments.pop()
    total = sum(GROUP_GAP if s == "gap" else SEGMENT_PITCH for s in segments) - SEGMENT_PITCH
    x = snap(AXIS_X - total / 2)

    # segments, one implant fill per group
    heads, group = [], []
    for entry in segments + ["gap"]:
        if entry == "gap":
            fill_implants(group, body_y)
            group = []
            x += GROUP_GAP - SEGMENT_PITCH
            continue
        device, index, count, segment, first, second = entry
        ends = segment.draw(snap(x), body_y)
        heads.append((device, index, count, ends, first, second, snap(x), segment))
        group.append((snap(x), segment))
        x += SEGMENT_PITCH

    # jumpers and terminals
    risers = []
    for number, (device, index, count, ends, first, second, _, _) in enumerate(heads):
        bottom, upper = ends
        if device is None:
            box("Metal1", bottom[2].left, rail_y, bottom[2].right, bottom[2].top)
            risers.append(("VSS", snap(bottom[0] + 0.3), upper[1]))
            continue
        if index == 0:
            risers.append((first, snap(bottom[0] - 0.3), bottom[1]))
        if index == count - 1:
            end, offset = (upper, 0.3) if count % 2 else (bottom, -0.3)
            risers.append((second, snap(end[0] + offset), end[1]))
        if index < count - 1:
            following = heads[number + 1][3]
            start, stop = (upper[2], following[1][2]) if index % 2 == 0 else (bottom[2], following[0][2])
            box("Metal1", start.left, start.bottom, stop.right, start.top)
    for _, rx, ry in risers:
        box("Metal1", rx - PAD / 2, ry - 0.15, rx + PAD / 2, ry + 0.15)
        via(1, rx, ry, upper=(PAD, 0.52))
        via(2, rx, ry, lower=(PAD, 0.52))

    left = min(h[6] for h in heads) - 1.0
    right = max(h[6] + h[7].width for h in heads) + 1.0
    top = max(body_y + h[7].length + 0.7 for h in heads)
    return left, right, top, risers


def make_units(units, rail_net, bulk_net, shares, taken):
    """Units of a row; a dummy takes every terminal on rail_net, and a device must have bulk_net."""
    placed = []
    for entry in units:
        if isinstance(entry, tuple):
            _, device, fingers = entry
            placed.append(Unit(device, fingers, [rail_net] * 3))
        else:
            check_bulk(entry, bulk_net)
            fingers = shares[entry][taken[entry]]
            taken[entry] += 1
            placed.append(Unit(entry, fingers, unit_nets(entry)))
    return placed


def transistor_row(units, rail_net, body_y, shares, taken):
    """Units side by side about the axis; returns the row's extent, top and risers."""
    placed = make_units(units, rail_net, rail_net, shares, taken)
    total = sum(unit.width for unit in placed) + UNIT_GAP * (len(placed) - 1)
    x = snap(AXIS_X - total / 2)
    left, right = x - 1.0, x + total + 1.0
    top = body_y + max(unit.finger for unit in placed) + 0.62
    risers = []
    for unit in placed:
        risers += unit.draw(x, body_y)
        x = snap(x + unit.width + UNIT_GAP)
    return left, right, top, risers


def channel(risers, top, tracks):
    """Metal2 tracks above a row, one per net, each riser ending on its own; returns the channel top and levels."""
    nets = sorted(set(net for net, _, _ in risers), key=net_rank)
    base = snap(top + 0.8)
    level = {net: snap(base + index * TRACK_PITCH) for index, net in enumerate(nets)}
    for net, rx, ry in risers:
        vertical(3, rx, ry, level[net])
        via(2, rx, level[net])
    for net, ty in level.items():
        tracks.append((ty, net, max(rx for n, rx, _ in risers if n == net)))
    return base + (len(nets) - 1) * TRACK_PITCH + 0.4, level


def tie_strip(x1, y1, x2, y2, net, implant, tracks, ends=0.0):
    """Contacted Activ with its Metal1; a horizontal strip also gets its Metal2 track unless tracks is None.

    A horizontal strip leaves its ends (um) without contacts where the ring's sides
    cross it, because two contacts merged there read as a contact bar.
    """
    box("Activ", x1, y1, x2, y2)
    if implant:
        box("pSD", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    along_x = x2 - x1 > y2 - y1
    length = (x2 - x1 - 2 * ends) if along_x else (y2 - y1)
    middle = (y1 + y2) / 2 if along_x else (x1 + x2) / 2
    for index in range(int((length - 0.4) / 0.5)):
        at = snap((x1 + ends if along_x else y1) + 0.28 + index * 0.5)
        cx, cy = (at, snap(middle)) if along_x else (snap(middle), at)
        box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    if along_x:
        box("Metal1", x1, middle - 0.15, x2, middle + 0.15)
        if tracks is not None:
            for index in range(int((length - 1.0) / 4.0) + 1):
                via(1, snap(x1 + 0.5 + index * 4.0), snap(middle))
            tracks.append((snap(middle), net, x2 - 0.5))
    else:
        box("Metal1", middle - 0.15, y1, middle + 0.15, y2)


def ring(left, bottom, right, top, net, implant, tracks):
    """Four tie strips; the horizontal ones get Metal2 tracks unless tracks is None."""
    half = RAIL_HEIGHT / 2
    for rail_y in (bottom + half, top - half):
        tie_strip(left, rail_y - half, right, rail_y + half, net, implant, tracks, ends=RAIL_HEIGHT)
    tie_strip(left, bottom, left + RAIL_HEIGHT, top, net, implant, tracks)
    tie_strip(right - RAIL_HEIGHT, bottom, right, top, net, implant, tracks)


def guard(group, y, tracks):
    """Ring and rungs of ties around a group of rows of one well (or of none); returns its top."""
    net = group["well"] or "VSS"
    implant = group["well"] is None
    left, right = snap(group["left"] - 0.5), snap(group["right"] + 0.5)
    top_rail = snap(y + 0.6 + RAIL_HEIGHT / 2)
    half = RAIL_HEIGHT / 2
    for rail_y in group["rails"][1:]:
        tie_strip(left, rail_y - half, right, rail_y + half, net, implant, tracks, ends=RAIL_HEIGHT)
    bottom = group["rails"][0] - half
    ring(left, bottom, right, top_rail + half, net, implant, tracks)
    top = top_rail + half
    if group["well"]:
        box("NWell", left - WELL_MARGIN, bottom - WELL_MARGIN, right + WELL_MARGIN, top + WELL_MARGIN)
        top += WELL_MARGIN
    group["extent"] = (left - WELL_MARGIN if group["well"] else left, right)
    return top


# ============================================================================
# Isolated p-wells
# ============================================================================
# Each cell of an iso row is a p-well of its own net, ringed by p+ ties, in one
# nBuLay with an n-well grid at VDD around and between the cells. Magic takes
# each such p-well as a node of its own, so a cell's devices have its net as
# bulk. A cell's ring joins its net where that net's channel track crosses the
# ring's left side; its horizontal ties get no track of their own, because a
# neighbour of another net shares their height.

def iso_row(units, y, shares, taken, tracks):
    """One row of cells from the bottom of its p+ ties at y; returns the holes of the cells and their top."""
    cells = [(net, make_units(cell, net, net, shares, taken)) for net, cell in units]
    inner = [2.0 + sum(u.width for u in placed) + UNIT_GAP * (len(placed) - 1) for _, placed in cells]
    outer = [width + 2 * RAIL_HEIGHT for width in inner]
    pitch_gap = 2 * ISO_TIE_GAP + ISO_WALL
    total = sum(outer) + pitch_gap * (len(cells) - 1)
    body_y = snap(y + RAIL_HEIGHT + 1.0)
    top = body_y + max(u.finger for _, placed in cells for u in placed) + 0.62

    risers, lefts = [], []
    x = snap(AXIS_X - total / 2)
    for (net, placed), width in zip(cells, outer):
        lefts.append((net, x, x + width))
        ux = snap(x + RAIL_HEIGHT + 1.0)
        for unit in placed:
            risers += unit.draw(ux, body_y)
            ux = snap(ux + unit.width + UNIT_GAP)
        x = snap(x + width + pitch_gap)
    channel_top, level = channel(risers, top, tracks)

    ring_top = snap(channel_top + 0.6 + RAIL_HEIGHT)
    holes = []
    for net, x1, x2 in lefts:
        ring(x1, y, x2, ring_top, net, True, None)
        via(1, snap(x1 + RAIL_HEIGHT / 2), level[net])
        holes.append(db.DBox(x1 - ISO_TIE_GAP, y - ISO_TIE_GAP, x2 + ISO_TIE_GAP, ring_top + ISO_TIE_GAP))
    return holes, ring_top + ISO_TIE_GAP


def iso_group(rows, y, shares, taken, tracks):
    """Rows of isolated cells from y (the bottom of the n-well ring's tie); returns the group's top and extent."""
    holes = []
    row_y = snap(y + RAIL_HEIGHT + ISO_RING + ISO_TIE_GAP)
    for _, _, units in rows:
        found, hole_top = iso_row(units, row_y, shares, taken, tracks)
        holes += found
        row_y = snap(hole_top + ISO_WALL + ISO_TIE_GAP)
    inside = db.DBox()
    for hole in holes:
        inside += hole

    # n-well ring with its tie, the grid between the cells and the nBuLay below
    tie = inside.enlarged(ISO_RING + RAIL_HEIGHT, ISO_RING + RAIL_HEIGHT)
    ring(tie.left, tie.bottom, tie.right, tie.top, "VDD", False, tracks)
    well = tie.enlarged(WELL_MARGIN, WELL_MARGIN)
    region = db.Region(well.to_itype(LAYOUT.dbu)) - db.Region([hole.to_itype(LAYOUT.dbu) for hole in holes])
    for piece in region.decompose_trapezoids_to_region().each():
        TOP.shapes(layer("NWell")).insert(piece)
    box("nBuLay", tie.left, tie.bottom, tie.right, tie.top)
    return well.top, (well.left, well.right)


# ============================================================================
# Twin n-wells
# ============================================================================
# Two n-wells of their own nets side by side, mirrored about the axis, each in
# its own ring of n+ ties. The rows' channels run across both wells, and each
# well joins its net where that net's track crosses the ring's left side.

def twin_group(rows, y, shares, taken, tracks):
    """Rows of well columns from y (the bottom of the rings); returns the group's top and extent."""
    placed = [[(net, make_units(cell, net, net, shares, taken)) for net, cell in units] for _, _, units in rows]
    nets = [net for net, _ in placed[0]]
    if any([net for net, _ in row] != nets for row in placed):
        raise RuntimeError("twin rows must list the same wells in the same order")
    widths = [sum(u.width for u in units) + UNIT_GAP * (len(units) - 1) for row in placed for _, units in row]
    column = max(widths) + 2.0 + 2 * RAIL_HEIGHT
    pitch = column + 2 * WELL_MARGIN + TWIN_GAP
    lefts = [snap(AXIS_X - (len(nets) * pitch - 2 * WELL_MARGIN - TWIN_GAP) / 2 + k * pitch) for k in range(len(nets))]

    rails, levels = [], []
    for number, row in enumerate(placed):
        if number:
            y += ROW_GAP_SAME
        rails.append(snap(y + RAIL_HEIGHT / 2))
        body_y = snap(y + RAIL_HEIGHT + 1.0)
        top = body_y + max(u.finger for _, units in row for u in units) + 0.62
        risers = []
        for left, (_, units) in zip(lefts, row):
            width = sum(u.width for u in units) + UNIT_GAP * (len(units) - 1)
            ux = snap(left + column / 2 - width / 2)
            for unit in units:
                risers += unit.draw(ux, body_y)
                ux = snap(ux + unit.width + UNIT_GAP)
        y, level = channel(risers, top, tracks)
        levels.append(level)
    top_rail = snap(y + 0.6 + RAIL_HEIGHT / 2)

    # rings, rungs and the join of each well to its net
    half = RAIL_HEIGHT / 2
    for left, net in zip(lefts, nets):
        right = left + column
        ring(left, rails[0] - half, right, top_rail + half, net, False, None)
        for rail_y in rails[1:]:
            tie_strip(left, rail_y - half, right, rail_y + half, net, False, None, ends=RAIL_HEIGHT)
        joins = [level[net] for level in levels if net in level]
        if not joins:
            raise RuntimeError(f"well {net} has no track to join")
        for join_y in joins:
            via(1, snap(left + half), join_y)
        box("NWell", left - WELL_MARGIN, rails[0] - half - WELL_MARGIN, right + WELL_MARGIN,
            top_rail + half + WELL_MARGIN)
    return top_rail + half + WELL_MARGIN, (lefts[0] - WELL_MARGIN, lefts[-1] + column + WELL_MARGIN)


# ============================================================================
# Floor
# ============================================================================

def group_key(kind, well):
    return kind if kind in ("iso", "twin") else well


def build():
    shares = fingers_of_units()
    taken = {device: 0 for device in shares}
    tracks = []            # (y, net, right end)
    extents = []
    y = 2.0

    groups = []
    for row in ROWS:
        if groups and group_key(row[0], row[1]) == group_key(groups[-1][0][0], groups[-1][0][1]):
            groups[-1].append(row)
        else:
            groups.append([row])

    for number, rows in enumerate(groups):
        if number:
            y += ROW_GAP_OTHER
        if rows[0][0] in ("iso", "twin"):
            draw = iso_group if rows[0][0] == "iso" else twin_group
            y, extent = draw(rows, y, shares, taken, tracks)
            extents.append(extent)
            continue
        well = rows[0][1]
        group = {"well": well, "rails": [], "left": AXIS_X, "right": AXIS_X}
        for index, (kind, _, units) in enumerate(rows):
            if index:
                y += ROW_GAP_SAME
            rail_y = snap(y + RAIL_HEIGHT / 2)
            body_y = snap(y + RAIL_HEIGHT + (1.6 if kind == "res" else 1.0))
            group["rails"].append(rail_y)
            if kind == "res":
                left, right, top, risers = resistor_row(units, rail_y, body_y)
            else:
                left, right, top, risers = transistor_row(units, well or "VSS", body_y, shares, taken)
            group["left"], group["right"] = min(group["left"], left), max(group["right"], right)
            y = channel(risers, top, tracks)[0]
        y = guard(group, y, tracks)
        extents.append(group["extent"])

    used = {device for device, count in taken.items() if count != len(shares[device])}
    if used:
        raise RuntimeError("fingers left unplaced: " + " ".join(sorted(used)))
    trunks(tracks, min(left for left, _ in extents))


# ============================================================================
# Trunks and ports
# ============================================================================

NET_ORDER = PORTS + ["TAIL", "BIASN", "BIASM", "CTAIL", "CMIN", "CMOUT", "CMIR", "ERR", "LEVEL"]


def net_rank(net):
    return NET_ORDER.index(net)


def trunks(tracks, rows_left):
    """One Metal4 trunk per net left of the rows, joined to every track of that net."""
    used = sorted(set(net for _, net, _ in tracks), key=net_rank)
    trunk_x = {net: snap(TRUNK_X0 + index * TRUNK_PITCH) for index, net in enumerate(used)}
    if max(trunk_x.values()) + TRUNK_CLEARANCE > rows_left:
        raise RuntimeError(f"trunks reach x = {max(trunk_x.values()):.1f} um, rows start at {rows_left:.1f} um")
    for net in used:
        ys = sorted(ty for ty, n, _ in tracks if n == net)
        x = trunk_x[net]
        vertical(4, x, ys[0], ys[-1])
        for ty in ys:
            via(2, x, ty, upper=(PAD, 0.52))
            via(3, x, ty, lower=(PAD, 0.52))
        if net in PORTS:
            label_y = snap((ys[0] + ys[-1]) / 2)
            box("Metal4.pin", x - PAD / 2, label_y - 0.5, x + PAD / 2, label_y + 0.5)
            TOP.shapes(layer("Metal4.text")).insert(db.DText(net, db.DTrans(db.DVector(x, label_y))))
    for ty, net, right in tracks:
        horizontal(2, ty, trunk_x[net], right)
    missing = [port for port in PORTS if port not in used]
    if missing:
        raise RuntimeError("ports with no wiring: " + " ".join(missing))


def main():
    build()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    # Plain cells without KLayout's PCell context, which Magic would read as a cell of its own
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    LAYOUT.write(OUTPUT, options)
    print(f"wrote {OUTPUT}: {TOP.dbbox().width():.1f} x {TOP.dbbox().height():.1f} um")


if __name__ == "__main__":
    main()
