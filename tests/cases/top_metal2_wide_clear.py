"""TopMetal2 near its thresholds, all met: 5.5 um wide at 5.0 um over 60 um; exactly 5 um wide at
4.5 um over 60 um; 5.5 um wide at 4.5 um over a run of exactly 50 um."""
from kitdraw import draw, wire

draw(wire("TopMetal2", 0, 0, 60, 5.5) + wire("TopMetal2", 0, 10.5, 60, 12.5)
     + wire("TopMetal2", 0, 30, 60, 35) + wire("TopMetal2", 0, 39.5, 60, 41.5)
     + wire("TopMetal2", 0, 60, 55, 65.5) + wire("TopMetal2", 5, 70, 70, 72))
