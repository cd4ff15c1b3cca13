"""SG13G2 device module tests

The kit's PCells load only inside the klayout program, so these tests cover what the module decides before it
places one; the drawn cells are checked by the layout check's tests and by signoff.
"""

import json
import types
from pathlib import Path

import klayout.db as db
import pytest

from snalt import kits, params
from snalt.devices import SizeError, for_kit
from snalt.devices import sg13g2 as devices
from snalt.kits import sg13g2 as kit
from snalt.route import Canvas
from snalt.sizing import primitives as sizing

CASES = Path(__file__).resolve().parent / "cases"


def new_canvas(on_kit=kit):
    layout = db.Layout()
    layout.dbu = kit.DBU
    return Canvas(layout, layout.create_cell("probe"), on_kit)


def test_kit_gives_its_device_module():
    assert for_kit(kits.load("sg13g2")) is devices
    assert kits.load("sg13g2").SIGNOFF_NAME == "ihp-sg13g2"


@pytest.mark.parametrize("w_um, l_um, words", [
    (0.145, 0.5, "below the minimum of 0.15"),
    (0.5, 0.125, "below the minimum of 0.13"),
    (0.255, 0.5, "whole number of 10 nm"),
    (0.295, 0.5, "whole number of 10 nm"),
    (0.5001, 0.5, "off the 5 nm grid"),
    ("0.5", 0.5, "finite number"),
    (float("nan"), 0.5, "finite number"),
], ids=["narrow", "short", "off-step-0p255", "off-step-0p295", "off-grid", "text", "nan"])
def test_refuses_sizes(w_um, l_um, words):
    with pytest.raises(SizeError) as caught:
        devices.mos_size(kit, w_um, l_um)
    print(caught.value)
    assert words in str(caught.value)


@pytest.mark.parametrize("w_um", [0.15, 0.26, 0.3, 0.305, 2.5])
def test_takes_sizes_on_the_step_or_above_it(w_um):
    width, length = devices.mos_size(kit, w_um, 0.13)
    assert (width, length) == (round(w_um * 1000), 130)


def test_refuses_other_kit():
    stand_in = types.SimpleNamespace(**{key: getattr(kit, key) for key in ("DBU", "GRID", "LAYERS", "DEVICES", "RULES",
                                                                           "PCELLS", "PCELL_LIBRARY")})
    stand_in.NAME = "nokit"
    canvas = new_canvas(stand_in)
    for attempt in (
        lambda: devices.mos_size(stand_in, 1.0, 0.5),
        lambda: devices.mos_row(canvas, "nfet", 1.0, 0.5, ["top"]),
        lambda: devices.tap_ring(canvas, db.Box(0, 0, 5000, 5000), 300),
        lambda: devices.guard_ring(canvas, "ptap", 1),
    ):
        with pytest.raises(kits.KitError) as caught:
            attempt()
        assert "nokit" in str(caught.value)


def test_refuses_a_row_without_the_pcell_library():
    # outside the klayout program the kit's library is not registered
    canvas = new_canvas()
    with pytest.raises(SizeError) as caught:
        devices.mos_row(canvas, "nfet", 1.0, 0.5, ["top"])
    print(caught.value)
    assert "SG13_dev" in str(caught.value) and "KLAYOUT_PATH" in str(caught.value)


@pytest.mark.parametrize("sides, joined, words", [
    ([], (), "contact side"),
    (["up"], (), "contact side"),
    (["top", "bottom"], (1,), "share its contact head"),
    (["top", "top", "top"], (1, 2), "share its contact head"),
    (["top", "top"], ("1",), "share its contact head"),
], ids=["no-finger", "bad-side", "join-across-sides", "chained-join", "text-join"])
def test_refuses_bad_rows_before_placing(sides, joined, words):
    canvas = new_canvas()
    with pytest.raises(SizeError) as caught:
        devices.mos_row(canvas, "nfet", 1.0, 0.5, sides, joined=joined)
    assert words in str(caught.value)
    assert canvas.cell.is_empty()


def test_refuses_unknown_kind():
    with pytest.raises(SizeError) as caught:
        devices.mos_row(new_canvas(), "bjt", 1.0, 0.5, ["top"])
    assert "unknown MOS kind" in str(caught.value)


def test_refuses_garbled_parameter_file():
    with pytest.raises(params.ParamError) as caught:
        params.load(CASES / "params_sg13g2_garbled.json")
    print(caught.value)
    assert "diff_pair_s" in str(caught.value) and "'w'" in str(caught.value)


def test_sizes_table():
    cells = sizing.table("sg13g2")["cells"]
    primitives = ("diff_pair", "cross_coupled_pair", "cascode_mirror", "mos_array", "ptap_ring", "nwell_ring",
                  "resistor_string")
    assert set(cells) == {f"{primitive}_{size}" for primitive in primitives for size in "sml"}
    assert cells["diff_pair_l"]["gate_area_um2"] >= 4.5
    assert {cells[f"cross_coupled_pair_{size}"]["l"] for size in "sml"} == {0.13}
    assert cells["cross_coupled_pair_l"]["gate_area_um2"] >= 4 * cells["cross_coupled_pair_s"]["gate_area_um2"]
    assert min(cells[f"cascode_mirror_{size}"]["l"] for size in "sml") >= 0.5
    assert cells["resistor_string_l"]["body_area_um2"] >= 4 * cells["resistor_string_s"]["body_area_um2"]
    for cell in cells.values():
        if cell["primitive"] == "resistor_string":
            devices.res_size(kit, cell["w"], cell["l"])
        else:
            devices.mos_size(kit, cell["w"], cell["l"])
    print(json.dumps({name: cell.get("gate_area_um2", cell.get("body_area_um2")) for name, cell in cells.items()}))


@pytest.mark.parametrize("w_um, l_um, words", [(0.495, 4.0, "below the minimum of 0.5"), (0.5, 0.495, "below the minimum of 0.5"),
                                               (0.5001, 4.0, "off the 5 nm grid"), (None, 4.0, "finite number")],
                         ids=["narrow", "short", "off-grid", "missing"])
def test_refuses_resistor_sizes(w_um, l_um, words):
    with pytest.raises(SizeError) as caught:
        devices.res_size(kit, w_um, l_um)
    print(caught.value)
    assert words in str(caught.value)


def test_resistor_needs_the_pcell_library():
    canvas = new_canvas()
    with pytest.raises(SizeError) as caught:
        devices.resistor(canvas, 1.0, 5.0)
    assert "SG13_dev" in str(caught.value)
    assert devices.res_model(kit, 1000) == "rppd"
