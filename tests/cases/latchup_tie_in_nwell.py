"""P+ Activ inside an NWell 3 um from the N+ is a PMOS diffusion, not a substrate tie;
the real tie is 26 um away: one LU.b violation, worst 26 um."""
from kitdraw import draw, nplus, nwell, tie

draw(nplus(0, 4, 1, 6) + nwell(2, 0, 8, 10) + tie(3, 4, 4, 6) + tie(26, 0, 27, 10))
