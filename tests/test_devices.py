"""SKY130 device drawing tests"""

import math
import types

import klayout.db as db
import pytest

from snalt import kits
from snalt.devices import SizeError
from snalt.devices import sky130 as devices
from snalt.kits import sky130 as kit
from snalt.route import Canvas

RULES = kit.RULES
WIDTH_MIN = RULES["gate_width_min"] / 1000
LENGTH_MIN = RULES["gate_length_min"] / 1000
WIDTH_BELOW = (RULES["gate_width_min"] - kit.GRID) / 1000
LENGTH_BELOW = (RULES["gate_length_min"] - kit.GRID) / 1000
TAP_LEAST = RULES["licon"] + 2 * RULES["tap_licon_enc"]


def new_canvas(on_kit=kit):
    layout = db.Layout()
    layout.dbu = kit.DBU
    return Canvas(layout, layout.create_cell("probe"), on_kit)


def size_with_mos_size(w_um, l_um):
    return devices.mos_size(kit, w_um, l_um)


def size_with_mos_row(w_um, l_um):
    return devices.mos_row(new_canvas(), "nfet", w_um, l_um, ["top"])


SIZERS = pytest.mark.parametrize("sizer", [size_with_mos_size, size_with_mos_row], ids=["mos_size", "mos_row"])


def shapes(canvas, name):
    return canvas.region(name).merged()


@SIZERS
@pytest.mark.parametrize("w_um, l_um, quantity", [
    (WIDTH_BELOW, 0.5, "width"),
    (1.0, LENGTH_BELOW, "length"),
], ids=["narrow", "short"])
def test_refuses_below_minimum(sizer, w_um, l_um, quantity):
    with pytest.raises(SizeError) as caught:
        sizer(w_um, l_um)
    message = str(caught.value)
    assert quantity in message
    assert "minimum" in message


@SIZERS
def test_accepts_exact_minimum(sizer):
    sizer(WIDTH_MIN, LENGTH_MIN)
    assert devices.mos_size(kit, WIDTH_MIN, LENGTH_MIN) == (RULES["gate_width_min"], RULES["gate_length_min"])


@SIZERS
@pytest.mark.parametrize("w_um, l_um, quantity", [
    (0.5025, 0.5, "width"),
    (0.501, 0.5, "width"),
    (1.0, 0.5025, "length"),
    (1.0, 0.501, "length"),
], ids=["w0.5025", "w0.501", "l0.5025", "l0.501"])
def test_refuses_off_grid(sizer, w_um, l_um, quantity):
    with pytest.raises(SizeError) as caught:
        sizer(w_um, l_um)
    message = str(caught.value)
    assert "grid" in message
    assert quantity in message


@SIZERS
@pytest.mark.parametrize("w_um, l_um, quantity", [
    ("wide", 0.5, "width"),
    (None, 0.5, "width"),
    (1.0, "long", "length"),
    (1.0, [0.5], "length"),
    ("0.5", 0.5, "width"),
    (True, 0.5, "width"),
], ids=["w-text", "w-none", "l-text", "l-list", "w-numeric-text", "w-bool"])
def test_refuses_non_number(sizer, w_um, l_um, quantity):
    with pytest.raises(SizeError) as caught:
        sizer(w_um, l_um)
    assert quantity in str(caught.value)


@pytest.mark.parametrize("value", [math.nan, math.inf], ids=["nan", "inf"])
def test_refuses_non_finite(value):
    with pytest.raises(SizeError) as caught:
        devices.mos_size(kit, value, 0.5)
    assert "width" in str(caught.value)


def test_unknown_kit_name():
    with pytest.raises(kits.KitError) as caught:
        kits.load("nokit")
    assert "nokit" in str(caught.value)


def test_refuses_other_kit():
    # copy sky130 under another name, so only the name can cause the refusal
    keys = ("DBU", "GRID", "LAYERS", "DEVICES", "RULES", "RES_HIGH_PO", "RES_RULES")
    stand_in = types.SimpleNamespace(**{key: getattr(kit, key) for key in keys})
    stand_in.NAME = "nokit"
    canvas = new_canvas(stand_in)

    for attempt in (
        lambda: devices.mos_size(stand_in, 1.0, 0.5),
        lambda: devices.mos_row(canvas, "nfet", 1.0, 0.5, ["top"]),
        lambda: devices.tap_ring(canvas, db.Box(0, 0, 5000, 5000), TAP_LEAST),
        lambda: devices.res_size(stand_in, 0.35, 2.0),
        lambda: devices.res_high_po(canvas, 0.35, 2.0),
    ):
        with pytest.raises(kits.KitError) as caught:
            attempt()
        assert "nokit" in str(caught.value)


def test_tap_ring_width():
    inner = db.Box(0, 0, 5000, 5000)

    # refuse one grid step below licon plus both enclosures, and one step off grid
    for width in (TAP_LEAST - kit.GRID, TAP_LEAST + 1):
        with pytest.raises(SizeError) as caught:
            devices.tap_ring(new_canvas(), inner, width)
        assert "width" in str(caught.value)

    # accept the least width, with the hole left open
    canvas = new_canvas()
    ring = devices.tap_ring(canvas, inner, TAP_LEAST)
    tap = shapes(canvas, "tap")
    assert tap.bbox() == inner.enlarged(TAP_LEAST, TAP_LEAST)
    assert ring.terminal("hole") == inner
    assert (tap & db.Region(inner)).is_empty()


def test_tap_ring_kind():
    with pytest.raises(SizeError) as caught:
        devices.tap_ring(new_canvas(), db.Box(0, 0, 5000, 5000), TAP_LEAST, "xtap")
    assert "xtap" in str(caught.value)


def test_one_finger():
    canvas = new_canvas()
    width, length = 1.0, 0.5
    device = devices.mos_row(canvas, "nfet", width, length, ["top"])
    print(f"one finger: {device.model} W {device.w} nm L {device.l} nm")
    assert set(device.terminals) == {"sd0", "sd1", "g1", "poly1"}

    # check the diffusion across W
    diff = shapes(canvas, "diff")
    assert diff.count() == 1
    assert diff.bbox().height() == round(width * 1000)

    # check one gate, L along x and W along y
    gates = (shapes(canvas, "poly") & diff).merged()
    assert gates.count() == 1
    gate = gates.bbox()
    assert gate.width() == round(length * 1000)
    assert gate.height() == round(width * 1000)
    assert device.terminal("poly1").width() == round(length * 1000)

    # check source and drain on both sides of the gate
    assert device.terminal("sd0").right <= gate.left
    assert device.terminal("sd1").left >= gate.right

    # check the gate contact above the diffusion, on poly under the li pad
    pad = device.terminal("g1")
    assert pad.bottom > diff.bbox().top
    cuts = shapes(canvas, "licon") & db.Region(pad)
    assert not cuts.is_empty()
    assert (cuts - shapes(canvas, "poly")).is_empty()


def test_short_gates_refuse_heads_on_one_side():
    canvas = new_canvas()
    with pytest.raises(SizeError) as caught:
        devices.mos_row(canvas, "nfet", 1.0, LENGTH_MIN, ["top", "top"])
    assert "collide" in str(caught.value)
    assert canvas.cell.is_empty(), "a refused row left shapes behind"


@pytest.mark.parametrize("l_um", [LENGTH_MIN, 0.5], ids=["short", "long"])
def test_heads_clear_neighbouring_gates(l_um):
    canvas = new_canvas()
    devices.mos_row(canvas, "nfet", 1.0, l_um, ["top", "bottom", "top", "bottom"])

    # measure the poly spacing between the separate gate polygons
    poly = canvas.region("poly").merged()
    assert poly.count() == 4
    space = poly.space_check(RULES["poly_space"])
    print(f"L = {l_um} um: {space.count()} poly spacing faults")
    assert space.is_empty()


# Inner fingers on one side, outer fingers on the other, as the cross-coupled pair draws its rows
INNER_JOINED = ["top", "bottom", "bottom", "top"]


def heads(canvas):
    """Gate contact cuts and li pads: the licon and li clear of the diffusion."""
    diff = shapes(canvas, "diff")
    return shapes(canvas, "licon").not_interacting(diff), shapes(canvas, "li").not_interacting(diff)


@pytest.mark.parametrize("l_um", [LENGTH_MIN, 0.5], ids=["short", "long"])
def test_joined_pair_shares_one_head(l_um):
    canvas = new_canvas()
    device = devices.mos_row(canvas, "nfet", 1.0, l_um, INNER_JOINED, joined=(2,))
    cuts, pads = heads(canvas)
    print(f"L = {l_um} um, fingers 2 and 3 joined: {cuts.count()} gate contacts, {pads.count()} li pads")

    # check one pad and one cut for the pair, and one each for the outer fingers
    assert device.terminal("g2") == device.terminal("g3")
    assert cuts.count() == 3 and pads.count() == 3
    shared = db.Region(device.terminal("g2"))
    assert cuts.interacting(shared).count() == 1
    assert pads.interacting(shared).count() == 1

    # check the cut sits midway between both gates, on poly that joins them
    cut = cuts.interacting(shared).bbox()
    second, third = device.terminal("poly2"), device.terminal("poly3")
    assert 2 * cut.center().x == second.center().x + third.center().x
    poly = shapes(canvas, "poly")
    assert poly.count() == 3
    assert poly.interacting(db.Region(second)).interacting(db.Region(third)).interacting(db.Region(cut)).count() == 1


@pytest.mark.parametrize("l_um", [LENGTH_MIN, 0.5], ids=["short", "long"])
def test_joined_row_clears_poly_and_li(l_um):
    canvas = new_canvas()
    devices.mos_row(canvas, "nfet", 1.0, l_um, INNER_JOINED, joined=(2,))

    # measure the spacing of the separate poly and li shapes
    poly_faults = shapes(canvas, "poly").space_check(RULES["poly_space"])
    li_faults = shapes(canvas, "li").space_check(RULES["li_space"])
    print(f"L = {l_um} um, fingers 2 and 3 joined: {poly_faults.count()} poly and {li_faults.count()} li spacing faults")
    assert poly_faults.is_empty()
    assert li_faults.is_empty()


@pytest.mark.parametrize("joined, sides", [
    ((), INNER_JOINED),
    ((2,), ["top", "top", "top", "bottom"]),
], ids=["unjoined", "neighbour-unjoined"])
def test_short_heads_on_one_side_need_a_join(joined, sides):
    canvas = new_canvas()
    with pytest.raises(SizeError) as caught:
        devices.mos_row(canvas, "nfet", 1.0, LENGTH_MIN, sides, joined=joined)
    print(f"joined {joined}, sides {sides}: {caught.value}")
    assert "collide" in str(caught.value)
    assert canvas.cell.is_empty(), "a refused row left shapes behind"


@pytest.mark.parametrize("joined, sides", [
    ((1,), ["top", "top", "bottom", "top"]),
    ((3,), ["top", "bottom", "top", "top"]),
    ((1, 3), ["top", "top", "bottom", "bottom"]),
], ids=["first", "last", "two-pairs"])
def test_joins_at_both_ends_of_the_range(joined, sides):
    canvas = new_canvas()
    device = devices.mos_row(canvas, "nfet", 1.0, LENGTH_MIN, sides, joined=joined)
    cuts, _ = heads(canvas)
    print(f"joined {joined}: {cuts.count()} gate contacts")
    assert cuts.count() == 4 - len(joined)
    for finger in joined:
        assert device.terminal(f"g{finger}") == device.terminal(f"g{finger + 1}")
    assert shapes(canvas, "poly").space_check(RULES["poly_space"]).is_empty()


@pytest.mark.parametrize("joined, sides, l_um", [
    ((2,), ["top", "bottom", "top", "bottom"], 0.5),
    ((2,), ["top", "top", "bottom", "bottom"], 0.5),
    ((2,), ["top", "none", "none", "top"], 0.5),
    ((0,), ["top", "bottom", "bottom", "top"], 0.5),
    ((4,), ["top", "bottom", "bottom", "top"], 0.5),
    ((2, 3), ["top", "bottom", "bottom", "bottom"], 0.5),
    ((3, 2), ["top", "bottom", "bottom", "bottom"], LENGTH_MIN),
], ids=["alternate-sides", "split-sides", "no-head", "before-first", "after-last", "chained", "chained-short"])
def test_refuses_bad_join(joined, sides, l_um):
    canvas = new_canvas()
    with pytest.raises(SizeError) as caught:
        devices.mos_row(canvas, "nfet", 1.0, l_um, sides, joined=joined)
    print(f"joined {joined}, sides {sides}: {caught.value}")
    assert "share its contact head" in str(caught.value)
    assert canvas.cell.is_empty(), "a refused row left shapes behind"


@pytest.mark.parametrize("finger", ["2", None, 2.0, True], ids=["text", "none", "float", "bool"])
def test_refuses_garbled_join(finger):
    canvas = new_canvas()
    with pytest.raises(SizeError) as caught:
        devices.mos_row(canvas, "nfet", 1.0, 0.5, ["top", "top", "bottom", "top"], joined=(finger,))
    print(f"joined ({finger!r},): {caught.value}")
    assert "share its contact head" in str(caught.value)
    assert canvas.cell.is_empty(), "a refused row left shapes behind"


# res_high_po: the kit's widths in um, and the licon slots each takes across its body
RES_SLOTS = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}
RES = kit.RES_RULES


@pytest.mark.parametrize("w_um", sorted(RES_SLOTS))
def test_res_high_po_draws_each_kit_width(w_um):
    canvas = new_canvas()
    device = devices.res_high_po(canvas, w_um, 2.0, 1000, 500)
    width, length = round(w_um * 1000), 2000
    print(f"W {w_um} um: {device.model}, poly {device.terminal('poly')}, marker {device.terminal('body')}")
    assert device.model == f"sky130_fd_pr__res_high_po_{w_um:.2f}".replace(".", "p")

    # the marker is the body, W by L, and the poly reaches one head beyond it at each end
    body = device.terminal("body")
    assert (body.left, body.bottom, body.width(), body.height()) == (1000, 500, width, length)
    head = RES["slot_length"] + RES["slot_enc"]
    assert device.terminal("poly") == db.Box(1000, 500 - head, 1000 + width, 500 + length + head)

    # each head has its slots, from the marker's edge outwards, inside the poly and under li and first metal
    slots = shapes(canvas, "licon")
    assert slots.count() == 2 * RES_SLOTS[w_um]
    for polygon in slots.each():
        box = polygon.bbox()
        assert (box.width(), box.height()) == (RES["slot_width"], RES["slot_length"])
        assert box.top == body.bottom or box.bottom == body.top
    assert (slots - shapes(canvas, "poly")).is_empty()
    assert (slots - shapes(canvas, "li")).is_empty()
    for side in ("bottom", "top"):
        assert not (shapes(canvas, "mcon") & db.Region(device.terminal(side))).is_empty()

    # rpm, psdm and npc cover the poly
    for layer in ("rpm", "psdm", "npc"):
        assert (shapes(canvas, "poly") - shapes(canvas, layer)).is_empty(), layer


@pytest.mark.parametrize("w_um", [0.345, 0.355, 0.7, 1.4, 6.0], ids=["below-0p35", "above-0p35", "above-0p69",
                                                                    "below-1p41", "above-5p73"])
def test_res_high_po_refuses_other_widths(w_um):
    canvas = new_canvas()
    with pytest.raises(SizeError) as caught:
        devices.res_high_po(canvas, w_um, 2.0)
    print(caught.value)
    assert "not one of the kit's res_high_po widths" in str(caught.value)
    assert "0.35, 0.69, 1.41, 2.85, 5.73" in str(caught.value)
    assert canvas.cell.is_empty()


@pytest.mark.parametrize("w_um, l_um, words", [(0.3505, 2.0, "off the 5 nm grid"), (0.35, 0.495, "below the minimum"),
                                               (0.35, float("nan"), "finite number"), ("0.35", 2.0, "finite number")],
                         ids=["off-grid", "short", "nan", "text"])
def test_res_high_po_refuses_garbled_sizes(w_um, l_um, words):
    with pytest.raises(SizeError) as caught:
        devices.res_size(kit, w_um, l_um)
    print(caught.value)
    assert words in str(caught.value)
