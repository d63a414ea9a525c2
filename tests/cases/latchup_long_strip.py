"""One N+ strip from 5 to 30 um of the tie: the part beyond 20 um is one LU.b violation, worst 30 um."""
from kitdraw import draw, nplus, tie

draw(tie(0, 0, 1, 10) + nplus(6, 4, 31, 6))
