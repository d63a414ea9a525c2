"""TopMetal2 line 5.5 um wide 4.5 um from a 2 um line over 60 um, both under the inductor layer IND:
not a wide line in the kit's deck, met."""
from kitdraw import draw, wire

draw(wire("TopMetal2", 0, 0, 60, 5.5) + wire("TopMetal2", 0, 10, 60, 12) + [("IND", -5, -5, 65, 17)])
