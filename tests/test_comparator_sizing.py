"""Preamplifier sizing tests"""

import json
import math
import subprocess
import sys
import time
from pathlib import Path

import pytest

from snalt import kits
from snalt.sizing import avt_fit, comparator, gmid, spice
from snalt.sizing.comparator import SizingError

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")

# Fingers at which the sizing loop stops adding quads
FINGER_CAP = 64 * comparator.QUAD

# Relative step past a limit
NUDGE = 1e-9


@pytest.fixture(scope="module")
def inputs(tmp_path_factory):
    """Fits and tables of each kit from the build, and the load's ohms per um from one sheet run: {kit: (...)}."""
    found = {}
    for kit in KITS:
        path = ROOT / "build" / "sizing" / kit / "avt.json"
        assert path.is_file(), f"{path} is missing; make all writes it"
        fits = json.loads(path.read_text())["fits"]
        tables = gmid.load(kit)
        start = time.monotonic()
        ohms = comparator.sheet(kit, comparator.PLAN[kit]["load_w_um"], tmp_path_factory.mktemp(f"sheet_{kit}"))
        print(f"{kit}: load ohms per um " + ", ".join(f"{name} {value:.2f}" for name, value in ohms.items())
              + f" in {time.monotonic() - start:.1f} s")
        found[kit] = (fits, tables, ohms)
    return found


def size(kit, inputs):
    return comparator.preamplifier(kit, *inputs[kit])


def budget_of(sized, name):
    return next(entry for entry in sized["budgets"] if entry["budget"] == name)


def replan(monkeypatch, kit, **changes):
    monkeypatch.setitem(comparator.PLAN, kit, comparator.PLAN[kit] | changes)


def refused(kit, inputs, name):
    with pytest.raises(SizingError, match=f"^budget '{name}' does not close") as caught:
        size(kit, inputs)
    print(f"{kit}: {caught.value}")


def run_command(*args):
    start = time.monotonic()
    done = subprocess.run([sys.executable, "-m", "snalt.sizing.comparator", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    print(f"comparator {args[0]}: exit {done.returncode} after {time.monotonic() - start:.1f} s: {done.stderr.strip()}")
    return done


# size as planned

@pytest.mark.parametrize("kit", KITS)
def test_sizing_closes(kit, inputs):
    sized = size(kit, inputs)
    pair = sized["input_pair"]
    print(f"{kit}: {pair['fingers']} x {pair['finger_w_um']:g} / {pair['l_um']:g} um, {sized['current_ua']:.2f} uA a side")
    names = [entry["budget"] for entry in sized["budgets"]]
    for name in ("input pair sigma", "preamplifier gain at tt", "output common mode at ss", "tail node at ss",
                 "cascode headroom at ss"):
        assert name in names
    for entry in sized["budgets"]:
        print(f"  {entry['budget']}: {entry['value']:.4f} {entry['unit']} (min {entry['min']}, max {entry['max']})")
        assert math.isfinite(entry["value"])
        assert entry["min"] is None or entry["value"] >= entry["min"]
        assert entry["max"] is None or entry["value"] <= entry["max"]


@pytest.mark.parametrize("kit", KITS)
def test_hand_calculation(kit, inputs):
    fits, _, ohms = inputs[kit]
    sized = size(kit, inputs)
    plan = comparator.PLAN[kit]
    pair, load = sized["input_pair"], sized["load"]
    current = sized["current_ua"] * 1e-6

    # rebuild the pair sigma from the fit, and miss it with one quad fewer
    fit = avt_fit.fit_at(fits, "nfet", 0.5)

    def sigma(fingers):
        factor = 1.0
        for term in fit["extra_terms"]:
            a, b, c, d = term["coefficients"]
            factor *= (a / pair["finger_w_um"] + b) * (c / (pair["finger_w_um"] * 0.5) + d) / (b * d)
        return math.sqrt((fit["a_vt_mv_um"] * factor) ** 2 / (pair["finger_w_um"] * fingers * 0.5) + fit["floor_mv"] ** 2)

    print(f"{kit}: sigma {sigma(pair['fingers']):.4f} mV at {pair['fingers']} fingers, "
          f"{sigma(pair['fingers'] - comparator.QUAD):.4f} mV at one quad fewer")
    assert pair["sigma_mv"] == pytest.approx(sigma(pair["fingers"]), rel=1e-12)
    assert pair["fingers"] == comparator.QUAD or sigma(pair["fingers"] - comparator.QUAD) > comparator.PAIR_SIGMA_MV

    # take the gain at tt from the plan's gm/Id, which the table's differs from by its interpolation
    by_hand = plan["gm_id"] * current * load["ohms_tt"]
    print(f"{kit}: gain at tt {sized['gain']['tt']:.5f}, by hand {by_hand:.5f}")
    assert sized["gain"]["tt"] == pytest.approx(by_hand, rel=1e-3)
    assert load["ohms_tt"] == pytest.approx(ohms["tt"] * load["l_um"], rel=1e-4)

    # drop the current across the load at ss
    vdd = spice.corner(kit, "ss")["vdd"]
    resistance = load["ohms"]["ss"]
    print(f"{kit}: output common mode at ss {sized['output_cm_v']['ss']:.5f} V, by hand "
          f"{vdd:g} - {current * 1e6:.3f} uA x {resistance:.1f} ohm = {vdd - current * resistance:.5f} V")
    assert resistance == pytest.approx(ohms["ss"] / ohms["tt"] * load["ohms_tt"], rel=1e-12)
    assert sized["output_cm_v"]["ss"] == pytest.approx(vdd - current * resistance, rel=1e-12)


# push each budget just past its limit

@pytest.mark.parametrize("kit", KITS)
def test_input_pair_sigma(kit, inputs, monkeypatch):
    fit = avt_fit.fit_at(inputs[kit][0], "nfet", 0.5)
    finger_w = comparator.PLAN[kit]["finger_w_um"]

    # ask just below and just above the sigma of the planned fingers
    planned = size(kit, inputs)["input_pair"]
    reached = avt_fit.sigma_dvt_mv(fit, finger_w * planned["fingers"], 0.5, finger_w)
    monkeypatch.setattr(comparator, "PAIR_SIGMA_MV", reached * (1 + NUDGE))
    assert size(kit, inputs)["input_pair"]["fingers"] == planned["fingers"]
    monkeypatch.setattr(comparator, "PAIR_SIGMA_MV", reached * (1 - NUDGE))
    assert size(kit, inputs)["input_pair"]["fingers"] == planned["fingers"] + comparator.QUAD

    # fail the budget itself, which happens only at the loop's finger cap
    capped = avt_fit.sigma_dvt_mv(fit, finger_w * FINGER_CAP, 0.5, finger_w)
    print(f"{kit}: {reached:.4f} mV at {planned['fingers']} fingers, {capped:.4f} mV at {FINGER_CAP}")
    monkeypatch.setattr(comparator, "PAIR_SIGMA_MV", capped * (1 + NUDGE))
    assert size(kit, inputs)["input_pair"]["fingers"] == FINGER_CAP
    monkeypatch.setattr(comparator, "PAIR_SIGMA_MV", capped * (1 - NUDGE))
    refused(kit, inputs, "input pair sigma")


@pytest.mark.parametrize("kit", KITS)
def test_output_common_mode_at_ss(kit, inputs, monkeypatch):
    reached = size(kit, inputs)["output_cm_v"]["ss"]
    replan(monkeypatch, kit, cm_ss_min_v=reached * (1 - NUDGE))
    size(kit, inputs)
    replan(monkeypatch, kit, cm_ss_min_v=reached * (1 + NUDGE))
    refused(kit, inputs, "output common mode at ss")


@pytest.mark.parametrize("kit", KITS)
def test_tail_node_at_ss(kit, inputs, monkeypatch):
    sized = size(kit, inputs)
    pair_vgs = comparator.PLAN[kit]["vcm_v"] - budget_of(sized, "tail node at ss")["value"]
    print(f"{kit}: pair V_GS at ss {pair_vgs:.5f} V")
    replan(monkeypatch, kit, vcm_v=pair_vgs + 1e-9)
    assert budget_of(size(kit, inputs), "tail node at ss")["value"] == pytest.approx(1e-9, abs=1e-12)
    replan(monkeypatch, kit, vcm_v=pair_vgs - 1e-9)
    refused(kit, inputs, "tail node at ss")


@pytest.mark.parametrize("kit", KITS)
def test_cascode_headroom_at_ss(kit, inputs, monkeypatch):
    reached = budget_of(size(kit, inputs), "cascode headroom at ss")["value"]
    monkeypatch.setattr(comparator, "HEADROOM_MIN_V", reached * (1 - NUDGE))
    size(kit, inputs)
    monkeypatch.setattr(comparator, "HEADROOM_MIN_V", reached * (1 + NUDGE))
    refused(kit, inputs, "cascode headroom at ss")


@pytest.mark.parametrize("kit", KITS)
def test_gain_at_tt(kit, inputs, monkeypatch):
    reached = size(kit, inputs)["gain"]["tt"]
    low, high = comparator.PLAN[kit]["gain"]
    original = comparator.density

    # The load is picked for the middle of the band at tt, so moving the band moves the gain with it. The gain can
    # leave the band only where the table's gm/Id at the pair's density is off the plan's, so scale that.
    def scaled(factor):
        def density(tables, device, length, corner, current_per_um):
            gm_id, vgs = original(tables, device, length, corner, current_per_um)
            return (gm_id * factor if corner == "tt" else gm_id), vgs
        return density

    for edge in (low, high):
        inside = 1 + NUDGE if edge == low else 1 - NUDGE
        monkeypatch.setattr(comparator, "density", scaled(edge / reached * inside))
        assert size(kit, inputs)["gain"]["tt"] == pytest.approx(edge, rel=1e-8)
        monkeypatch.setattr(comparator, "density", scaled(edge / reached * (2 - inside)))
        refused(kit, inputs, "preamplifier gain at tt")
    monkeypatch.setattr(comparator, "density", original)

    # move the band above the gain reached, and the gain follows it
    replan(monkeypatch, kit, gain=(reached + 0.2, reached + 0.4))
    moved = size(kit, inputs)["gain"]["tt"]
    print(f"{kit}: band moved to {reached + 0.2:.3f} to {reached + 0.4:.3f}, gain {moved:.4f}")
    assert moved == pytest.approx(reached + 0.3, rel=1e-3)


@pytest.mark.parametrize("kit", KITS)
def test_sigma_left_for_the_latch(kit, inputs, monkeypatch):
    reached = size(kit, inputs)["input_pair"]["sigma_mv"]
    monkeypatch.setattr(comparator, "TOTAL_SIGMA_MV", reached * (1 - NUDGE))
    with pytest.raises(SizingError, match="^budget 'sigma left for the latch"):
        size(kit, inputs)


# refuse bad fits

def test_nan_fit_fails(inputs):
    fits, tables, ohms = inputs["sky130"]
    spoiled = [fit | {"a_vt_mv_um": math.nan} for fit in fits]
    with pytest.raises(SizingError, match="input pair sigma"):
        sized = comparator.preamplifier("sky130", spoiled, tables, ohms)
        print(f"a NaN A_VT sized to {sized['input_pair']['fingers']} fingers, sigma {sized['input_pair']['sigma_mv']}")


def test_fit_without_its_figures_fails(inputs):
    _, tables, ohms = inputs["sg13g2"]
    with pytest.raises((SizingError, avt_fit.AvtError)):
        comparator.preamplifier("sg13g2", [{"device": "nfet", "l_um": 0.5}], tables, ohms)


def test_fit_of_another_length_fails(inputs):
    fits, tables, ohms = inputs["sg13g2"]
    with pytest.raises(avt_fit.AvtError, match="no A_VT fit of nfet at L = 0.5 um"):
        comparator.preamplifier("sg13g2", [fit for fit in fits if fit["l_um"] != 0.5], tables, ohms)


# run the command

def test_unknown_kit():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        comparator.plan("nokit")
    done = run_command("nokit")
    assert done.returncode == 1 and done.stderr.startswith("error: unknown kit 'nokit'")


@pytest.mark.parametrize("case, message", [("missing", "no A_VT fit, make it with python3 -m snalt.sizing.avt"),
                                           ("truncated", "not a readable A_VT fit"),
                                           ("no fits", "not a readable A_VT fit")])
def test_bad_fit_file_through_command(case, message, tmp_path):
    source = json.loads((ROOT / "build" / "sizing" / "sky130" / "avt.json").read_text())
    path = tmp_path / "avt.json"
    if case == "truncated":
        text = json.dumps(source)
        path.write_text(text[:len(text) // 3])
    elif case == "no fits":
        path.write_text(json.dumps({"kit": "sky130", "samples": 40}))
    out = tmp_path / "comparator.json"
    done = run_command("sky130", "--avt", path, "--out", out)
    assert done.returncode == 1
    assert done.stderr.startswith(f"error: {path}: {message}") and "Traceback" not in done.stderr
    assert not out.exists()


def test_saturation_takes_the_greater():
    thermal = 4 * comparator.BOLTZMANN_V_PER_K * (27 + 273.15)
    for gm_id in (2 / thermal * 0.9, 2 / thermal * 1.1):
        expected = max(2 / gm_id, thermal)
        print(f"gm/Id {gm_id:.3f} /V: 2/(gm/Id) {2 / gm_id:.4f} V, 4 kT/q {thermal:.4f} V, saturation "
              f"{comparator.saturation(gm_id, 27):.4f} V")
        assert comparator.saturation(gm_id, 27) == pytest.approx(expected, rel=1e-12)
