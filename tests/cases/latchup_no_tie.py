"""N+ area and no substrate tie at all: one LU.b violation, no finite distance."""
from kitdraw import draw, nplus

draw(nplus(0, 0, 1, 1))
