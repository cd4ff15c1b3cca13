"""Guard ring kinds"""

import dataclasses

from snalt.devices import common, for_kit
from snalt.route import box_um


@dataclasses.dataclass(frozen=True)
class GuardRing:
    """One kind of tap ring, the rail it ties to, and the MOS kind it guards."""

    kind: str
    net: str
    mos: str

    def around(self, canvas, rows, clearance=common.RING_CLEARANCE):
        """Close the ring with the given contact rows around everything drawn; returns the ring and its hole."""
        return for_kit(canvas.kit).guard_ring(canvas, self.kind, rows, clearance)

    def declare(self, ring, inner, rows):
        """The ring's entry in a cell's structure, for the layout check."""
        return {"kind": self.kind, "net": self.net, "contact_rows": rows, "hole": box_um(inner), "outer": box_um(ring.box)}


PTAP = GuardRing("ptap", "VSS", "nfet")
NTAP = GuardRing("ntap", "VDD", "pfet")
