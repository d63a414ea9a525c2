"""Two Metal3 plates 10.5 um wide, 0.5 um apart over 12 um: one violation (0.6 um needed)."""
from kitdraw import draw, wire

draw(wire("Metal3", 0, 0, 12, 10.5) + wire("Metal3", 0, 11.0, 12, 21.5))
