"""Activ only inside an NWell (an N-well tap and a PMOS diffusion): no N+ area outside a well,
so LU.b has nothing to measure and must not report zero."""
from kitdraw import draw, nplus, nwell, tie

draw(nwell(0, 0, 20, 10) + nplus(2, 4, 3, 6) + tie(6, 4, 10, 6))
