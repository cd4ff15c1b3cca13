"""P-tap guard ring on VSS"""

from snalt.primitives.rings import PTAP as RING

around = RING.around
declare = RING.declare
draw = RING.draw
