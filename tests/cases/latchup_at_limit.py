"""N+ area whose farthest edge is exactly 20 um from the substrate tie: LU.b just met."""
from kitdraw import draw, nplus, tie

draw(tie(0, 0, 1, 10) + nplus(20, 4, 21, 6))
