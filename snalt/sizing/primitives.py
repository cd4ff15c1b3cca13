"""Primitive sizes"""

import json
from pathlib import Path

from snalt import kits
from snalt.devices import for_kit

# Finger W and L in um of each size, and the unit count and ring contact rows where the primitive has them.
# The MOS arrays and ring cells have two fingers a unit, the diff pair and cross-coupled pair four fingers a device.
# The resistor string has eight segments of the given body W and L. The cross-coupled pair is a latch's, at the kit's minimum length. The cascode mirror has four fingers a device,
# as two units of two, a reference and the given outputs, and its own L for the cascodes; W, L and area are the mirror's.
# Sizes that both kits share
SHARED = {
    "diff_pair": {"s": {"w": 0.5, "l": 0.5}, "m": {"w": 1.0, "l": 0.5}, "l": {"w": 2.5, "l": 0.5}},
    "cascode_mirror": {
        "s": {"w": 0.5, "l": 1.0, "l_cascode": 0.5, "outputs": 1},
        "m": {"w": 1.0, "l": 1.0, "l_cascode": 0.5, "outputs": 1},
        "l": {"w": 1.0, "l": 1.0, "l_cascode": 0.5, "outputs": 8},
    },
    "mos_array": {
        "s": {"w": 0.5, "l": 0.5, "units": 4, "kind": "nfet"},
        "m": {"w": 1.0, "l": 0.5, "units": 4, "kind": "nfet"},
        "l": {"w": 2.0, "l": 0.5, "units": 4, "kind": "nfet"},
    },
    "ptap_ring": {
        "s": {"w": 0.5, "l": 0.5, "units": 4, "ring_rows": 1},
        "m": {"w": 1.0, "l": 0.5, "units": 4, "ring_rows": 2},
        "l": {"w": 2.0, "l": 0.5, "units": 4, "ring_rows": 3},
    },
    "nwell_ring": {
        "s": {"w": 0.5, "l": 0.5, "units": 4, "ring_rows": 1},
        "m": {"w": 1.0, "l": 0.5, "units": 4, "ring_rows": 2},
        "l": {"w": 2.0, "l": 0.5, "units": 4, "ring_rows": 3},
    },
}
SIZES = {
    "sky130": {
        "diff_pair": SHARED["diff_pair"],
        "cross_coupled_pair": {"s": {"w": 0.5, "l": 0.15}, "m": {"w": 1.0, "l": 0.15}, "l": {"w": 2.0, "l": 0.15}},
        "cascode_mirror": SHARED["cascode_mirror"],
        "mos_array": SHARED["mos_array"],
        "ptap_ring": SHARED["ptap_ring"],
        "resistor_string": {
            "s": {"w": 0.35, "l": 2.0},
            "m": {"w": 0.69, "l": 4.0},
            "l": {"w": 1.41, "l": 8.0},
        },
        "nwell_ring": SHARED["nwell_ring"],
    },
    "sg13g2": {
        "diff_pair": SHARED["diff_pair"],
        "cross_coupled_pair": {"s": {"w": 0.5, "l": 0.13}, "m": {"w": 1.0, "l": 0.13}, "l": {"w": 2.0, "l": 0.13}},
        "cascode_mirror": SHARED["cascode_mirror"],
        "mos_array": SHARED["mos_array"],
        "ptap_ring": SHARED["ptap_ring"],
        "resistor_string": {
            "s": {"w": 0.5, "l": 4.0},
            "m": {"w": 1.0, "l": 8.0},
            "l": {"w": 2.0, "l": 16.0},
        },
        "nwell_ring": SHARED["nwell_ring"],
    },
}
FINGERS = {"diff_pair": 4, "cross_coupled_pair": 4, "cascode_mirror": 4, "mos_array": 2, "ptap_ring": 2, "nwell_ring": 2,
           "resistor_string": 8}

# Primitives of resistors, whose fingers are segments and whose area is the body's
RESISTORS = ("resistor_string",)


def table(kit_name):
    kit = kits.load(kit_name)
    if kit_name not in SIZES:
        raise kits.KitError(f"no primitive sizes for kit '{kit_name}'")
    cells = {}
    for primitive, sizes in SIZES[kit_name].items():
        for size, value in sizes.items():
            fingers = FINGERS[primitive]
            # gate area of one device or unit, or body area and the kit's model of one segment
            if primitive in RESISTORS:
                width, _ = for_kit(kit).res_size(kit, value["w"], value["l"])
                area = {"body_area_um2": round(value["w"] * value["l"], 6),
                        "model": for_kit(kit).res_model(kit, width).removeprefix("sky130_fd_pr__")}
            else:
                area = {"gate_area_um2": round(value["w"] * value["l"] * fingers, 6)}
            cells[f"{primitive}_{size}"] = {"primitive": primitive, "size": size, **value, "fingers": fingers, **area}
    return {"kit": kit_name, "block": "primitives", "cells": cells}


def write(kit_name, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(table(kit_name), indent=2) + "\n")
    return path
