"""N-well guard ring on VDD"""

from snalt.primitives import mos_array
from snalt.primitives.rings import NTAP as RING

around = RING.around
declare = RING.declare


def draw(kit, name, cell):
    """Draw the ring cell: a PMOS array with its sources on VDD, inside the ring."""
    return mos_array.build(kit, name, cell, RING, source=RING.net)
