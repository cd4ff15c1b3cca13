"""A_VT cross-check tests"""

import json
import math
import re
import shutil
from pathlib import Path

import pytest

from snalt import pdk
from snalt.sizing import avt_check, avt_fit, spice, stats

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")
CARD_FOLDER = "sky130A/libs.tech/combined/continuous"
NFET_DELVTO = "+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}"

# Pair xlong1 of the sweep: one finger of 0.5 um at L = 0.5 um, run at 1 uA a side
SERVO_SEED = 7
SERVO_TARGET_A = 1e-6 * 1.0 * 0.5 / 0.5


def fits_of(kit):
    path = ROOT / "build" / "sizing" / kit / "avt.json"
    assert path.is_file(), f"{path} is missing; make all writes it"
    return json.loads(path.read_text())["fits"]


def sky130_nfet_by_hand(finger_w, fingers, length):
    """Pair sigma in mV from sw_mm_vth0 = 3.356 mV um and the nfet card's length and narrow-finger factors."""
    factor = (0.008 * 8 / length + 0.992) * (0.035 * 7 / finger_w + 0.965) * (0.001 * 56 / (finger_w * length) + 0.999)
    return math.sqrt(2) * 3.356 * factor / math.sqrt(finger_w * fingers * length)


# compare with the cards by hand

HAND_CASES = [
    ("sg13g2", "nfet", 1.0, 8, 0.5, math.sqrt(2) * 3.9 / math.sqrt(4)),
    ("sg13g2", "pfet", 1.0, 8, 0.5, math.sqrt(2) * 2.2 / math.sqrt(4)),
    ("sg13g2", "nfet", 0.5, 4, 0.13, math.sqrt(2) * 3.9 / math.sqrt(0.26)),
    ("sky130", "pfet", 1.0, 8, 0.5, math.sqrt(2) * 5.856 / math.sqrt(4)),
    ("sky130", "pfet", 0.5, 4, 0.15, math.sqrt(2) * 5.856 / math.sqrt(0.3)),
    ("sky130", "nfet", 1.0, 8, 0.5, sky130_nfet_by_hand(1.0, 8, 0.5)),
    ("sky130", "nfet", 0.5, 4, 0.15, sky130_nfet_by_hand(0.5, 4, 0.15)),
    ("sky130", "nfet", 2.0, 1, 0.5, sky130_nfet_by_hand(2.0, 1, 0.5)),
]


@pytest.mark.parametrize("kit, device, finger_w, fingers, length, expected", HAND_CASES)
def test_hand_sigma_from_the_card(kit, device, finger_w, fingers, length, expected):
    found = avt_check.hand_sigma_mv(kit, device, finger_w, fingers, length)
    print(f"{kit} {device} {fingers} x {finger_w:g} / {length:g} um: {found:.6f} mV, by hand {expected:.6f} mV")
    assert found == pytest.approx(expected, rel=1e-9)


def test_hand_sigma_of_an_unknown_kit():
    with pytest.raises(avt_fit.AvtError, match="no hand calculation for kit 'nokit'"):
        avt_check.hand_sigma_mv("nokit", "nfet", 1.0, 8, 0.5)


def test_card_parameter_missing_or_absent(tmp_path):
    with pytest.raises(avt_fit.AvtError, match="the card can't be read \\(No such file or directory\\)") as caught:
        avt_check.card_parameter(tmp_path / "none.lib", "sg13g2_lv_nmos_delvto_mm")
    print(f"missing: {caught.value}")
    card = tmp_path / "mismatch.lib"
    card.write_text(".param sg13g2_lv_pmos_delvto_mm = 0.0022\n")
    assert avt_check.card_parameter(card, "sg13g2_lv_pmos_delvto_mm") == 0.0022
    with pytest.raises(avt_fit.AvtError, match="no readable number for parameter sg13g2_lv_nmos_delvto_mm") as caught:
        avt_check.card_parameter(card, "sg13g2_lv_nmos_delvto_mm")
    print(f"absent: {caught.value}")


def test_card_parameter_garbled_number(tmp_path):
    card = tmp_path / "mismatch.lib"
    card.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.00.39\n")
    with pytest.raises(avt_fit.AvtError, match="sg13g2_lv_nmos_delvto_mm"):
        avt_check.card_parameter(card, "sg13g2_lv_nmos_delvto_mm")


@pytest.fixture
def card_copy(tmp_path, monkeypatch):
    """A copy of the SKY130 cards under a kit root of its own, which PDK_ROOT then names."""
    folder = tmp_path / CARD_FOLDER
    folder.mkdir(parents=True)
    source = pdk.root() / CARD_FOLDER
    shutil.copy(source / "models_global.spice", folder)
    text = (source / "models_fet.spice").read_text()
    assert text.count(NFET_DELVTO) == 1
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder, text


def test_narrow_factor_from_the_card(card_copy):
    folder, text = card_copy
    (folder / "models_fet.spice").write_text(text)
    assert avt_fit.narrow_factor("sky130", "nfet") == pytest.approx((0.245, 0.965, 0.056, 0.999), rel=1e-12)
    with pytest.raises(avt_fit.AvtError, match="kit sky130 has no narrow-finger factor for pfet"):
        avt_fit.narrow_factor("sky130", "pfet")
    with pytest.raises(avt_fit.AvtError, match="kit sg13g2 has no narrow-finger factor"):
        avt_fit.narrow_factor("sg13g2", "nfet")
    print("the copy gives the card's factor")


@pytest.mark.parametrize("garbled", [
    "+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+O.965)*(0.001*56/(w*l)+0.999)}",
    "+ delvto = {swx_vth*(0.008*8/l+0.992)}",
    "+ deltvo = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}",
])
def test_narrow_factor_of_a_garbled_card(card_copy, garbled):
    folder, text = card_copy
    (folder / "models_fet.spice").write_text(text.replace(NFET_DELVTO, garbled))
    with pytest.raises(avt_fit.AvtError, match="no narrow-finger factor .* in the delvto of sky130_fd_pr__nfet_01v8") as caught:
        avt_fit.narrow_factor("sky130", "nfet")
    print(f"'{garbled[:40]}...': {caught.value}")

    # reach it through the fit and the hand calculation too
    with pytest.raises(avt_fit.AvtError, match="no narrow-finger factor|no length factor"):
        avt_check.hand_sigma_mv("sky130", "nfet", 1.0, 8, 0.5)


def test_length_factor_of_a_garbled_card(card_copy):
    folder, text = card_copy
    (folder / "models_fet.spice").write_text(text.replace(NFET_DELVTO, NFET_DELVTO.replace("8/l+", "8/L+")))
    with pytest.raises(avt_fit.AvtError, match="no length factor \\(x\\*y/l\\+z\\) in the delvto of sky130_fd_pr__nfet_01v8"):
        avt_check.hand_sigma_mv("sky130", "nfet", 1.0, 8, 0.5)
    assert avt_check.hand_sigma_mv("sky130", "pfet", 1.0, 8, 0.5) == pytest.approx(math.sqrt(2) * 5.856 / 2)


def test_narrow_factor_of_a_missing_card(card_copy, monkeypatch, tmp_path):
    monkeypatch.setattr(avt_fit, "SKY130_CARD", str(tmp_path / "none.spice"))
    with pytest.raises(avt_fit.AvtError, match="none.spice: the card can't be read") as caught:
        avt_fit.narrow_factor("sky130", "nfet")
    print(f"missing card: {caught.value}")


def test_hand_sigma_with_the_fet_card_missing(card_copy):
    with pytest.raises(avt_fit.AvtError, match="models_fet.spice"):
        avt_check.hand_sigma_mv("sky130", "nfet", 1.0, 8, 0.5)


# compare the landed diff pair with the fit

def expected_sigmas(kit):
    """What the fit gives for each landed diff pair, written out from the fit's figures: {size: mV}."""
    fit = avt_fit.fit_at(fits_of(kit), "nfet", 0.5)
    cells = json.loads((ROOT / "build" / "params" / f"primitives_{kit}.json").read_text())["cells"]
    found = {}
    for size in avt_check.DIFF_PAIR_SIZES:
        cell = cells[f"diff_pair_{size}"]
        assert math.isclose(cell["l"], 0.5)
        factor = 1.0
        for term in fit["extra_terms"]:
            a, b, c, d = term["coefficients"]
            factor *= (a / cell["w"] + b) * (c / (cell["w"] * cell["l"]) + d) / (b * d)
        area = cell["w"] * cell["fingers"] * cell["l"]
        found[size] = math.sqrt((fit["a_vt_mv_um"] * factor) ** 2 / area + fit["floor_mv"] ** 2)
    return found


@pytest.mark.parametrize("kit", KITS)
def test_diff_pair_inside_the_band(kit):
    expected = expected_sigmas(kit)
    found = avt_check.diff_pair_check(kit, fits_of(kit), expected)
    for entry in found:
        print(f"{kit} {entry['cell']}: fit {entry['fitted_sigma_mv']:.4f} mV, band {entry['band_mv'][0]:.4f} to "
              f"{entry['band_mv'][1]:.4f} mV")
        size = entry["cell"].removeprefix("diff_pair_")
        assert entry["fitted_sigma_mv"] == pytest.approx(expected[size], rel=1e-12)
        assert entry["band_mv"] == pytest.approx(list(stats.sigma_band(expected[size], 40, 0.999)), rel=1e-12)


@pytest.mark.parametrize("kit", KITS)
def test_diff_pair_at_the_edges_of_the_band(kit):
    expected = expected_sigmas(kit)
    fits = fits_of(kit)
    for size, sigma in expected.items():
        low, high = stats.sigma_band(sigma, 40, 0.999)
        for edge in (low * (1 + 1e-9), high * (1 - 1e-9)):
            avt_check.diff_pair_check(kit, fits, expected | {size: edge})
        for edge in (low * (1 - 1e-9), high * (1 + 1e-9), sigma / 2, sigma * 2):
            with pytest.raises(avt_fit.AvtError, match=f"diff_pair_{size}: .* lies outside the 99.9% band") as caught:
                avt_check.diff_pair_check(kit, fits, expected | {size: edge})
            print(f"{kit}: {caught.value}")


# simulate the sweep's offset a second way

def servo_deck(bench):
    """The bench with pair xlong1's two NMOS gates each held by a servo at the sweep's current, and one op."""
    block = re.search(r"(?ms)^\.subckt avt_pairs .*?^\.ends", bench)[0]
    servoed = block.replace(".subckt avt_pairs VDD VSS MID GN GP", ".subckt avt_pairs_servo VDD VSS MID GA GB GP", 1)
    servoed = re.sub(r"(?m)^XMNA DNA GN ", "XMNA DNA GA ", servoed)
    servoed = re.sub(r"(?m)^XMNB DNB GN ", "XMNB DNB GB ", servoed)
    assert "\nXMNA DNA GA " in servoed and "\nXMNB DNB GB " in servoed
    text, count = re.subn(r"(?m)^xlong1 VDD GND MID GN GP (.*) avt_pairs ", r"xlong1 VDD GND MID GA GB GP \1 avt_pairs_servo ",
                          bench)
    assert count == 1

    # drop the sweep and append the servos
    text, count = re.subn(r"(?ms)^\.control$.*?^\.endc$", "", text)
    assert count == 1
    servos = [servoed,
              f"BGA GA GND V = 0.54 + 1e10*({SERVO_TARGET_A:g} + i(v.xlong1.vna))",
              f"BGB GB GND V = 0.54 + 1e10*({SERVO_TARGET_A:g} + i(v.xlong1.vnb))",
              ".control", "op", "let dvgs_mv = (v(ga) - v(gb)) * 1000", "echo servo_dvgs_mv = $&dvgs_mv",
              "let current_a = -i(v.xlong1.vna)", "echo servo_current_a = $&current_a", "echo servo_vgs_a = $&v(ga)",
              ".endc", ".end"]
    assert text.rstrip().endswith(".end")
    return text.rstrip()[:-len(".end")] + "\n".join(servos) + "\n"


def test_servo_agrees_with_the_sweep(tmp_path):
    kit = "sky130"
    path = ROOT / "build" / "benches" / kit / "avt.spice"
    assert path.is_file(), f"{path} is missing; make all writes it"
    bench = path.read_text()
    sizes = avt_fit.bench_sizes(bench)
    assert sizes["xlong1"] == (0.5, 1, 0.5)
    header = spice.header(kit, spice.corner(kit, "tt"), mismatch=True, seed=SERVO_SEED)

    # run the sweep once
    swept = spice.run(kit, "\n".join([f"* A_VT pair sweep, seed {SERVO_SEED}", *header, bench]), tmp_path / "sweep")
    sweep = avt_fit.parse_run(swept, sizes, SERVO_SEED)[("xlong1", "nfet")]

    # hold each gate at the sweep's current instead
    output = spice.run(kit, "\n".join([f"* A_VT pair servo, seed {SERVO_SEED}", *header, servo_deck(bench)]),
                       tmp_path / "servo")
    servo = dict(spice.figures(output))
    print(f"xlong1 nfet at seed {SERVO_SEED}: sweep {sweep['dvgs_mv']:.4f} mV at V_GS {sweep['vgs_a']:.6f} V, "
          f"servo {servo['servo_dvgs_mv']:.4f} mV at V_GS {servo['servo_vgs_a']:.6f} V, "
          f"{servo['servo_current_a'] * 1e6:.6f} uA")
    assert servo["servo_current_a"] == pytest.approx(SERVO_TARGET_A, rel=1e-4)
    assert abs(sweep["dvgs_mv"]) > 1.0
    assert servo["servo_dvgs_mv"] == pytest.approx(sweep["dvgs_mv"], abs=0.01)
    assert servo["servo_vgs_a"] == pytest.approx(sweep["vgs_a"], abs=1e-3)
