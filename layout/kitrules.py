# ============================================================================
# kitrules.py - LU.b and wide-line spacing measured on a cell
# ============================================================================

# The derived layers follow the kit's KLayout deck: N+ area is Activ not pSD or
# nSD.block, and a substrate tie is Activ and pSD, both outside NWell and
# PWell.block. Two points differ from the deck on purpose. LU.b is measured
# point by point against a true 20 um circle, where the deck flags a whole N+
# shape only when none of it reaches ties grown in octagon steps. The gap
# between two wide lines is checked too, which the deck's two-layer check
# misses.

import math
import sys

import klayout.db as db

ACTIV, PSD, NSD_BLOCK = (1, 0), (14, 0), (7, 21)
NWELL, PWELL_BLOCK, IND = (31, 0), (46, 21), (27, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B_UM = 20.0

# layers, wider than (um), parallel run above (um), space (um)
WIDE_RULES = [
    (("Metal1",), 0.30, 1.0, 0.22),                                  # M1.e
    (("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),     # Mn.e
    (("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.60),  # M1.f, Mn.f
    (("TopMetal2",), 5.0, 50.0, 5.0),                                # TM2.bR
]

DISK_SIDES = 256   # the circle as an inscribed polygon, a vertex on each axis: 1.5 nm short at 20 um


class NotMeasured(Exception):
    """A rule that cannot be measured on this cell."""


def load(path, cell_name):
    """Flat regions of the cell, keyed by (layer, datatype), and the database unit."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise NotMeasured(f"cannot read {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise NotMeasured(f"no cell {cell_name} in {path}")
    layers = {}
    for info in layout.layer_infos():
        layers[(info.layer, info.datatype)] = flat = db.Region()
        flat.insert(cell.begin_shapes_rec(layout.layer(info)))   # a copy, flat
    return layers, layout.dbu


def disk(radius):
    """Polygon of the circle of this radius (dbu), inscribed, a vertex on each axis."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                                round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
                       for k in range(DISK_SIDES)])


def beyond(area, ties, radius):
    """Parts of area farther than radius (dbu) from every tie."""
    near = ties.interacting(db.Region(area.bbox().enlarged(radius, radius)))   # others cannot matter
    circle, reach = db.Region(disk(radius)), near.dup()
    for edge in near.edges().each():        # the ties' Minkowski sum with the circle, edge by edge
        reach.insert(circle.minkowski_sum(edge))
    return area - reach


def farthest(area, ties, near, far):
    """Largest distance (dbu) from a point of area to its nearest tie, to 1 dbu;
    some of area lies beyond near (or near is 0)."""
    while not beyond(area, ties, far).is_empty():
        near, far = far, 2 * far
    while far - near > 1:
        middle = (near + far) // 2
        near, far = (middle, far) if not beyond(area, ties, middle).is_empty() else (near, middle)
    return far


def lu_b(layers, dbu):
    """LU.b: violations as (box, distance um), and the worst distance in um."""
    empty = db.Region()
    activ = layers.get(ACTIV, empty)
    wells = layers.get(NWELL, empty) + layers.get(PWELL_BLOCK, empty)
    nplus = activ - layers.get(PSD, empty) - layers.get(NSD_BLOCK, empty) - wells
    ties = (activ & layers.get(PSD, empty)) - wells
    if activ.is_empty():
        raise NotMeasured("LU.b: no Activ (1/0) in the cell")
    if nplus.is_empty():
        raise NotMeasured("LU.b: no N+ Activ outside NWell in the cell, nothing to measure")
    if ties.is_empty():
        return [(piece.bbox(), math.inf) for piece in nplus.each_merged()], math.inf
    limit = round(LU_B_UM / dbu)
    violations = [(piece.bbox(), farthest(db.Region(piece), ties, limit, 2 * limit) * dbu)
                  for piece in beyond(nplus, ties, limit).each_merged()]
    worst = max(d for _, d in violations) if violations else farthest(nplus, ties, 0, limit) * dbu
    return violations, worst


def wide_space(layers, dbu):
    """Wide-line spacing: violations as (layer, box, space um, needed um), and the layers measured."""
    measured = [name for name, layer in METALS.items() if not layers.get(layer, db.Region()).is_empty()]
    if not measured:
        raise NotMeasured("wide_space: none of " + ", ".join(METALS) + " is drawn in the cell")
    violations = []
    for name in measured:
        metal = layers[METALS[name]]
        line = metal - layers.get(IND, db.Region()) if name == "TopMetal2" else metal
        pairs = []
        for names, wider, run, space in WIDE_RULES:
            if name in names:
                half = round(wider / 2 / dbu)
                wide = line.sized(-half).sized(half)
                limit, projection = round(space / dbu), round(run / dbu) + 1
                # lines beside a wide line, as in the deck, and the gaps between two wide lines,
                # which the deck's check misses (the wide line's own edge shields them)
                found = metal.separation_check(wide, limit, min_projection=projection)
                found += wide.space_check(limit, min_projection=projection)
                pairs += [(pair, space) for pair in found.each()]
        gaps = db.Region([pair.polygon(0) for pair, _ in pairs]).merged()
        for gap in gaps.each():
            mine = [(pair.distance() * dbu, space) for pair, space in pairs if gap.touches(pair.polygon(0))]
            violations.append((name, gap.bbox(), min(d for d, _ in mine), max(s for _, s in mine)))
    return violations, measured


def where(box, dbu):
    b = box.to_dtype(dbu)
    return f"({b.left:.3f}, {b.bottom:.3f}) to ({b.right:.3f}, {b.top:.3f}) um"


def main(argv):
    if len(argv) < 3 or any(rule not in ("lu_b", "wide_space") for rule in argv[3:]):
        print("usage: kitrules.py GDS CELL [lu_b] [wide_space]", file=sys.stderr)
        return 2
    rules = argv[3:] or ["lu_b", "wide_space"]
    try:
        layers, dbu = load(argv[1], argv[2])
    except NotMeasured as error:
        print(f"kitrules: {error}", file=sys.stderr)
        return 2
    status = 0
    if "lu_b" in rules:
        try:
            violations, worst = lu_b(layers, dbu)
            print(f"lu_b_violations = {len(violations)}")
            print(f"lu_b_worst_um = {worst:.3f}")
            for box, distance in violations:
                reach = "with no substrate tie in the cell" if math.isinf(distance) else \
                    f"lies {distance:.3f} um from the nearest substrate tie"
                print(f"  LU.b N+ at {where(box, dbu)} {reach}, limit {LU_B_UM:g} um")
            status = max(status, 1 if violations else 0)
        except NotMeasured as error:
            print(f"kitrules: {error}", file=sys.stderr)
            status = 2
    if "wide_space" in rules:
        try:
            violations, measured = wide_space(layers, dbu)
            print(f"# wide_space measured on {' '.join(measured)}")
            print(f"wide_space_violations = {len(violations)}")
            for name, box, space, needed in violations:
                print(f"  {name} space {space:.3f} um at {where(box, dbu)}, needs {needed:g} um")
            status = max(status, 1 if violations else 0)
        except NotMeasured as error:
            print(f"kitrules: {error}", file=sys.stderr)
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
