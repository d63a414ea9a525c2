"""A small clean section: N+ 8 um from a substrate tie, a 0.5 um Metal1 line 0.22 um from a 0.16 um one."""
from kitdraw import draw, nplus, tie, wire

draw(tie(0, 0, 1, 10) + nplus(5, 2, 9, 8) + wire("Metal1", 0, 12, 9, 12.5) + wire("Metal1", 0, 12.72, 9, 12.88))
