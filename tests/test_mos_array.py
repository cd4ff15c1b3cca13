"""MOS array and guard ring layout tests"""

import json

import klayout.db as db
import pytest

from snalt import params, schematics
from snalt.devices import SizeError
from snalt.devices import sky130 as devices
from snalt.kits import sky130 as kit
from snalt.primitives import mos_array, nwell_ring, ptap_ring
from snalt.route import Canvas
from snalt.sizing import primitives as sizing

RULES = kit.RULES
TABLE = sizing.table("sky130")["cells"]
ARRAYS = [name for name, cell in TABLE.items() if cell["primitive"] == "mos_array"]
RINGS = [name for name, cell in TABLE.items() if cell["primitive"] in ("ptap_ring", "nwell_ring")]


def draw(name, cell=None):
    cell = TABLE[name] if cell is None else cell
    generator = {"mos_array": mos_array, "ptap_ring": ptap_ring, "nwell_ring": nwell_ring}[cell["primitive"]]
    return generator.draw(kit, name, cell)


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))).merged()


def gate_area_um2(layout, top):
    """Gate area of the units, the end dummies left out, in um2."""
    gates = (region(layout, top, "poly") & region(layout, top, "diff")).merged()
    boxes = sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: box.left)
    return sum(box.area() for box in boxes[1:-1]) / 1e6


@pytest.mark.parametrize("name", ARRAYS)
def test_signed_off_array_sizes(name):
    cell = TABLE[name]
    print(f"{name}: {cell['units']} units of {cell['fingers']} x {cell['w']} / {cell['l']} um, {cell.get('kind')}")
    assert cell["kind"] == "nfet"
    assert cell["units"] >= 4
    assert cell["l"] >= 0.5


def test_array_area_span():
    areas = {}
    for name in ARRAYS:
        layout, top, _ = draw(name)
        areas[name] = gate_area_um2(layout, top) / TABLE[name]["units"]
    print("gate area a unit: " + ", ".join(f"{name} {area:g} um2" for name, area in areas.items()))
    assert areas["mos_array_l"] >= 4 * areas["mos_array_s"]
    for name, area in areas.items():
        assert area == pytest.approx(TABLE[name]["gate_area_um2"])


@pytest.mark.parametrize("name", ARRAYS + RINGS)
def test_ports_and_structure(name):
    layout, top, structure = draw(name)
    labels = set()
    for label in ("met1_label", "met2_label"):
        texts = db.Texts(top.begin_shapes_rec(layout.layer(*kit.LAYERS[label])))
        labels |= {text.string for text in texts.each()}
    print(f"{name}: labels {sorted(labels)}, declared ports {structure['ports']}")
    assert labels == set(structure["ports"])
    assert len(structure["rows"]) == 1
    order = structure["rows"][0]["order"]
    assert order[0] == order[-1] == "D"
    assert len(order) == TABLE[name]["units"] * TABLE[name]["fingers"] + 2


def test_ring_sizes_differ():
    contacts = {}
    for name in RINGS:
        layout, top, structure = draw(name)
        ring = structure["rings"][0]
        width = round((ring["hole"][0] - ring["outer"][0]) * 1000)
        contacts[name] = (ring["contact_rows"], width)
        assert width == devices.ring_width(kit, TABLE[name]["ring_rows"])

        # count the licon rows across the bottom side
        hole_bottom = round(ring["hole"][1] * 1000)
        outer_bottom = round(ring["outer"][1] * 1000)
        middle = round((ring["hole"][0] + ring["hole"][2]) * 500)
        probe = db.Region(db.Box(middle - 400, outer_bottom, middle + 400, hole_bottom))
        cuts = region(layout, top, "licon") & probe
        rows = len({polygon.bbox().center().y for polygon in cuts.each()})
        assert rows == TABLE[name]["ring_rows"]
    print(f"contact rows and ring widths: {contacts}")
    assert sorted(rows for rows, _ in contacts.values()) == [1, 1, 2, 2, 3, 3]


@pytest.mark.parametrize("rows, width", [(1, 290), (2, 630), (3, 970)])
def test_ring_width(rows, width):
    assert devices.ring_width(kit, rows) == width


@pytest.mark.parametrize("rows", [0, -1, True, 1.5, "2"])
def test_ring_width_refuses(rows):
    with pytest.raises(SizeError) as caught:
        devices.ring_width(kit, rows)
    assert "contact rows" in str(caught.value)


def test_guard_ring_needs_contents():
    layout = db.Layout()
    layout.dbu = kit.DBU
    canvas = Canvas(layout, layout.create_cell("empty"), kit)
    with pytest.raises(SizeError) as caught:
        devices.guard_ring(canvas, "ptap", 1)
    assert "inside" in str(caught.value)


@pytest.mark.parametrize("change, words", [
    ({"units": 1}, ["units", "at least 2"]),
    ({"units": 4.0}, ["units"]),
    ({"fingers": 3}, ["even number of fingers"]),
    ({"kind": "pfet"}, ["ptap", "nfet", "pfet"]),
], ids=["one-unit", "float-units", "odd-fingers", "wrong-kind"])
def test_array_refuses(change, words):
    cell = {**TABLE["ptap_ring_s"], **change}
    with pytest.raises(SizeError) as caught:
        draw("ptap_ring_s", cell)
    print(f"{change}: {caught.value}")
    for word in words:
        assert word in str(caught.value)


def test_params_refuse_bad_units(tmp_path):
    data = {"kit": "sky130", "cells": {"mos_array_s": {**TABLE["mos_array_s"], "units": "four"}}}
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(params.ParamError) as caught:
        params.load(path)
    assert "'units'" in str(caught.value)


def test_schematic_unit_count_must_match(tmp_path):
    template = schematics.SOURCE / "sky130" / "mos_array.sch"
    cell = {**TABLE["mos_array_s"], "units": 5}
    with pytest.raises(schematics.SchematicError) as caught:
        schematics.fill(template, "mos_array_s", cell, tmp_path / "mos_array_s.sch")
    print(caught.value)
    assert "draws 4 units" in str(caught.value)
    assert not (tmp_path / "mos_array_s.sch").exists()


def test_bench_placeholder_must_have_a_value(tmp_path):
    template = tmp_path / "tb.sch"
    template.write_text("C {devices/isource.sym} 0 0 0 0 {name=I1 value=${mos_array_x_w}}\nforeach size s\n  echo $size\n")
    with pytest.raises(schematics.SchematicError) as caught:
        schematics.substitute(template, schematics.bench_values({"mos_array_s": TABLE["mos_array_s"]}))
    assert "mos_array_x_w" in str(caught.value)

    # ngspice variables pass through untouched
    template.write_text("value=${mos_array_s_w}\nforeach size s\n  echo $size $&low\n")
    text = schematics.substitute(template, schematics.bench_values({"mos_array_s": TABLE["mos_array_s"]}))
    assert text == "value=0.5\nforeach size s\n  echo $size $&low\n"
