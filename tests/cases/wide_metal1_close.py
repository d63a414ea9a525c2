"""Metal1 line 0.31 um wide with a 0.16 um line 0.20 um away on each side, 5 um run: two violations (0.22 um needed)."""
from kitdraw import draw, wire

draw(wire("Metal1", 0, 0, 5, 0.31) + wire("Metal1", 0, 0.51, 5, 0.67) + wire("Metal1", 0, -0.36, 5, -0.2))
