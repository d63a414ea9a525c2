"""N+ at 5 um from the tie, and N+ 50 um away under PWell.block (no substrate well there, as in the
kit's deck, so not counted): LU.b met."""
from kitdraw import draw, nplus, tie

draw(tie(0, 0, 1, 10) + nplus(5, 4, 6, 6) + [("PWell.block", 40, -5, 60, 15)] + nplus(45, 4, 50, 6))
