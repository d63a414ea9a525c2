"""A small section with one of each: N+ running to 25 um from the tie, a 0.5 um Metal1 line 0.2 um from a 0.16 um one."""
from kitdraw import draw, nplus, tie, wire

draw(tie(0, 0, 1, 10) + nplus(5, 2, 26, 8) + wire("Metal1", 0, 12, 9, 12.5) + wire("Metal1", 0, 12.7, 9, 12.86))
