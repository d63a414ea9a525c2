"""Metal2 line 0.40 um wide, 0.23 um from a 0.2 um line over 5 um: one violation (0.24 um needed on Metal2,
0.23 um would do on Metal1)."""
from kitdraw import draw, wire

draw(wire("Metal2", 0, 0, 5, 0.40) + wire("Metal2", 0, 0.63, 5, 0.83))
