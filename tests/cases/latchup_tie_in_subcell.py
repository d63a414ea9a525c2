"""Two substrate ties placed from a subcell at x = 0 and 39 um, N+ between them from 15 to 25 um:
19 um from the nearer tie at worst, LU.b met only when both placed ties count."""
from kitdraw import draw, nplus, tie

draw(nplus(15, 4, 25, 6), child=tie(0, 0, 1, 10), places=[(0, 0), (39, 0)])
