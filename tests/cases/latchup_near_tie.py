"""N+ area whose farthest edge is 19 um from the substrate tie: LU.b met, worst 19 um."""
from kitdraw import draw, nplus, tie

draw(tie(0, 0, 1, 10) + nplus(19, 4, 20, 6))
