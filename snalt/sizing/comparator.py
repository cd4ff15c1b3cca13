"""Comparator sizing: the preamplifier, then the budgets that depend on the latch"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from snalt import kits, measure, pdk, schematics
from snalt.devices import for_kit
from snalt.sizing import avt_fit, gmid, latch_study, spice

# Offset split of the total 3.7 mV sigma, and the input pair's length
TOTAL_SIGMA_MV = 3.7
PAIR_SIGMA_MV = 2.5
PAIR_LENGTH_UM = 0.5
QUAD = 4
TAIL_SHARE = 2

# What each kit asks of the preamplifier. The pair runs at a fixed gm/Id in moderate inversion at tt, and the
# cascode has half the pair's fingers, to keep its drain overlap off the outputs. The loads are poly resistors of
# one body width, whose sheet resistance at each corner comes from the kit's own model.
PLAN = {
    "sky130": {"finger_w_um": 2.0, "gm_id": 15.0, "gain": (4.0, 5.0), "cm_ss_min_v": 1.1, "vcm_v": 0.9,
               "clock_hz": 500e6, "load_w_um": 1.41, "cascode_share": 2, "supply_budget_ua": 275.0},
    "sg13g2": {"finger_w_um": 2.0, "gm_id": 13.0, "gain": (3.0, 3.6), "cm_ss_min_v": 0.7, "vcm_v": 0.6,
               "clock_hz": 1e9, "load_w_um": 1.0, "cascode_share": 2, "supply_budget_ua": 375.0},
}

# Headroom left above the saturation voltages of the pair and cascode at ss, taken as the larger of
# 2/(gm/Id) and 4 kT/q
HEADROOM_MIN_V = 0.05
PROBE_LENGTH_UM = 20.0
BOLTZMANN_V_PER_K = 8.617333e-5


# Second step. The latch's own offset comes from 40 fixed seeds at each of ss, tt and ff, and each is referred to the
# input through the preamplifier's gain at the same corner; the worst of the three must fit the split. A full-scale
# input of the opposite sign in the previous cycle must leave less than half of the 1 mV signal unsettled when the
# latch evaluates, at ss where the loads are largest.
# The settling run's time constant is reported beside it but not held to a limit, because the residue is what the
# decision needs. The tail is checked at the slow and cold crossing: slow devices, the low supply and -40 C.
OFFSET_CORNERS = latch_study.CORNERS
OFFSET_SAMPLES = 40
SETTLING_CORNER = "ss"
RESIDUE_MAX = 0.5
TAIL_MIN_V = 0.1
TAIL_HOLD_MIN = 0.9
SUPPLY_CORNERS = latch_study.CORNERS


# Blocks of the chosen latch, whose sizes the study set on the chosen attempt's schematic, and the size fields of each
LATCH_BLOCKS = {"clock_buffer": ("wn1", "wp1", "wn2", "wp2"),
                "strongarm": ("wt", "wi", "li", "wl", "wx", "ll", "wr", "wrx"),
                "saff_output": ("win", "wip", "wsn", "wsp", "wdn", "wdp", "wkn", "wkp")}


# Latch sizes that depart from the chosen attempt's, which keep the 25 % margin on delay at ss with the drawn
# primitives' wiring (comparator layout review L2), though not on tau: a narrower clocked tail, wider precharge
# switches on the latch nodes, and the output stage's switching thresholds moved so that it starts while the latch
# nodes part
WIRED = {"sky130": {"strongarm": {"wt": 10.0, "wr": 1.4},
                    "saff_output": {"win": 0.42, "wip": 2.0, "wsn": 1.0, "wsp": 0.42}}}


class SizingError(RuntimeError):
    pass


def plan(kit_name):
    kits.load(kit_name)
    if kit_name not in PLAN:
        raise SizingError(f"no comparator plan for kit '{kit_name}'")
    return PLAN[kit_name]


def resistor_line(kit_name, width_um, length_um):
    """One load resistor between nodes a and b, as the project's netlists write it."""
    kit = kits.load(kit_name)
    devices = for_kit(kit)
    width, _ = devices.res_size(kit, width_um, length_um)
    model = devices.res_model(kit, width)
    if kit_name == "sky130":
        return f"XR1 a b 0 {model} L={length_um:g} mult=1 m=1"
    return f"XR1 a b 0 {model} w={width_um:g}u l={length_um:g}u m=1 b=0"


def sheet(kit_name, width_um, work):
    """Resistance in ohms of each um of load length at every corner, from one long resistor of the kit."""
    found = {}
    for name, at in spice.corners(kit_name).items():
        deck = "\n".join([f"* load resistor, {kit_name} at {name}", *spice.header(kit_name, at),
                          resistor_line(kit_name, width_um, PROBE_LENGTH_UM), "VA a 0 0.1", "VB b 0 0",
                          ".control", "op", "let ohms = 0.1 / abs(i(va))", "echo ohms = $&ohms", ".endc", ".end"])
        figures = dict(spice.figures(spice.run(kit_name, deck, Path(work) / f"sheet_{name}")))
        if not math.isfinite(figures.get("ohms", math.nan)) or figures["ohms"] <= 0:
            raise SizingError(f"the load resistor printed no resistance at {name}")
        found[name] = figures["ohms"] / PROBE_LENGTH_UM
    return found


def density(tables, device, length, corner, current_per_um):
    """gm/Id and V_GS of a device at a current density, from its table."""
    entry = gmid.find(tables, device, length, corner)
    currents = np.array(entry["id_per_um"])
    if not currents[0] < current_per_um < currents[-1]:
        raise SizingError(f"{current_per_um:.3g} A/um lies outside the {device} table at {corner}")
    vgs = float(np.interp(math.log(current_per_um), np.log(np.maximum(currents, 1e-30)), entry["vgs"]))
    point = gmid.at(tables, device, length, corner, vgs=vgs)
    return point["gm_id"], vgs


def check(budgets, name, value, low=None, high=None, unit=""):
    """Record one budget, and raise SizingError when it does not close."""
    budgets.append({"budget": name, "value": value, "min": low, "max": high, "unit": unit})
    suffix = f" {unit}" if unit else ""
    if not math.isfinite(value):
        raise SizingError(f"budget '{name}' does not close: its value is {value}")
    if (low is not None and value < low) or (high is not None and value > high):
        bound = f"at least {low:g}" if low is not None and value < low else f"at most {high:g}"
        raise SizingError(f"budget '{name}' does not close: {value:.4g}{suffix}, {bound}{suffix}")


def saturation(gm_id, temp_c):
    return max(2 / gm_id, 4 * BOLTZMANN_V_PER_K * (temp_c + 273.15))


def preamplifier(kit_name, fits, tables, ohms_per_um):
    """Size the preamplifier; every budget is recorded, and the first that does not close raises SizingError."""
    choice = plan(kit_name)
    corners = spice.corners(kit_name)
    fit = avt_fit.fit_at(fits, "nfet", PAIR_LENGTH_UM)
    try:
        avt_fit.sigma_dvt_mv(fit, 1.0, PAIR_LENGTH_UM, 1.0)
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"the A_VT fit of nfet at L = {PAIR_LENGTH_UM:g} um lacks a readable field ({error})") from None
    budgets = []

    def budget(name, value, low=None, high=None, unit=""):
        check(budgets, name, value, low, high, unit)

    # input pair: the fewest quads of fingers whose pair sigma is within its share
    finger_w = choice["finger_w_um"]
    fingers = QUAD
    while avt_fit.sigma_dvt_mv(fit, finger_w * fingers, PAIR_LENGTH_UM, finger_w) > PAIR_SIGMA_MV and fingers < 64 * QUAD:
        fingers += QUAD
    width = finger_w * fingers
    sigma = avt_fit.sigma_dvt_mv(fit, width, PAIR_LENGTH_UM, finger_w)
    budget("input pair sigma", sigma, high=PAIR_SIGMA_MV, unit="mV")
    left = TOTAL_SIGMA_MV ** 2 - sigma ** 2
    budget("sigma left for the latch, referred to the input", math.copysign(math.sqrt(abs(left)), left), low=0.0, unit="mV")

    # current at the pair's gm/Id at tt, and the load for the middle of the gain band
    tt = gmid.at(tables, "nfet", PAIR_LENGTH_UM, "tt", gm_id=choice["gm_id"])
    current = tt["id_per_um"] * width
    low_gain, high_gain = choice["gain"]
    load = (low_gain + high_gain) / 2 / (choice["gm_id"] * current)
    load_length = load / ohms_per_um["tt"]

    # gain and output common mode at every corner, with the tail current held by its mirror
    gains, common_modes = {}, {}
    for name, at in corners.items():
        gm_id, _ = density(tables, "nfet", PAIR_LENGTH_UM, name, current / width)
        resistance = ohms_per_um[name] * load_length
        gains[name] = gm_id * current * resistance
        common_modes[name] = at["vdd"] - current * resistance
    budget("preamplifier gain at tt", gains["tt"], low=low_gain, high=high_gain)
    budget("output common mode at ss", common_modes["ss"], low=choice["cm_ss_min_v"], unit="V")

    # cascode with a share of the pair's fingers, and the headroom of both at ss
    cascode_fingers = fingers // choice["cascode_share"]
    cascode_width = finger_w * cascode_fingers
    ss = corners["ss"]
    pair_gm_id, pair_vgs = density(tables, "nfet", PAIR_LENGTH_UM, "ss", current / width)
    cascode_gm_id, cascode_vgs = density(tables, "nfet", PAIR_LENGTH_UM, "ss", current / cascode_width)
    source = choice["vcm_v"] - pair_vgs
    pair_saturation = saturation(pair_gm_id, ss["temp"])
    cascode_saturation = saturation(cascode_gm_id, ss["temp"])
    headroom = common_modes["ss"] - source - pair_saturation - cascode_saturation
    budget("tail node at ss", source, low=0.0, unit="V")
    budget("cascode headroom at ss", headroom, low=HEADROOM_MIN_V, unit="V")

    # cascode gate at tt, the pair's drain one saturation voltage and half the headroom above its source
    pair_gm_id_tt, pair_vgs_tt = density(tables, "nfet", PAIR_LENGTH_UM, "tt", current / width)
    cascode_gm_id_tt, cascode_vgs_tt = density(tables, "nfet", PAIR_LENGTH_UM, "tt", current / cascode_width)
    drain = choice["vcm_v"] - pair_vgs_tt + saturation(pair_gm_id_tt, corners["tt"]["temp"]) + headroom / 2
    return {
        "kit": kit_name, "block": "comparator", "step": "preamplifier",
        "input_cm_v": choice["vcm_v"], "clock_hz": choice["clock_hz"],
        "input_pair": {"finger_w_um": finger_w, "fingers": fingers, "w_um": width, "l_um": PAIR_LENGTH_UM,
                       "area_um2": width * PAIR_LENGTH_UM, "sigma_mv": sigma, "gm_id_tt": choice["gm_id"],
                       "vgs_tt_v": pair_vgs_tt},
        "current_ua": current * 1e6, "tail_current_ua": TAIL_SHARE * current * 1e6,
        "load": {"w_um": choice["load_w_um"], "l_um": round(load_length, 3), "ohms_tt": load,
                 "ohms": {name: ohms_per_um[name] * load_length for name in corners}},
        "cascode": {"finger_w_um": finger_w, "fingers": cascode_fingers, "w_um": cascode_width,
                    "l_um": PAIR_LENGTH_UM, "gate_tt_v": drain + cascode_vgs_tt, "gm_id_tt": cascode_gm_id_tt},
        "gain": gains, "output_cm_v": common_modes, "budgets": budgets,
        "sources": {"avt_fit": f"nfet at L = {PAIR_LENGTH_UM:g} um, A_VT {fit['a_vt_mv_um']:.3f} mV um",
                    "gm_id_tables": "nfet at L = 0.5 um, every corner of the locked limits"},
    }


def latch_sizes(kit_name, path=None, wired=True):
    """Sizes in um of each block of the chosen latch, read from the instances of the chosen attempt's schematic, with
    the kit's sizes for the drawn wiring in place unless wired is false."""
    kit = kits.load(kit_name)
    path = Path(path) if path else latch_study.SOURCE / kit.NAME / "study" / f"{latch_study.CHOSEN}.sch"
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: the chosen latch's schematic can't be read ({error.strerror})") from None
    sizes = {}
    for block, fields in LATCH_BLOCKS.items():
        found = re.findall(rf"^C \{{{block}\.sym\}} [-\d. ]+\{{name=\w+ ([^}}]*)\}}", text, re.MULTILINE)
        if len(found) != 1:
            raise SizingError(f"{path}: expected one instance of {block}, found {len(found)}")
        values = dict(pair.split("=", 1) for pair in found[0].split() if "=" in pair)
        try:
            sizes[block] = {field: float(values[field]) for field in fields}
        except (KeyError, ValueError) as error:
            raise SizingError(f"{path}: {block} has no readable size {error}") from None
        if not all(value > 0 for value in sizes[block].values()):
            raise SizingError(f"{path}: {block} has a size that is not positive")
    if wired:
        for block, fields in WIRED.get(kit.NAME, {}).items():
            sizes[block].update(fields)
    return sizes


def latch_figures(kit_name, sized, work, workers):
    """Simulate the chosen latch behind the sized preamplifier: everything the second step's budgets need."""
    attempt = latch_study.Attempt(kit_name, latch_study.CHOSEN, sized, work / "latch",
                                  resize=WIRED.get(kits.load(kit_name).NAME))
    samples = latch_study.latch_offsets(attempt, OFFSET_CORNERS, OFFSET_SAMPLES, workers)
    settled = latch_study.settling(attempt, SETTLING_CORNER)
    currents = {corner: latch_study.supply(attempt, corner, 0.0) * 1e6 for corner in SUPPLY_CORNERS}
    slow, typical = latch_study.bias(attempt, "ss"), latch_study.bias(attempt, "tt")
    cold = latch_study.bias(attempt, latch_study.CROSSING)
    return {"attempt": attempt.name,
            "offset": {corner: latch_study.offset_summary(samples[corner]) for corner in OFFSET_CORNERS},
            "settling": settled,
            "supply_ua": currents, "bias_ss": slow, "bias_tt": typical, "bias_cold": cold}


def latch_budgets(kit_name, sized, figures):
    """Close the budgets that depend on the chosen latch; the first that does not close raises SizingError."""
    choice = plan(kit_name)
    budgets = list(sized["budgets"])
    try:
        offsets = {corner: {name: summary[name] for name in ("sigma_mv", "mean_mv", "samples", "clipped")}
                   for corner, summary in figures["offset"].items()}
        referred_by_corner = {corner: offset["sigma_mv"] / sized["gain"][corner] for corner, offset in offsets.items()}
        residue, load_tau_ps = figures["settling"]["residue"], figures["settling"]["tau_s"] * 1e12
        currents = dict(figures["supply_ua"])
        output_cm = figures["bias_ss"]["output_cm_v"]
        tail_v, tail_ua, tail_tt_ua = (figures["bias_cold"]["tail_v"], figures["bias_cold"]["tail_ua"],
                                       figures["bias_tt"]["tail_ua"])
        left = next(entry["value"] for entry in budgets
                    if entry["budget"] == "sigma left for the latch, referred to the input")
        pair_sigma = sized["input_pair"]["sigma_mv"]
    except (KeyError, TypeError, AttributeError, StopIteration) as error:
        raise SizingError(f"the latch figures or the first step's results lack a field ({error!r})") from None
    if not referred_by_corner:
        raise SizingError("the latch figures hold no offset of any corner")

    # offset split at the corner where the latch's share is largest
    worst_offset = max(referred_by_corner, key=referred_by_corner.get)
    referred = referred_by_corner[worst_offset]
    check(budgets, f"latch sigma referred to the input, worst corner ({worst_offset})", referred, high=left, unit="mV")
    total = math.hypot(pair_sigma, referred)
    check(budgets, "total sigma", total, high=TOTAL_SIGMA_MV, unit="mV")

    # preamplifier settling after a full-scale input
    check(budgets, "residue of the 1 mV signal after a full-scale input, ss", residue, high=RESIDUE_MAX)

    # supply current at its worst corner
    worst = max(currents, key=currents.get)
    check(budgets, f"supply current, worst corner ({worst})", currents[worst], high=choice["supply_budget_ua"],
          unit="uA")

    # output common mode at ss, and the tail at the slow and cold crossing
    check(budgets, "output common mode at ss, simulated", output_cm, low=choice["cm_ss_min_v"], unit="V")
    check(budgets, "tail node at the slow and cold crossing", tail_v, low=TAIL_MIN_V, unit="V")
    check(budgets, "tail current at the slow and cold crossing, against tt", tail_ua / tail_tt_ua, low=TAIL_HOLD_MIN)

    latch = {"attempt": figures["attempt"], "offsets": offsets, "worst_offset_corner": worst_offset,
             "referred_sigma_mv": referred, "total_sigma_mv": total, "settling_residue": residue,
             "load_tau_ps": load_tau_ps, "supply_ua": currents, "output_cm_ss_v": output_cm, "tail_cold_v": tail_v,
             "tail_cold_ua": tail_ua, "tail_tt_ua": tail_tt_ua}
    return sized | {"step": "latch", "latch": latch, "budgets": budgets, "latch_sizes": latch_sizes(kit_name)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snalt.sizing.comparator",
                                     description="size the comparator from the A_VT fit, the gm/Id tables and the chosen latch")
    parser.add_argument("kit")
    parser.add_argument("--avt", help="A_VT fit (default build/sizing/<kit>/avt.json)")
    parser.add_argument("--gmid", help="gm/Id tables (default build/sizing/<kit>/gmid.json)")
    parser.add_argument("--out", help="parameter file (default build/params/comparator_<kit>.json)")
    parser.add_argument("--preamplifier-only", action="store_true", help="stop after the first step")
    args = parser.parse_args(argv)
    try:
        plan(args.kit)
        work = spice.ROOT / "build" / "sizing" / args.kit
        fit_path = Path(args.avt) if args.avt else work / "avt.json"
        try:
            fits = json.loads(fit_path.read_text())["fits"]
        except FileNotFoundError:
            raise SizingError(f"{fit_path}: no A_VT fit, make it with python3 -m snalt.sizing.avt {args.kit}") from None
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise SizingError(f"{fit_path}: not a readable A_VT fit ({error})") from None
        tables = gmid.load(args.kit, args.gmid)
        ohms = sheet(args.kit, plan(args.kit)["load_w_um"], work / "runs")
        sized = preamplifier(args.kit, fits, tables, ohms)
        if not args.preamplifier_only:
            sized = latch_budgets(args.kit, sized, latch_figures(args.kit, sized, work, spice.workers()))
        out = Path(args.out) if args.out else spice.ROOT / "build" / "params" / f"comparator_{args.kit}.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(sized, indent=2) + "\n")
        pair, load = sized["input_pair"], sized["load"]
        print(f"comparator: {args.kit} input pair {pair['fingers']} x {pair['finger_w_um']:g} / {pair['l_um']:g} um, "
              f"sigma {pair['sigma_mv']:.2f} mV, {sized['current_ua']:.1f} uA a side, load {load['ohms_tt'] / 1e3:.2f} kOhm "
              f"({load['w_um']:g} x {load['l_um']:g} um), gain {sized['gain']['tt']:.2f} at tt, "
              f"output common mode {sized['output_cm_v']['ss']:.3f} V at ss")
        if "latch" in sized:
            latch = sized["latch"]
            worst = latch["worst_offset_corner"]
            print(f"comparator: {args.kit} latch {latch['attempt']}: own sigma "
                  + ", ".join(f"{corner} {offset['sigma_mv']:.2f}" for corner, offset in latch["offsets"].items())
                  + f" mV, worst at the input {latch['referred_sigma_mv']:.2f} mV ({worst}), "
                  f"total {latch['total_sigma_mv']:.2f} mV; "
                  f"settling residue {latch['settling_residue']:.3f}, load tau {latch['load_tau_ps']:.1f} ps at ss; "
                  f"supply " + ", ".join(f"{corner} {value:.1f}" for corner, value in latch["supply_ua"].items())
                  + f" uA; tail {latch['tail_cold_v']:.3f} V and {latch['tail_cold_ua']:.1f} uA at the slow and cold "
                  f"crossing ({latch['tail_tt_ua']:.1f} uA at tt)")
        print(f"comparator: wrote {out}")
    except (kits.KitError, pdk.PdkError, SizingError, gmid.GmIdError, spice.SpiceError, avt_fit.AvtError,
            latch_study.StudyError, schematics.SchematicError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
