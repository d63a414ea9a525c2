"""N+ at 5 um from the tie, and N+ Activ inside an NWell 50 um away (an N-well tap, not counted): LU.b met."""
from kitdraw import draw, nplus, nwell, tie

draw(tie(0, 0, 1, 10) + nplus(5, 4, 6, 6) + nwell(40, -5, 60, 15) + nplus(45, 4, 50, 6))
