"""N-well guard ring on VDD"""

from snalt.primitives.rings import NTAP as RING

around = RING.around
declare = RING.declare
draw = RING.draw
