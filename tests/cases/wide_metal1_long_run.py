"""Metal1 line 0.31 um wide, 0.20 um from a 0.16 um line over a run of 1.1 um: one violation."""
from kitdraw import draw, wire

draw(wire("Metal1", 0, 0, 5, 0.31) + wire("Metal1", 3.9, 0.51, 10, 0.67))
