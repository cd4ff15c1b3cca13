"""Kit lookup"""

import importlib

KITS = {"sky130": "sky130", "sg13g2": "sg13g2"}


class KitError(ValueError):
    pass


def load(name):
    """Return the kit module for a short kit name."""
    if name not in KITS:
        raise KitError(f"unknown kit '{name}', expected one of {', '.join(sorted(KITS))}")
    return importlib.import_module(f"snalt.kits.{KITS[name]}")
