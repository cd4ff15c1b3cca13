"""P-tap guard ring on VSS"""

from snalt.primitives import mos_array
from snalt.primitives.rings import PTAP as RING

around = RING.around
declare = RING.declare


def draw(kit, name, cell):
    """Draw the ring cell: an NMOS array with its sources on VSS, inside the ring."""
    return mos_array.build(kit, name, cell, RING, source=RING.net)
