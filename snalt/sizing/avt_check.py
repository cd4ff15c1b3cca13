"""Cross-checks of the A_VT fit"""

import math
import re
from pathlib import Path

import numpy as np

from snalt import kits, params, pdk
from snalt.sizing import spice, stats
from snalt.sizing.avt_fit import (ANALOG_LENGTH_UM, MISFIT, SAMPLES, AvtError, fit_at, narrow_factor, sigma_dvt_mv,
                                  sky130_delvto)

# Size of each hand calculation: one device of 8 fingers of 1 um at the analog length
HAND_FINGER_W_UM = 1.0
HAND_FINGERS = 8

# Seeds of the diff pair run, apart from those of the sweep
DIFF_PAIR_SEED = 1001
DIFF_PAIR_SIZES = ("s", "m", "l")

SKY130_GLOBALS = "libs.tech/combined/continuous/models_global.spice"
SG13G2_MISMATCH = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
SKY130_LENGTH_FACTOR = re.compile(r"\(([\d.]+)\*([\d.]+)/l\+([\d.]+)\)")


def card_parameter(path, name):
    """One numeric .param of a model file, in the file's units."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AvtError(f"{path}: the card can't be read ({error.strerror})") from None
    match = re.search(rf"(?m)^\+?\s*(?:\.param\s+)?{re.escape(name)}\s*=\s*\{{?\s*({spice.NUMBER})(?![\w.])", text)
    if not match:
        raise AvtError(f"{path}: no readable number for parameter {name}")
    return float(match[1])


def sky130_length_factor(device):
    """The card's factor (x*y/l + z) on the nfet threshold mismatch; the pfet's mismatch term has none."""
    if device == "pfet":
        return lambda length: 1.0
    path, model, delvto = sky130_delvto(device)
    factor = SKY130_LENGTH_FACTOR.search(delvto)
    if not factor:
        raise AvtError(f"{path}: no length factor (x*y/l+z) in the delvto of {model}")
    slope, offset = float(factor[1]) * float(factor[2]), float(factor[3])
    return lambda length: slope / length + offset


def hand_sigma_mv(kit_name, device, finger_w_um, fingers, l_um):
    """Pair sigma of ΔVT in mV from the card's threshold term alone, at one size.

    SG13G2 gives each device delvto_mm/sqrt(W L) and SKY130 sw_mm_vth0/sqrt(W L), with the nfet's length and
    narrow-finger factors. A pair has sqrt(2) times a device.
    """
    area = finger_w_um * fingers * l_um
    if kit_name == "sg13g2":
        model = "nmos" if device == "nfet" else "pmos"
        device_mv_um = card_parameter(pdk.kit_file("sg13g2", SG13G2_MISMATCH), f"sg13g2_lv_{model}_delvto_mm") * 1000
        return math.sqrt(2) * device_mv_um / math.sqrt(area)
    if kit_name != "sky130":
        raise AvtError(f"no hand calculation for kit '{kit_name}'")
    model = kits.load(kit_name).DEVICES[device]
    device_mv_um = card_parameter(pdk.kit_file("sky130", SKY130_GLOBALS), f"sw_mm_vth0_{model}") * 1000
    factor = sky130_length_factor(device)(l_um)
    if device == "nfet":
        a, b, c, d = narrow_factor(kit_name, device)
        factor *= (a / finger_w_um + b) * (c / (finger_w_um * l_um) + d)
    return math.sqrt(2) * device_mv_um * factor / math.sqrt(area)


def hand_checks(kit_name, fits):
    """Compare each device type's fit with the card at one size; the two must agree within the fit's own error."""
    limit = stats.normal_quantile(0.5 + MISFIT / 2)
    found = []
    for device in ("nfet", "pfet"):
        fit = fit_at(fits, device, ANALOG_LENGTH_UM)
        width = HAND_FINGER_W_UM * HAND_FINGERS
        fitted = sigma_dvt_mv(fit, width, ANALOG_LENGTH_UM, HAND_FINGER_W_UM)
        hand = hand_sigma_mv(kit_name, device, HAND_FINGER_W_UM, HAND_FINGERS, ANALOG_LENGTH_UM)
        allowed = limit * fitted * fit["a_vt_se_mv_um"] / fit["a_vt_mv_um"]
        entry = {"device": device, "l_um": ANALOG_LENGTH_UM, "w_um": width, "fingers": HAND_FINGERS,
                 "hand_sigma_mv": hand, "fitted_sigma_mv": fitted, "allowed_mv": allowed}
        print(f"avt check: {kit_name} {device} W = {width:g} um L = {ANALOG_LENGTH_UM:g} um: card {hand:.3f} mV, "
              f"fit {fitted:.3f} mV, allowed difference {allowed:.3f} mV")
        if abs(fitted - hand) > allowed:
            raise AvtError(f"{kit_name} {device}: the fit gives {fitted:.3f} mV and the card {hand:.3f} mV at W = {width:g} um, "
                           f"L = {ANALOG_LENGTH_UM:g} um, more than {allowed:.3f} mV apart")
        found.append(entry)
    return found


def diff_pair_sigmas(kit_name, work, seeds, workers):
    """Sigma of ΔV_GS in mV of each landed diff pair size over fixed-seed mismatch samples."""
    bench = spice.ROOT / "build" / "benches" / kit_name / "avt_diff_pair.spice"
    cells = [spice.ROOT / "build" / "netlist" / kit_name / f"diff_pair_{size}.spice" for size in DIFF_PAIR_SIZES]
    for path in [bench, *cells]:
        if not path.is_file():
            raise AvtError(f"{path} is missing; run make first")
    text = "".join(path.read_text() for path in cells) + bench.read_text()
    at = spice.corner(kit_name, "tt")
    jobs = [(kit_name, "\n".join([f"* diff pair mismatch, {kit_name}, seed {seed}",
                                  *spice.header(kit_name, at, mismatch=True, seed=seed), text]),
             Path(work) / f"diff_pair_seed_{seed}") for seed in seeds]
    print(f"avt check: {len(jobs)} runs of {bench} at tt")
    values = {size: [] for size in DIFF_PAIR_SIZES}
    for seed, stdout in zip(seeds, spice.run_many(jobs, workers)):
        cell, found = None, {}
        for line in stdout.splitlines():
            if match := re.fullmatch(r"\s*cell diff_pair_(\w+)\s*", line):
                cell = match[1]
            elif match := re.fullmatch(r"\s*dvgs_mv = (\S+)\s*", line):
                try:
                    found[cell] = float(match[1])
                except ValueError:
                    raise AvtError(f"seed {seed}: diff_pair_{cell} printed an unreadable dvgs_mv '{match[1]}'") from None
        for size in DIFF_PAIR_SIZES:
            if size not in found or not math.isfinite(found[size]):
                raise AvtError(f"seed {seed}: diff_pair_{size} printed no dvgs_mv")
            values[size].append(found[size])
    return {size: float(np.std(samples, ddof=1)) for size, samples in values.items()}


def diff_pair_check(kit_name, fits, sigmas):
    """Each diff pair sigma must lie in the 99.9 % band of a 40-sample sigma about what the fit gives."""
    table = params.load(spice.ROOT / "build" / "params" / f"primitives_{kit_name}.json")["cells"]
    found = []
    for size, measured in sigmas.items():
        cell = table[f"diff_pair_{size}"]
        fit = fit_at(fits, "nfet", cell["l"])
        expected = sigma_dvt_mv(fit, cell["w"] * cell["fingers"], cell["l"], cell["w"])
        low, high = stats.sigma_band(expected, SAMPLES, MISFIT)
        print(f"avt check: {kit_name} diff_pair_{size}: {measured:.3f} mV over {SAMPLES} samples, "
              f"fit {expected:.3f} mV, band {low:.3f} to {high:.3f} mV")
        found.append({"cell": f"diff_pair_{size}", "sigma_mv": measured, "fitted_sigma_mv": expected,
                      "band_mv": [low, high]})
        if not low <= measured <= high:
            raise AvtError(f"diff_pair_{size}: {measured:.3f} mV over {SAMPLES} samples lies outside the {MISFIT:.1%} "
                           f"band {low:.3f} to {high:.3f} mV of the fit")
    return found


def run(kit_name, fits, work):
    seeds = list(range(DIFF_PAIR_SEED, DIFF_PAIR_SEED + SAMPLES))
    sigmas = diff_pair_sigmas(kit_name, Path(work) / "runs", seeds, spice.workers())
    return {"hand": hand_checks(kit_name, fits), "diff_pair": diff_pair_check(kit_name, fits, sigmas),
            "diff_pair_seeds": [seeds[0], seeds[-1]]}
