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
# The bulk of a PMOS is the n-well of its row (ROWS), and that of an NMOS and
# of an rppd is the substrate at VSS. Finger width is w / ng, on the 5 nm grid.

#           kind    drain    gate     source   w     l     ng
MOS = {
    "xmbf":  ("pmos", "IBF",   "IBF",   "VDD",   10,   1,    2),
    "xmbr":  ("pmos", "IBR",   "IBR",   "VDD",   32,   4,    4),
    "xmfl":  ("pmos", "BIASN", "IBF",   "VDD",   20,   1,    4),
    "xmrl":  ("pmos", "BIASM", "IBR",   "VDD",   32,   4,    4),
    "xmnf":  ("nmos", "BIASN", "BIASN", "VSS",   32,   4,    8),
    "xmnr":  ("nmos", "BIASM", "BIASM", "VSS",   16,   4,    4),
    "xmt":   ("pmos", "TAIL",  "IBR",   "VDD",   272,  4,    34),
    "xm1p":  ("pmos", "OUTP",  "INP",   "TAIL",  40,   1,    8),
    "xm1n":  ("pmos", "OUTN",  "INN",   "TAIL",  40,   1,    8),
    "xm2p":  ("nmos", "VDD",   "GP",    "OUTP",  16,   3,    4),
    "xm2n":  ("nmos", "VDD",   "GN",    "OUTN",  16,   3,    4),
    "xmcp":  ("nmos", "OUTP",  "GP",    "OUTP",  48,   10,   12),
    "xmcn":  ("nmos", "OUTN",  "GN",    "OUTN",  48,   10,   12),
    "xmxp":  ("pmos", "DP",    "INP",   "GP",    100,  0.5,  20),
    "xmxn":  ("pmos", "DN",    "INN",   "GN",    100,  0.5,  20),
    "xmgp":  ("pmos", "GP",    "IBF",   "VDD",   100,  1,    20),
    "xmgn":  ("pmos", "GN",    "IBF",   "VDD",   100,  1,    20),
    "xmrp":  ("nmos", "DP",    "BIASN", "VSS",   128,  4,    32),
    "xmrn":  ("nmos", "DN",    "BIASN", "VSS",   128,  4,    32),
    "xmdp":  ("nmos", "DP",    "DP",    "VSS",   16,   2,    4),
    "xmdn":  ("nmos", "DN",    "DN",    "VSS",   16,   2,    4),
    "xmkp":  ("nmos", "OUTP",  "DP",    "VSS",   16,   2,    4),
    "xmkn":  ("nmos", "OUTN",  "DN",    "VSS",   16,   2,    4),
    "xmsrp": ("nmos", "OUTP",  "BIASM", "VSS",   68,   4,    17),
    "xmsrn": ("nmos", "OUTN",  "BIASM", "VSS",   68,   4,    17),
    "xmsfp": ("nmos", "OUTP",  "BIASN", "VSS",   28,   4,    8),
    "xmsfn": ("nmos", "OUTN",  "BIASN", "VSS",   28,   4,    8),
    "xmct":  ("pmos", "CTAIL", "IBF",   "VDD",   10,   1,    2),
    "xmco":  ("pmos", "CMIR",  "CMOUT", "CTAIL", 20,   2,    4),
    "xmci":  ("pmos", "ERR",   "CMIN",  "CTAIL", 20,   2,    4),
    "xmli":  ("nmos", "CMIR",  "CMIR",  "VSS",   4,    8,    1),
    "xmlo":  ("nmos", "ERR",   "CMIR",  "VSS",   4,    8,    1),
    "xmcc":  ("nmos", "VSS",   "ERR",   "VSS",   100,  10,   20),
    "xmw":   ("nmos", "WELL",  "ERR",   "VSS",   24,   8,    6),
}

# rppd as straight segments joined in series by Metal1
#            first   second  w (um) l (um) segments
RES = {
    "xrip":  ("INP",  "CMIN",  0.5,   770,   14),
    "xrin":  ("INN",  "CMIN",  0.5,   770,   14),
    "xrop":  ("OUTP", "CMOUT", 0.5,   770,   14),
    "xron":  ("OUTN", "CMOUT", 0.5,   770,   14),
    "xrw":   ("VDD",  "WELL",  0.5,   96,    2),
}

PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "GP", "GN", "DP", "DN", "WELL", "IBF", "IBR"]

# ============================================================================
# Floorplan
# ============================================================================
# Rows from the bottom up. A MOS row names its well net (None for NMOS) and its
# units. A device's fingers are shared among its units in the order they
# appear, and ("dummy", DEVICE, FINGERS) is a dummy of that device's finger
# size with every terminal on the row's rail. A resistor row lists groups of
# segments, and "dummy" is one segment tied to VSS.

D = "dummy"

ROWS = [
    ("res", None, [[(D, "xrip"), "xrip", "xrop", "xron", "xrin", (D, "xrin")],
                   ["xrw"]]),
    ("nmos", None, ["xmcp", "xmcn"]),
    ("nmos", None, ["xmcn", "xmcp"]),
    ("nmos", None, [(D, "xmsrp", 1), "xmsrp", "xmsrn", "xmsrn", "xmsrp", (D, "xmsrp", 1)]),
    ("nmos", None, [(D, "xmsrp", 1), "xmsrn", "xmsrp", "xmsrp", "xmsrn", (D, "xmsrp", 1)]),
    ("nmos", None, [(D, "xmsfp", 1), "xmsfp", "xmsfn", "xmsfn", "xmsfp", (D, "xmsfp", 1)]),
    ("nmos", None, [(D, "xmrp", 1), "xmrp", "xmrn", "xmrn", "xmrp", (D, "xmrp", 1)]),
    ("nmos", None, [(D, "xmrp", 1), "xmrn", "xmrp", "xmrp", "xmrn", (D, "xmrp", 1)]),
    ("nmos", None, [(D, "xm2p", 1), "xm2p", "xm2n", "xm2n", "xm2p", (D, "xm2p", 1)]),
    ("nmos", None, [(D, "xm2p", 1), "xm2n", "xm2p", "xm2p", "xm2n", (D, "xm2p", 1)]),
    ("nmos", None, [(D, "xmdp", 1), "xmdp", "xmkp", "xmkp", "xmdp", (D, "xmdp", 1),
                    (D, "xmdn", 1), "xmdn", "xmkn", "xmkn", "xmdn", (D, "xmdn", 1)]),
    ("nmos", None, ["xmnf", "xmnr", "xmli", "xmlo", "xmw", "xmcc"]),
    ("nmos", None, ["xmcc", "xmcc", "xmcc"]),
    ("pmos", "VDD", ["xmbf", "xmfl", "xmbr", "xmrl", "xmct"]),
    ("pmos", "VDD", [(D, "xmgp", 1), "xmgp", "xmgn", "xmgn", "xmgp", (D, "xmgp", 1)]),
    ("pmos", "VDD", [(D, "xmt", 1), "xmt", "xmt", "xmt", "xmt", (D, "xmt", 1)]),
    ("pmos", "TAIL", [(D, "xm1p", 2), "xm1p", "xm1n", "xm1n", "xm1p", (D, "xm1p", 2)]),
    ("pmos", "TAIL", [(D, "xm1p", 2), "xm1n", "xm1p", "xm1p", "xm1n", (D, "xm1p", 2)]),
    ("pmos", "WELL", [(D, "xmxp", 3), "xmxp", "xmxn", "xmxn", "xmxp", (D, "xmxp", 3)]),
    ("pmos", "CTAIL", [(D, "xmco", 1), "xmco", "xmci", "xmci", "xmco", (D, "xmco", 1)]),
]

# ============================================================================
# Pitches and spacings (um)
# ============================================================================

GRID = 0.005
AXIS_X = 110.0         # pair axis
UNIT_GAP = 1.2         # between transistor units
GROUP_GAP = 3.0        # between resistor groups
SEGMENT_PITCH = 1.2    # rppd segments
TRACK_PITCH = 0.6      # Metal2 tracks in a channel
TRUNK_PITCH = 0.8      # Metal4 trunks
TRUNK_X0 = 4.0
RAIL_HEIGHT = 0.5      # tie Activ
WELL_MARGIN = 0.6      # NWell beyond its ring
ROW_GAP_SAME = 0.6     # between rows inside one ring
ROW_GAP_OTHER = 3.5    # between rings, more than NW.b1
VIA = 0.19
PAD = 0.29

# GDS layers of the kit
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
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
        kind, _, _, _, width, length, count = MOS[device]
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


# ============================================================================
# Resistor segment
# ============================================================================

class Segment:
    def __init__(self, width, length):
        self.cell = pcell("rppd", w=f"{width}u", l=f"{length}u", b=0, ps="0.18u")
        heads = sorted(shapes_of(self.cell, "Metal1"), key=lambda b: b.bottom)
        self.heads = [heads[0], heads[-1]]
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
    box("pSD", left - 0.18, y - 0.61, right + 0.18, y + length + 0.61)
    box("EXTBlock", left - 0.18, y - 0.61, right + 0.18, y + length + 0.61)
    box("EXTBlock", left - 0.2, y, right + 0.2, y + length)
    box("SalBlock", left - 0.2, y, right + 0.2, y + length)


# ============================================================================
# Rows
# ============================================================================

def fingers_of_units():
    """Fingers of each unit of each device, split as evenly as the count allows."""
    places = {}
    for kind, _, units in ROWS:
        if kind == "res":
            continue
        for unit in units:
            if isinstance(unit, str):
                places[unit] = places.get(unit, 0) + 1
    shares = {}
    for device, count in places.items():
        total = MOS[device][6]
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
            first, second, width, length, count = RES[device]
            piece = snap(length / count)
            if isinstance(entry, tuple):
                segments.append((None, 0, 1, Segment(width, piece), "VSS", "VSS"))
            else:
                for index in range(count):
                    segments.append((device, index, count, Segment(width, piece), first, second))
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


def transistor_row(units, rail_net, body_y, shares, taken):
    """Units side by side about the axis; returns the row's extent, top and risers."""
    placed = []
    for entry in units:
        if isinstance(entry, tuple):
            _, device, fingers = entry
            placed.append(Unit(device, fingers, [rail_net] * 3))
        else:
            fingers = shares[entry][taken[entry]]
            taken[entry] += 1
            placed.append(Unit(entry, fingers, unit_nets(entry)))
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
    """Metal2 tracks above a row, one per net, each riser ending on its own; returns the channel top."""
    nets = sorted(set(net for net, _, _ in risers), key=net_rank)
    base = snap(top + 0.8)
    level = {net: snap(base + index * TRACK_PITCH) for index, net in enumerate(nets)}
    for net, rx, ry in risers:
        vertical(3, rx, ry, level[net])
        via(2, rx, level[net])
    for net, ty in level.items():
        tracks.append((ty, net, max(rx for n, rx, _ in risers if n == net)))
    return base + (len(nets) - 1) * TRACK_PITCH + 0.4


def tie_strip(x1, y1, x2, y2, net, implant, tracks, ends=0.0):
    """Contacted Activ with its Metal1; a horizontal strip also gets its Metal2 track.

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
        for index in range(int((length - 1.0) / 4.0) + 1):
            via(1, snap(x1 + 0.5 + index * 4.0), snap(middle))
        tracks.append((snap(middle), net, x2 - 0.5))
    else:
        box("Metal1", middle - 0.15, y1, middle + 0.15, y2)


def guard(group, y, tracks):
    """Ring and rungs of ties around a group of rows of one well (or of none); returns its top."""
    net = group["well"] or "VSS"
    implant = group["well"] is None
    left, right = snap(group["left"] - 0.5), snap(group["right"] + 0.5)
    top_rail = snap(y + 0.6 + RAIL_HEIGHT / 2)
    half = RAIL_HEIGHT / 2
    for rail_y in group["rails"] + [top_rail]:
        tie_strip(left, rail_y - half, right, rail_y + half, net, implant, tracks, ends=RAIL_HEIGHT)
    bottom = group["rails"][0] - half
    tie_strip(left, bottom, left + RAIL_HEIGHT, top_rail + half, net, implant, tracks)
    tie_strip(right - RAIL_HEIGHT, bottom, right, top_rail + half, net, implant, tracks)
    top = top_rail + half
    if group["well"]:
        box("NWell", left - WELL_MARGIN, bottom - WELL_MARGIN, right + WELL_MARGIN, top + WELL_MARGIN)
        top += WELL_MARGIN
    return top


def build():
    shares = fingers_of_units()
    taken = {device: 0 for device in shares}
    tracks = []            # (y, net, right end)
    group = None
    y = 2.0

    for kind, well, units in ROWS:
        if group is None or group["well"] != well:
            if group is not None:
                y = guard(group, y, tracks) + ROW_GAP_OTHER
            group = {"well": well, "rails": [], "left": AXIS_X, "right": AXIS_X}
        else:
            y += ROW_GAP_SAME
        rail_y = snap(y + RAIL_HEIGHT / 2)
        body_y = snap(y + RAIL_HEIGHT + (1.6 if kind == "res" else 1.0))
        group["rails"].append(rail_y)

        if kind == "res":
            left, right, top, risers = resistor_row(units, rail_y, body_y)
        else:
            left, right, top, risers = transistor_row(units, well or "VSS", body_y, shares, taken)
        group["left"], group["right"] = min(group["left"], left), max(group["right"], right)
        y = channel(risers, top, tracks)

    guard(group, y, tracks)
    trunks(tracks)


# ============================================================================
# Trunks and ports
# ============================================================================

NET_ORDER = PORTS + ["TAIL", "BIASN", "BIASM", "CTAIL", "CMIN", "CMOUT", "CMIR", "ERR"]


def net_rank(net):
    return NET_ORDER.index(net)


def trunks(tracks):
    """One Metal4 trunk per net left of the rows, joined to every track of that net."""
    used = sorted(set(net for _, net, _ in tracks), key=net_rank)
    trunk_x = {net: snap(TRUNK_X0 + index * TRUNK_PITCH) for index, net in enumerate(used)}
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
