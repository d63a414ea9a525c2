"""Metal2 plate 10.5 um wide with a 0.2 um line 0.22 um away over 12 um: both tiers break in one gap,
counted once, 0.6 um needed."""
from kitdraw import draw, wire

draw(wire("Metal2", 0, 0, 12, 10.5) + wire("Metal2", 0, 10.72, 12, 10.92))
