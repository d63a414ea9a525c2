"""The 0.16 um end of a Metal1 line 0.20 um from the side of a 0.5 um line: no parallel run, met."""
from kitdraw import draw, wire

draw(wire("Metal1", 0, 0, 5, 0.5) + wire("Metal1", 2, 0.7, 2.16, 5))
