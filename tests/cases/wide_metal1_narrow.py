"""Metal1 lines 0.29 and 0.30 um wide (not wider than 0.3 um), each 0.20 um from a 0.16 um line: met."""
from kitdraw import draw, wire

draw(wire("Metal1", 0, 0, 5, 0.29) + wire("Metal1", 0, 0.49, 5, 0.65)
     + wire("Metal1", 20, 0, 25, 0.30) + wire("Metal1", 20, 0.50, 25, 0.66))
