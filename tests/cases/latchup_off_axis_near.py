"""N+ area whose far corner is 18 um right and 7.5 um above the tie's corner: 19.5 um away, off the
axes and diagonals (where a coarse circle falls short), LU.b met."""
from kitdraw import draw, nplus, tie

draw(tie(0, 0, 1, 1) + nplus(18.5, 8, 19, 8.5))
