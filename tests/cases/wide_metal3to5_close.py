"""On each of Metal3, Metal4 and Metal5 a line 0.40 um wide 0.23 um from a 0.2 um line over 5 um:
three violations, one a layer."""
from kitdraw import draw, wire

boxes = []
for layer in ("Metal3", "Metal4", "Metal5"):
    boxes += wire(layer, 0, 0, 5, 0.40) + wire(layer, 0, 0.63, 5, 0.83)
draw(boxes)
