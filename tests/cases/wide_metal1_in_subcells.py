"""Metal1 line 0.31 um wide in the top cell; a 0.16 um line from a subcell placed 0.20 um above
and 0.20 um below it: two violations once the cell is flattened."""
from kitdraw import draw, wire

draw(wire("Metal1", 0, 0, 5, 0.31), child=wire("Metal1", 0, 0, 5, 0.16), places=[(0, 0.51), (0, -0.36)])
