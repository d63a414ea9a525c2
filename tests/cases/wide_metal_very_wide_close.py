"""On Metal1 and on Metal4 a plate 10.5 um wide, 0.5 um from a line over a 12 um run: two violations
(0.6 um needed when width and run both pass 10 um)."""
from kitdraw import draw, wire

draw(wire("Metal1", 0, 0, 12, 10.5) + wire("Metal1", 0, 11.0, 12, 11.2)
     + wire("Metal4", 0, 0, 12, 10.5) + wire("Metal4", 0, 11.0, 12, 11.3))
