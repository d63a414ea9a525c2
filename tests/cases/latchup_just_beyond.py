"""N+ area from 19.1 to 20.1 um of the tie: its far part breaks LU.b (the kit's deck, which
looks for any part within reach, lets it pass)."""
from kitdraw import draw, nplus, tie

draw(tie(0, 0, 1, 10) + nplus(20.1, 4, 21.1, 6))
