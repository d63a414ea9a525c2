"""Two N+ areas 21 to 22 um beyond the only substrate tie and one at 5 um: two LU.b violations, worst 22 um."""
from kitdraw import draw, nplus, tie

draw(tie(0, 0, 1, 10) + nplus(6, 4, 7, 6) + nplus(22, 4, 23, 6) + nplus(-22, 4, -21, 6))
