"""Tests of the generator options that the comparator block uses"""

import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from snalt import layout_check
from snalt.devices import SizeError
from snalt.devices import sky130 as devices
from snalt.kits import sky130 as kit
from snalt.primitives import mos_array
from snalt.primitives.mos_array import Unit
from snalt.route import box_um, new_cell, snap, snap_up

ROOT = Path(__file__).resolve().parents[1]
RULES = kit.RULES
SPACE = RULES["diff_space"]
WIDTH = devices.ring_width(kit, 1)

# Finger width and lengths in um: a long gate, and the kit's shortest, whose heads must be joined
W_UM = 1.0
LONG = 0.5
SHORT = 0.15

# Contact cuts of each kind: size and least spacing in nm
CUTS = {"licon": (RULES["licon"], RULES["licon_space"]), "mcon": (RULES["mcon"], RULES["mcon_space"])}

# Contact rows of a tap ring stop this far short of each hole's corners
CORNER = max(RULES["licon_space"], RULES["mcon_space"])


def new_canvas(name="probe"):
    return new_cell(kit, name)


def island(fingers, l_um=LONG):
    """Diffusion length of a unit in nm."""
    _, length = devices.mos_size(kit, W_UM, l_um)
    return devices.row_geometry(kit, length, fingers)[2]


def side_by_side(sources, fingers=2, l_um=LONG, gap=SPACE):
    """Units placed left to right one gap apart, with the given source nets."""
    units, x0 = [], 0
    for index, source in enumerate(sources):
        units.append(Unit(x0, fingers, f"G{index}", source, f"D{index}"))
        x0 += island(fingers, l_um) + gap
    return units


def merged(canvas, name):
    return canvas.region(name).merged()


def boxes(region):
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def cuts_in(canvas, name, box):
    return (canvas.region(name) & db.Region(box)).merged()


def nets(layout, cell):
    """The layout check's own extraction of a drawn cell."""
    extraction = layout_check.Cell(layout, cell, kit, {}, Path("probe.gds"))
    extraction.connect()
    return extraction


# unit rows

@pytest.mark.parametrize("sources, buses", [
    (("SA", "SB"), 2),
    (("S", "S"), 1),
    (("S", "S", "T"), 2),
    (("S", "T", "S"), 3),
], ids=["two-nets", "one-net", "shared-then-own", "split-by-other-net"])
def test_source_buses(sources, buses):
    layout, top, canvas = new_canvas()
    row = mos_array.unit_row(canvas, "nfet", W_UM, LONG, side_by_side(sources), 0)
    drawn = boxes(merged(canvas, "met2"))
    print(f"sources {sources}: {len(drawn)} met2 bus(es) at {drawn}")
    assert len(drawn) == buses
    assert sorted({(box.left, box.bottom, box.right, box.top) for box in row.sources}) == \
        [(box.left, box.bottom, box.right, box.top) for box in drawn]

    # check each bus reaches the source columns of its own units and no further
    for unit, device, bus in zip(row.units, row.devices, row.sources):
        first, last = device.terminal("sd0").center().x, device.terminal(f"sd{unit.fingers}").center().x
        assert bus.left < first and bus.right > last
        for other, other_device in zip(row.units, row.devices):
            if other.source != unit.source:
                assert not bus.overlaps(other_device.box), f"the {unit.source} bus runs over the {other.source} unit"


def test_shared_bus_spans_both_units():
    layout, top, canvas = new_canvas()
    row = mos_array.unit_row(canvas, "nfet", W_UM, LONG, side_by_side(("S", "S")), 0)
    bus = boxes(merged(canvas, "met2"))[0]
    first, last = row.devices[0].terminal("sd0"), row.devices[1].terminal("sd2")
    print(f"one bus {bus} from column x {first.center().x} to {last.center().x} nm")
    assert row.sources[0] == row.sources[1] == bus
    assert bus.left == first.center().x - mos_array.SOURCE_BUS // 2
    assert bus.right == last.center().x + mos_array.SOURCE_BUS // 2

    # check the bus meets every source column of both units through a via1
    vias = merged(canvas, "via1")
    for unit, device in zip(row.units, row.devices):
        for column in range(0, unit.fingers + 1, 2):
            x = device.terminal(f"sd{column}").center().x
            assert not vias.interacting(db.Region(db.Box(x - 1, bus.bottom, x + 1, bus.top))).is_empty()


@pytest.mark.parametrize("fingers", [(2, 2), (1, 4), (3, 2)], ids=["2-2", "1-4", "3-2"])
def test_drain_bar_spans_diffusion(fingers):
    layout, top, canvas = new_canvas()
    units = [Unit(0, fingers[0], "GA", "S", "DA"), Unit(island(fingers[0]) + SPACE, fingers[1], "GB", "S", "DB")]
    row = mos_array.unit_row(canvas, "nfet", W_UM, LONG, units, 0)
    met1 = merged(canvas, "met1")
    for unit, device, bar in zip(row.units, row.devices, row.drains):
        print(f"unit of {unit.fingers} finger(s): diffusion x {device.box.left}..{device.box.right}, "
              f"drain bar x {bar.left}..{bar.right} below y {bar.top} nm")
        assert (bar.left, bar.right) == (device.box.left, device.box.right)
        assert bar.top < device.box.bottom

        # check the bar is one met1 shape with the unit's drain columns and none of its source columns
        joined = met1.interacting(db.Region(bar))
        assert joined.count() == 1
        for column in range(unit.fingers + 1):
            li = device.terminal(f"sd{column}")
            probe = db.Region(db.Box(li.center().x - 1, li.center().y - 1, li.center().x + 1, li.center().y + 1))
            assert (not (joined & probe).is_empty()) == bool(column % 2), f"column {column}"

    # check the two units' drains stay apart
    assert met1.interacting(db.Region(row.drains[0])) != met1.interacting(db.Region(row.drains[1]))


@pytest.mark.parametrize("l_um", [LONG, SHORT], ids=["long", "short"])
def test_dummy_ends_both_sides(l_um):
    layout, top, canvas = new_canvas()
    row = mos_array.unit_row(canvas, "nfet", W_UM, l_um, side_by_side(("SA", "SB"), l_um=l_um), 0)
    extraction = nets(layout, top)
    gates = boxes(extraction.gates())
    print(f"L = {l_um} um: {len(gates)} gates, dummies at {[device.box for device in row.dummies]}")
    assert len(gates) == 2 * 2 + 2

    # check the outermost gates are the dummies, one diffusion spacing beyond the units
    left, right = row.dummies
    assert left.box.contains(gates[0].center()) and right.box.contains(gates[-1].center())
    assert left.box.right + SPACE == row.devices[0].box.left
    assert row.devices[-1].box.right + SPACE == right.box.left
    assert row.box == left.box + right.box

    # check each dummy's gate, source and drain are on one net, and the units' are not
    for gate in (gates[0], gates[-1]):
        terminals = extraction.terminals(db.Polygon(gate))
        assert len(set(terminals.values())) == 1 and None not in terminals.values()
    for gate in gates[1:-1]:
        assert len(set(extraction.terminals(db.Polygon(gate)).values())) == 3


@pytest.mark.parametrize("units, words", [
    (lambda: side_by_side(("S", "S"), gap=SPACE - kit.GRID), "closer than the diffusion spacing"),
    (lambda: side_by_side(("S", "S"), gap=SPACE - kit.GRID)[::-1], "closer than the diffusion spacing"),
    (lambda: [Unit(0, 2, "G", "S", "D"), Unit(0, 2, "G", "S", "D")], "closer than the diffusion spacing"),
    (lambda: [Unit(0, 0, "G", "S", "D")], "whole number of fingers"),
    (lambda: [Unit(0, 2, "G", "S", "D"), Unit(5000, -2, "G", "S", "D")], "whole number of fingers"),
    (lambda: [Unit(0, 2.0, "G", "S", "D")], "whole number of fingers"),
    (lambda: [Unit(0, True, "G", "S", "D")], "whole number of fingers"),
    (lambda: [], "at least one unit"),
], ids=["close", "close-reversed", "same-place", "zero-fingers", "negative-fingers", "float-fingers", "bool-fingers",
        "no-units"])
def test_unit_row_refuses(units, words):
    layout, top, canvas = new_canvas()
    with pytest.raises(SizeError) as caught:
        mos_array.unit_row(canvas, "nfet", W_UM, LONG, units(), 0)
    print(caught.value)
    assert words in str(caught.value)
    assert top.is_empty(), "a refused row left shapes behind"


def test_units_one_spacing_apart_are_drawn():
    layout, top, canvas = new_canvas()
    row = mos_array.unit_row(canvas, "nfet", W_UM, LONG, side_by_side(("S", "S")), 0)
    gap = row.devices[1].box.left - row.devices[0].box.right
    print(f"units {gap} nm apart")
    assert gap == SPACE
    assert merged(canvas, "diff").count() == 4


@pytest.mark.parametrize("fingers", [2, 4])
def test_short_units_share_heads(fingers):
    layout, top, canvas = new_canvas()
    row = mos_array.unit_row(canvas, "nfet", W_UM, SHORT, side_by_side(("SA", "SB"), fingers, SHORT), 0)

    # count the gate contacts: one for each pair of fingers and one a dummy
    diff = merged(canvas, "diff")
    heads = merged(canvas, "licon").not_interacting(diff)
    print(f"L = {SHORT} um, {fingers} fingers a unit: {heads.count()} gate contacts")
    assert heads.count() == 2 * fingers // 2 + 2
    for device in row.devices:
        for finger in range(1, fingers, 2):
            assert device.terminal(f"g{finger}") == device.terminal(f"g{finger + 1}")

    # check the heads clear each other on poly and li, and each unit's gates meet on its own strap
    assert merged(canvas, "poly").space_check(RULES["poly_space"]).is_empty()
    assert merged(canvas, "li").space_check(RULES["li_space"]).is_empty()
    for device, strap in zip(row.devices, row.gates):
        assert all(strap.contains(device.terminal(f"g{finger}").center()) for finger in range(1, fingers + 1))


def test_short_odd_unit_is_refused_before_drawing():
    layout, top, canvas = new_canvas()
    units = [Unit(0, 2, "GA", "S", "DA"), Unit(island(2, SHORT) + SPACE, 3, "GB", "S", "DB")]
    with pytest.raises(SizeError) as caught:
        mos_array.unit_row(canvas, "nfet", W_UM, SHORT, units, 0)
    print(caught.value)
    assert top.is_empty(), "a refused row left shapes behind"


# contact limits

@pytest.mark.parametrize("vertical", [True, False], ids=["vertical", "horizontal"])
@pytest.mark.parametrize("low, high", [(0, 1000), (100, 2100), (0, 1010)])
def test_cut_row_limit_one_is_centred(vertical, low, high):
    layout, top, canvas = new_canvas()
    extent = canvas.cut_row("licon", 1000, low, high, *CUTS["licon"], vertical, limit=1)
    cuts = boxes(merged(canvas, "licon"))
    print(f"range {low}..{high} nm, limit 1: cuts {cuts}, extent {extent}")
    assert len(cuts) == 1
    along = (cuts[0].bottom, cuts[0].top) if vertical else (cuts[0].left, cuts[0].right)
    assert along == extent
    assert abs((along[0] + along[1]) - (low + high)) <= 2 * kit.GRID
    assert along[0] % kit.GRID == 0


@pytest.mark.parametrize("limit", [2, 3, 100, None])
def test_cut_row_limit_caps_count(limit):
    layout, top, canvas = new_canvas()
    size, space = CUTS["licon"]
    fit = canvas.cut_count(2000, size, space, 0)
    canvas.cut_row("licon", 500, 0, 2000, size, space, True, limit=limit)
    cuts = boxes(merged(canvas, "licon"))
    print(f"limit {limit}: {len(cuts)} of the {fit} cuts that fit")
    assert len(cuts) == (fit if limit is None else min(fit, limit))
    assert all(upper.bottom - lower.top == space for lower, upper in zip(cuts, cuts[1:]))


def test_cut_row_limit_zero_is_refused():
    layout, top, canvas = new_canvas()
    with pytest.raises(ValueError):
        canvas.cut_row("licon", 500, 0, 2000, *CUTS["licon"], True, limit=0)
    assert top.is_empty()


@pytest.mark.parametrize("contacts", [1, 2, None])
def test_mos_row_contacts(contacts):
    layout, top, canvas = new_canvas()
    w_um = 2.0
    device = devices.mos_row(canvas, "nfet", w_um, LONG, ["top", "top"], contacts=contacts)
    diff = device.box
    fit = canvas.cut_count(diff.height() - 2 * RULES["licon_diff_enc"], *CUTS["licon"], 0)
    counts = []
    for column in range(3):
        li = device.terminal(f"sd{column}")
        cuts = cuts_in(canvas, "licon", li)
        counts.append(cuts.count())

        # check the cuts are centred on the diffusion and the li column ends at them
        assert abs(cuts.bbox().center().y - diff.center().y) <= kit.GRID
        assert li.height() == cuts.bbox().height() + 2 * RULES["li_licon_enc_end"]
    print(f"W = {w_um} um, contacts {contacts}: licons a column {counts}, {fit} fit")
    assert counts == [fit if contacts is None else min(fit, contacts)] * 3


def test_unit_row_one_contact_a_column():
    layout, top, canvas = new_canvas()
    row = mos_array.unit_row(canvas, "nfet", 2.0, LONG, side_by_side(("SA", "SB")), 0, contacts=1)
    counts = {"units": [], "dummies": []}
    for group, drawn in (("units", row.devices), ("dummies", row.dummies)):
        for device in drawn:
            counts[group] += [cuts_in(canvas, "licon", device.terminal(f"sd{column}")).count()
                              for column in range(device.fingers + 1)]
    print(f"licons a column: {counts}")
    assert set(counts["units"]) == set(counts["dummies"]) == {1}

    # check each unit column still lands on first metal, the dummies staying on li
    for device in row.devices:
        for column in range(device.fingers + 1):
            assert cuts_in(canvas, "mcon", device.terminal(f"sd{column}")).count() == 1


# ladder rings

def stacked(count=3, left=0, width=6000, heights=(3000, 2000, 4000), gap=WIDTH):
    """Holes stacked from y = 0, each above the last by gap."""
    holes, bottom = [], 0
    for index in range(count):
        holes.append(db.Box(left, bottom, left + width, bottom + heights[index % len(heights)]))
        bottom = holes[-1].top + gap
    return holes


def test_ladder_of_three_is_one_tap_polygon():
    layout, top, canvas = new_canvas()
    holes = stacked()
    ring = devices.ladder_ring(canvas, holes, WIDTH)
    tap = merged(canvas, "tap")
    openings = sorted((opening.bbox() for opening in layout_check.openings(tap[0])), key=lambda box: box.bottom)
    print(f"{tap.count()} tap polygon(s) with openings {openings}")
    assert tap.count() == 1 and tap[0].holes() == 3
    assert openings == holes
    assert tap.bbox() == ring.terminal("outer") == db.Box(-WIDTH, -WIDTH, 6000 + WIDTH, holes[-1].top + WIDTH)

    # check li and first metal close on the same openings
    for metal in kit.RING_METALS:
        assert (merged(canvas, metal) ^ tap).is_empty(), metal
    assert [ring.terminal(f"hole{index}") for index in range(3)] == holes
    assert [ring.terminal(f"rung{index}").bottom for index in range(4)] == [-WIDTH] + [hole.top for hole in holes]


@pytest.mark.parametrize("change, words", [
    (lambda holes: [holes[0], holes[1].moved(0, -kit.GRID), holes[2]], "not stacked one ring width apart"),
    (lambda holes: [holes[0], holes[1], holes[2].moved(0, kit.GRID)], "not stacked one ring width apart"),
    (lambda holes: [holes[0], holes[1].moved(kit.GRID, 0), holes[2]], "not stacked one ring width apart"),
    (lambda holes: [holes[0], db.Box(holes[1].left, holes[1].bottom, holes[1].right + kit.GRID, holes[1].top),
                    holes[2]], "not stacked one ring width apart"),
    (lambda holes: holes[::-1], "not stacked one ring width apart"),
    (lambda holes: [], "at least one hole"),
], ids=["closer", "further", "left-edge", "right-edge", "top-down", "none"])
def test_ladder_refuses_holes(change, words):
    layout, top, canvas = new_canvas()
    with pytest.raises(SizeError) as caught:
        devices.ladder_ring(canvas, change(stacked()), WIDTH)
    print(caught.value)
    assert words in str(caught.value)
    assert top.is_empty(), "a refused ring left shapes behind"


@pytest.mark.parametrize("width, kind, words", [
    (WIDTH - kit.GRID, "ptap", "ring width"),
    (WIDTH + 1, "ptap", "ring width"),
    (WIDTH, "xtap", "xtap"),
], ids=["narrow", "off-grid", "kind"])
def test_ladder_refuses_width_and_kind(width, kind, words):
    layout, top, canvas = new_canvas()
    with pytest.raises(SizeError) as caught:
        devices.ladder_ring(canvas, stacked(), width, kind)
    assert words in str(caught.value)


def per_row(span, size, pitch):
    """Cuts at a pitch that fit along a span."""
    return (span - size) // pitch + 1


@pytest.mark.parametrize("rows", [1, 2])
@pytest.mark.parametrize("pitch", [1000, 2500, 4000])
def test_ladder_pitch_thins_contacts(pitch, rows):
    width = devices.ring_width(kit, rows)
    holes = stacked(gap=width)
    counts = {}
    for each in (None, pitch):
        layout, top, canvas = new_canvas()
        ring = devices.ladder_ring(canvas, holes, width, pitch=each)
        counts[each] = {band: {name: cuts_in(canvas, name, ring.terminal(band)).count() for name in CUTS}
                        for band in ("left", "right", "rung0", "rung1", "rung2", "rung3")}
    print(f"{rows} row(s), pitch {pitch} nm: {counts[pitch]}\n  without a pitch: {counts[None]}")

    # expect each side of a hole and each rung to hold one cut a pitch, in every row across its band
    for name, (size, _) in CUTS.items():
        side = rows * sum(per_row(hole.height() - 2 * CORNER, size, pitch) for hole in holes)
        rung = rows * per_row(holes[0].width(), size, pitch)
        for band in ("left", "right"):
            assert counts[pitch][band][name] == side, f"{name} on the {band} band"
        for band in ("rung0", "rung1", "rung2", "rung3"):
            assert counts[pitch][band][name] == rung, f"{name} on {band}"
            assert counts[pitch][band][name] < counts[None][band][name]


def test_ladder_pitch_spaces_cuts():
    pitch = 1000
    layout, top, canvas = new_canvas()
    ring = devices.ladder_ring(canvas, stacked(), WIDTH, pitch=pitch)
    for name in CUTS:
        centres = sorted(box.center().x for box in boxes(cuts_in(canvas, name, ring.terminal("rung1"))))
        steps = {upper - lower for lower, upper in zip(centres, centres[1:])}
        print(f"{name} on rung1: centres {centres}")
        assert steps == {pitch}


def test_ladder_of_one_hole_is_the_tap_ring():
    hole = db.Box(0, 0, 6000, 3000)
    ladder_layout, ladder_top, ladder_canvas = new_canvas()
    ring = devices.ladder_ring(ladder_canvas, [hole], WIDTH)
    ring_layout, ring_top, ring_canvas = new_canvas()
    plain = devices.tap_ring(ring_canvas, hole, WIDTH)

    # count the cuts on each band against the tap ring's sides
    for band, side in (("left", "left"), ("right", "right"), ("rung0", "bottom"), ("rung1", "top")):
        for name in CUTS:
            ladder_count = cuts_in(ladder_canvas, name, ring.terminal(band)).count()
            ring_count = cuts_in(ring_canvas, name, plain.terminal(f"met1_{side}")).count()
            print(f"{name} on {band}: ladder {ladder_count}, tap ring {ring_count}")
            assert ladder_count == ring_count > 0

    # check every layer is drawn alike
    for name in kit.LAYERS:
        assert (merged(ladder_canvas, name) ^ merged(ring_canvas, name)).is_empty(), name


# a block of three rows in one ladder

def ladder_block(pitch=None, contacts=None, l_um=LONG, name="ladder_block"):
    """Three unit rows stacked in one p-tap ladder, dummies tied out to it; returns the layout, cell and structure."""
    layout, top, canvas = new_canvas(name)
    units = side_by_side(("SA", "SB"), l_um=l_um)
    rows, holes = [], []

    # draw the first row to learn its extent, then the others one hole and one rung above
    rows.append(mos_array.unit_row(canvas, "nfet", W_UM, l_um, units, 0, contacts=contacts))
    contents = db.Box()
    for layer in ("diff", "poly", "npc", "li", "met1", "met2"):
        contents += canvas.region(layer).bbox()
    inner = contents.enlarged(devices.RING_CLEARANCE, devices.RING_CLEARANCE)
    hole = db.Box(snap(inner.left, kit.GRID), snap(inner.bottom, kit.GRID), snap_up(inner.right, kit.GRID),
                  snap_up(inner.top, kit.GRID))
    step = hole.height() + WIDTH
    for index in (1, 2):
        rows.append(mos_array.unit_row(canvas, "nfet", W_UM, l_um, units, index * step, contacts=contacts))
    holes = [hole.moved(0, index * step) for index in range(3)]

    # merge implant pieces closer than their spacing, then close the ring and tie the dummies out to it
    for layer, space in kit.GAP_LAYERS.items():
        canvas.close_gaps(layer, space)
    ring = devices.ladder_ring(canvas, holes, WIDTH, "ptap", pitch)
    for row, hole in zip(rows, holes):
        for dummy in row.dummies:
            devices.tie_out(canvas, dummy, hole)
    canvas.pin("met1", "VSS", ring.terminal("rung0"))

    fingers = sum(unit.fingers for unit in units)
    structure = {
        "cell": name,
        "kit": kit.NAME,
        "rings": [{"kind": "ptap", "net": "VSS", "hole": box_um(hole), "outer": box_um(hole.enlarged(WIDTH, WIDTH)),
                   "guards": [box_um(row.box)]} for row, hole in zip(rows, holes)],
        "rows": [{"order": "D" + "U" * fingers + "D", "device": kit.DEVICES["nfet"], "w_um": W_UM, "l_um": l_um,
                  "dummy_net": "VSS", "box": box_um(row.box)} for row in rows],
    }
    return layout, top, structure


def write_block(folder, layout, top, structure):
    gds, path = folder / f"{top.name}.gds", folder / f"{top.name}.json"
    layout.write(str(gds))
    path.write_text(json.dumps(structure, indent=2))
    return gds, path


@pytest.mark.parametrize("pitch, contacts, l_um", [(None, None, LONG), (4000, 1, LONG), (4000, 1, SHORT)],
                         ids=["plain", "thinned", "short"])
def test_ladder_block_passes_layout_check(tmp_path, pitch, contacts, l_um):
    layout, top, structure = ladder_block(pitch, contacts, l_um)
    tap = (db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["tap"])))).merged()
    assert tap.count() == 1 and tap[0].holes() == 3
    gds, path = write_block(tmp_path, layout, top, structure)
    done = subprocess.run([sys.executable, "-m", "snalt.layout_check", str(gds), "--structure", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    print(f"exit {done.returncode}\n{done.stdout}{done.stderr}")
    assert done.returncode == 0
    assert "pass, 3 ring(s)" in done.stdout and "3 row(s) with 6 dummies on VSS" in done.stdout


def test_ladder_block_with_a_cut_rung_fails(tmp_path):
    layout, top, structure = ladder_block()
    middle, upper = (db.Box(*(round(value * 1000) for value in ring["hole"])) for ring in structure["rings"][1:])
    x = snap(middle.left + middle.width() // 3, kit.GRID)
    slot = db.Region(db.Box(x, middle.top, x + kit.GRID, upper.bottom))
    for name in ("tap", "li", "met1"):
        shapes = top.shapes(layout.layer(*kit.LAYERS[name]))
        kept = db.Region(shapes) - slot
        shapes.clear()
        shapes.insert(kept)
    failures = layout_check.check(*write_block(tmp_path, layout, top, structure))
    for line in failures:
        print(f"  {line}")
    assert any("ring 2" in line and "holds the hole of ring 3" in line for line in failures)


# mirrored units of one finger

@pytest.mark.parametrize("flip", [False, True], ids=["plain", "flipped"])
def test_one_finger_unit_flips_its_source_and_drain(flip):
    layout, top, canvas = new_canvas()
    unit = Unit(0, 1, "G", "S", "D", flip=flip)
    row = mos_array.unit_row(canvas, "nfet", W_UM, SHORT, [unit], 0)
    device = row.devices[0]
    left, right = device.terminal("sd0").center().x, device.terminal("sd1").center().x
    drain_x = [box.bbox().center().x for box in merged(canvas, "met1").each() if box.bbox().bottom < 0
               and box.bbox().top > 0 and box.bbox().width() < 400]
    bus = row.sources[0]
    print(f"flip {flip}: source bus {bus}, drain columns at {drain_x}, columns {left} and {right}")
    source_x, expected_drain = (right, left) if flip else (left, right)
    assert bus.left < source_x < bus.right and not bus.left < expected_drain < bus.right
    assert row.drains[0].bottom < 0


def test_two_finger_unit_ignores_flip():
    shapes = []
    for flip in (False, True):
        layout, top, canvas = new_canvas()
        mos_array.unit_row(canvas, "nfet", W_UM, LONG, [Unit(0, 2, "G", "S", "D", flip=flip)], 0)
        shapes.append({name: merged(canvas, name) for name in ("met1", "met2", "li")})
    for name in shapes[0]:
        assert (shapes[0][name] ^ shapes[1][name]).is_empty(), f"{name} differs with flip on a two-finger unit"
