"""Metal2 line 0.40 um wide 0.24 um from a 0.2 um line, and a line 0.39 um wide (not wider than 0.39 um)
0.23 um from one: both met."""
from kitdraw import draw, wire

draw(wire("Metal2", 0, 0, 5, 0.40) + wire("Metal2", 0, 0.64, 5, 0.84)
     + wire("Metal2", 20, 0, 25, 0.39) + wire("Metal2", 20, 0.62, 25, 0.82))
