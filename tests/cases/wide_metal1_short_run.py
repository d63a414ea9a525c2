"""Metal1 line 0.31 um wide, 0.20 um from a 0.16 um line over a run of 0.9 um, and of exactly 1.0 um: met."""
from kitdraw import draw, wire

draw(wire("Metal1", 0, 0, 5, 0.31) + wire("Metal1", 4.1, 0.51, 10, 0.67)
     + wire("Metal1", 0, 20, 5, 20.31) + wire("Metal1", 4.0, 20.51, 10, 20.67))
