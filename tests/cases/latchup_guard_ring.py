"""A 70 um square P+ guard ring, 2 um wide: N+ near its side is met, N+ at its centre lies
33 um from the ring, one LU.b violation (the ring's hole is not covered)."""
from kitdraw import draw, nplus, tie

ring = tie(0, 0, 70, 2) + tie(0, 68, 70, 70) + tie(0, 2, 2, 68) + tie(68, 2, 70, 68)
draw(ring + nplus(10, 10, 12, 12) + nplus(34, 34, 36, 36))
