"""N+ area 15 um right and 15 um above the tie's corner: 21.21 um away (Euclidean), one LU.b violation."""
from kitdraw import draw, nplus, tie

draw(tie(0, 0, 1, 1) + nplus(15, 15, 16, 16))
