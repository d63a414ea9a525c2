"""N+ area 13 um right and 13 um above the tie's corner: 18.38 um away, LU.b met."""
from kitdraw import draw, nplus, tie

draw(tie(0, 0, 1, 1) + nplus(13, 13, 14, 14))
