# ============================================================================
# kitdraw.py - drawing of the kitrules cases: boxes in um on the kit's layers
# ============================================================================
"""Each case script calls draw() with its boxes; the GDS goes to the path given
as the script's argument and the top cell is named after the script.

The layer numbers are the kit's drawing layers from its layer map
($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp), written here apart
from layout/kitrules.py so that a wrong number there shows in the tests.
"""

import os
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "PWell.block": (46, 21), "IND": (27, 0),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


def nplus(x1, y1, x2, y2):
    """N+ diffusion (NMOS source and drain): Activ without pSD."""
    return [("Activ", x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    """P+ diffusion: Activ under pSD (a substrate tie outside NWell)."""
    return [("Activ", x1, y1, x2, y2), ("pSD", x1, y1, x2, y2)]


def nwell(x1, y1, x2, y2):
    return [("NWell", x1, y1, x2, y2)]


def wire(layer, x1, y1, x2, y2):
    return [(layer, x1, y1, x2, y2)]


def draw(boxes, child=(), places=()):
    """Boxes in the top cell; the child's boxes in a cell placed at each (x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    name = os.path.splitext(os.path.basename(sys.argv[0]))[0]
    top = layout.create_cell(name)
    sub = layout.create_cell(name + "_child")
    for cell, shapes in ((top, boxes), (sub, child)):
        for layer, x1, y1, x2, y2 in shapes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    for x, y in places:
        top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(sys.argv[1])
