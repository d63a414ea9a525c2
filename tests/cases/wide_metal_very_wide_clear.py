"""Metal1 plates near the 10 um tier, all met: 10.5 um wide at 0.6 um over 12 um; exactly 10 um wide
at 0.5 um over 12 um; 10.5 um wide at 0.5 um over a run of 9.5 um."""
from kitdraw import draw, wire

draw(wire("Metal1", 0, 0, 12, 10.5) + wire("Metal1", 0, 11.1, 12, 11.3)
     + wire("Metal1", 30, 0, 42, 10.0) + wire("Metal1", 30, 10.5, 42, 10.7)
     + wire("Metal1", 60, 0, 72, 10.5) + wire("Metal1", 62.5, 11.0, 80, 11.2))
