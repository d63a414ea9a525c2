"""Metal2 line 0.40 um wide 0.22 um from a 0.2 um line over 1.1 um (a violation), and over 0.9 um
elsewhere (met): one violation."""
from kitdraw import draw, wire

draw(wire("Metal2", 0, 0, 5, 0.40) + wire("Metal2", 3.9, 0.62, 10, 0.82)
     + wire("Metal2", 0, 20, 5, 20.40) + wire("Metal2", 4.1, 20.62, 10, 20.82))
