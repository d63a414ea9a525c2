"""One Metal1 U of two 0.5 um arms 0.20 um apart over 5 um, joined at the bottom: the notch is one violation."""
from kitdraw import draw, wire

draw(wire("Metal1", 0, 0, 1.2, 0.5) + wire("Metal1", 0, 0.5, 0.5, 5.5) + wire("Metal1", 0.7, 0.5, 1.2, 5.5))
