"""Two Metal1 lines 0.5 um wide, 0.20 um apart over 5 um: one gap, one violation (the kit's deck misses it)."""
from kitdraw import draw, wire

draw(wire("Metal1", 0, 0, 5, 0.5) + wire("Metal1", 0, 0.7, 5, 1.2))
