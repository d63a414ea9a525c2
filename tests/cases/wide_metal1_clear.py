"""Metal1 line 0.31 um wide with a 0.16 um line 0.22 um away, 5 um run: just met."""
from kitdraw import draw, wire

draw(wire("Metal1", 0, 0, 5, 0.31) + wire("Metal1", 0, 0.53, 5, 0.69))
