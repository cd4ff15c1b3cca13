"""Primitive sizes"""

import json
from pathlib import Path

from snalt import kits

# Finger W and L in um of each size; each device has four fingers
SIZES = {
    "sky130": {
        "diff_pair": {"s": {"w": 0.5, "l": 0.5}, "m": {"w": 1.0, "l": 0.5}, "l": {"w": 2.5, "l": 0.5}},
    },
}
FINGERS = {"diff_pair": 4}


def table(kit_name):
    kits.load(kit_name)
    if kit_name not in SIZES:
        raise kits.KitError(f"no primitive sizes for kit '{kit_name}'")
    cells = {}
    for primitive, sizes in SIZES[kit_name].items():
        for size, value in sizes.items():
            fingers = FINGERS[primitive]
            cells[f"{primitive}_{size}"] = {
                "primitive": primitive,
                "size": size,
                "w": value["w"],
                "l": value["l"],
                "fingers": fingers,
                "gate_area_um2": round(value["w"] * value["l"] * fingers, 6),
            }
    return {"kit": kit_name, "block": "primitives", "cells": cells}


def write(kit_name, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(table(kit_name), indent=2) + "\n")
    return path
