"""Device drawing shared by both kits"""

import dataclasses
import importlib
import math

import klayout.db as db


class SizeError(ValueError):
    pass


@dataclasses.dataclass
class Device:
    """A drawn device or tap: terminals are named (layer, box) pairs in nm."""

    kind: str
    model: str
    w: int
    l: int
    fingers: int
    terminals: dict = dataclasses.field(default_factory=dict)
    box: db.Box = dataclasses.field(default_factory=db.Box)

    def terminal(self, name):
        return self.terminals[name][1]


def to_nm(value_um, what, grid, minimum=None):
    """Convert a size in um to nm, refusing values off the grid or below the minimum."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)) or not math.isfinite(value_um):
        raise SizeError(f"{what} must be a finite number in um, got {value_um!r}")
    scaled = float(value_um) * 1000.0
    nm = round(scaled)
    if abs(scaled - nm) > 1e-6 or nm % grid:
        raise SizeError(f"{what} = {value_um} um is off the {grid} nm grid")
    if minimum is not None and nm < minimum:
        raise SizeError(f"{what} = {value_um} um is below the minimum of {minimum / 1000:g} um")
    return nm


def for_kit(kit):
    """The device module of a kit, which draws its devices, taps and rings."""
    return importlib.import_module(f"snalt.devices.{kit.NAME}")
