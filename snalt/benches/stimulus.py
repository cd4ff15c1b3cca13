"""Comparator bench stimulus"""

import json
import math
from pathlib import Path

# Clock edges, and the simulator's largest step. The offset search takes a longer step, because at 10 ps every
# offset of six seeds at tt, ss and ff lay within one step of the search (125 uV) of its figure at 5 ps, in a third
# less time.
EDGE_S = 20e-12
MAX_STEP_S = 5e-12
OFFSET_MAX_STEP_S = 10e-12

# The search holds each decision this long before CLK falls, when every corner has decided, and the next step of the
# input then has the rest of the period to settle before CLK rises again
SAMPLE_BEFORE_S = 250e-12
SAMPLE_WIDTH_S = 80e-12

# Offset search: wide enough to measure the half-W fault's offset of about 57 mV at tt, which a search clipped at its
# end on every sample would leave unmeasured, and fine enough for the servo check
OFFSET_RANGE_V = 128e-3
OFFSET_STEPS = 11

# Trip search ahead of the clocked patterns: narrow, so that the smallest overdrive of the regeneration bench stays
# well above its resolution
TRIP_RANGE_V = 4e-3
TRIP_STEPS = 13

# Regeneration: each decision of the trip search and of the overdrives is the first from reset, in a run of its own,
# so that no decision before it steers it. CLK rises one edge after the start, and the run ends as CLK starts to fall,
# one evaluation phase later. Its step is finer than the other benches', because at ss tau came out 39.94, 40.10, 40.12
# and 40.12 ps with steps of 5, 2, 1 and 0.5 ps, against the 40 ps limit.
REGENERATION_DELAY_S = EDGE_S
REGENERATION_MAX_STEP_S = 2e-12

# Patterns about the trip point
DELAY_V = 1e-3
DELAY_ALTERNATING = 6
FULL_SCALE_V = 0.2
OVERDRIVE_V = 10e-3
OVERDRIVE_FACTOR = math.sqrt(10)
OVERDRIVES = 8
KICK_CYCLES = 4
SUPPLY_WARM_UP = 2
SUPPLY_PERIODS = 20

# Noise: one decision a period against a ramp over NOISE_SPAN estimated sigmas either side, as many decisions as give
# the fit a relative error of NOISE_ERROR. The noise sources are Gaussian draws held for a step each: the latch's
# for NOISE_STEP_S, short against its regeneration time constant, and the input's for NOISE_INPUT_STEP_S, short
# against the preamplifier's. ngspice's trnoise draws differ from run to run whatever the seed, so the sources are
# trrandom, which repeats its draws for a seed.
NOISE_SPAN = 2.0
NOISE_ERROR = 0.05
NOISE_STEP_S = 20e-12
NOISE_INPUT_STEP_S = 50e-12
NOISE_MAX_STEP_S = 10e-12
NOISE_SEED = 4001
DENSITY_FROM_HZ = 1e5
DENSITY_TO_HZ = 1e11

# Devices whose operating point at the latch's balanced point sets the latch noise and the estimate's capacitance:
# the pair driving LN from LP, the reset switch on LN, the input device under LN's NMOS, and the gates on LN
BALANCE_DEVICES = {"drive_n": ("x2.xmn1", "nfet"), "drive_p": ("x2.xmx1", "pfet"), "reset": ("x2.xmr1", "pfet"),
                   "input": ("x2.xmi1", "nfet"), "gate_n": ("x2.xmn2", "nfet"), "gate_p": ("x2.xmx2", "pfet"),
                   "inverter_n": ("x3.xmin1", "nfet"), "inverter_p": ("x3.xmip1", "pfet")}
BALANCE_QUANTITIES = ("gm", "gds", "gmbs", "cgg", "cgso", "cgdo", "cgbo", "capbd", "cdd")

CLOCKED = ("delay", "regeneration", "kickback", "supply")
PATTERNED = ("delay", "kickback", "supply")
BENCHES = ("offset", *CLOCKED, "noise", "noise_density")


class StimulusError(RuntimeError):
    pass


def spice_number(value):
    return f"{value:.6g}"


def overdrives():
    return [OVERDRIVE_V / OVERDRIVE_FACTOR ** index for index in range(OVERDRIVES)]


def pattern(bench):
    """Levels about the trip point, one a period, and the sign that each measured cycle must decide, by the index
    of the cycle in the pattern."""
    if bench == "delay":
        # alternating 1 mV, then 1 mV after a full-scale input of the opposite sign; the first cycle warms up
        levels = [DELAY_V * (1 if index % 2 == 0 else -1) for index in range(DELAY_ALTERNATING)]
        levels += [-FULL_SCALE_V, DELAY_V, FULL_SCALE_V, -DELAY_V]
        measured = {index: (1 if levels[index] > 0 else -1) for index in range(1, DELAY_ALTERNATING)}
        measured |= {DELAY_ALTERNATING + 1: 1, DELAY_ALTERNATING + 3: -1}
        return levels, measured
    if bench == "kickback":
        levels = [-DELAY_V] * KICK_CYCLES + [DELAY_V] * KICK_CYCLES
        return levels, {index: (1 if level > 0 else -1) for index, level in enumerate(levels) if index > 0}
    if bench == "supply":
        levels = [DELAY_V * (1 if index % 2 == 0 else -1) for index in range(SUPPLY_WARM_UP + SUPPLY_PERIODS)]
        return levels, {index: (1 if levels[index] > 0 else -1) for index in range(1, len(levels))}
    raise StimulusError(f"no pattern for bench '{bench}'")


def regeneration_runs():
    """The runs from reset of the regeneration bench that are measured: each overdrive below and above the trip point,
    from the largest down."""
    return [{"file": f"regeneration_{2 * index + side}.txt", "overdrive_v": overdrive, "sign": sign}
            for index, overdrive in enumerate(overdrives()) for side, sign in enumerate((-1, 1))]


def regeneration_lines(runs, stop):
    """Control lines of the measured runs, each from reset at its level about the trip point that the search left."""
    lines = []
    for run in runs:
        operator = "+" if run["sign"] > 0 else "-"
        lines += [f"let level = trip {operator} {spice_number(run['overdrive_v'])}", "alter vd dc = level",
                  f"tran 1p {spice_number(stop)} 0 {spice_number(REGENERATION_MAX_STEP_S)}",
                  f"wrdata {run['file']} v(clk) v(outp) v(outn) v(xdut.lp) v(xdut.ln) v(d)", "destroy all"]
    return lines


def search(bench):
    """Range and steps of the successive-approximation search that a bench starts with."""
    if bench == "offset":
        return OFFSET_RANGE_V, OFFSET_STEPS
    if bench in CLOCKED:
        return TRIP_RANGE_V, TRIP_STEPS
    if bench in ("noise", "noise_density"):
        return 0.0, 0
    raise StimulusError(f"no bench '{bench}'")


def weights(search_range, steps):
    """Input step of each decision of the search: a decision that the input lies above the trip point lowers it."""
    return [-search_range / 2 ** (step + 1) for step in range(steps)]


def search_lines(search_range, steps, period):
    """SPICE lines of the search: each decision is held on a capacitor of its own, and X sums the held steps."""
    lines = ["* successive-approximation search, one decision a period",
             "BDEC dec 0 V = tanh(10 * (V(outp) - V(outn)))"]
    terms = []
    for step, weight in enumerate(weights(search_range, steps)):
        moment = (step + 1) * period - SAMPLE_BEFORE_S
        lines += [f"VS{step} s{step} 0 PULSE(0 1 {spice_number(moment)} 10p 10p {spice_number(SAMPLE_WIDTH_S)} 1)",
                  f"BH{step} 0 h{step} I = 0.1 * (V(dec) - V(h{step})) * V(s{step})",
                  f"CH{step} h{step} 0 1p",
                  f"RH{step} h{step} 0 1T"]
        terms.append(f"{spice_number(weight)} * V(h{step})")
    lines.append(f"BX x 0 V = {' + '.join(terms)}")
    return lines


def pwl(levels, start_cycle, period):
    """Points of a source at 0 V through the search, then holding one level a period, each set one edge after CLK
    falls."""
    points = [(0.0, 0.0)]
    previous = 0.0
    for index, level in enumerate(levels):
        moment = (start_cycle + index) * period
        points += [(moment, previous), (moment + EDGE_S, level)]
        previous = level
    points.append(((start_cycle + len(levels)) * period, previous))
    return " ".join(f"{spice_number(moment)} {spice_number(level)}" for moment, level in points)


def noise_decisions(error=None, span=None, points=4001):
    """Decisions that give a Gaussian fitted to the fraction of ones the relative error asked of its sigma, with the
    inputs spread evenly over span sigmas either side of the mean: the inverse of the Fisher information of sigma,
    whose mean over the ramp is that of phi(z)^2 z^2 / (Phi(z) (1 - Phi(z)))."""
    error = NOISE_ERROR if error is None else error
    span = NOISE_SPAN if span is None else span
    if not 0 < error < 1 or not span > 0:
        raise StimulusError(f"the noise error must lie between 0 and 1 and the span be positive, got {error}, {span}")
    total = 0.0
    for index in range(points):
        z = -span + 2 * span * index / (points - 1)
        density = math.exp(-z * z / 2) / math.sqrt(2 * math.pi)
        below = 0.5 * math.erfc(-z / math.sqrt(2))
        total += density * density * z * z / (below * (1 - below))
    return math.ceil(1 / (error * error * total / points))


def balance_vectors():
    """Operating-point vectors of the balanced point, and the lines that print each as role_quantity."""
    saves, prints = [], []
    for role, (device, kind) in BALANCE_DEVICES.items():
        for quantity in BALANCE_QUANTITIES:
            vector = f"@m.xdut.{device}.msky130_fd_pr__{kind}_01v8[{quantity}]"
            saves.append(vector)
            prints += [f"let {role}_{quantity} = {vector}", f"echo {role}_{quantity} = $&{role}_{quantity}"]
    return saves, prints


def description(bench, period, cload):
    """What the deck of a bench does and what its measurement reads: written beside the deck as JSON."""
    search_range, steps = search(bench)
    found = {"bench": bench, "period_s": period, "edge_s": EDGE_S, "cload_f": cload, "search_range_v": search_range,
             "search_steps": steps, "sample_before_s": SAMPLE_BEFORE_S}
    if bench == "regeneration":
        found |= {"clock_delay_s": REGENERATION_DELAY_S, "stop_s": REGENERATION_DELAY_S + period / 2,
                  "runs": regeneration_runs()}
    elif bench in PATTERNED:
        levels, measured = pattern(bench)
        found |= {"start_cycle": steps, "levels_v": levels, "measured": {str(index): sign for index, sign in measured.items()},
                  "stop_s": (steps + len(levels)) * period}
    elif bench == "offset":
        found["stop_s"] = steps * period
    elif bench in ("noise", "noise_density"):
        decisions = noise_decisions()
        found = {"bench": bench, "period_s": period, "edge_s": EDGE_S, "cload_f": cload, "decisions": decisions,
                 "span_sigmas": NOISE_SPAN, "error_asked": NOISE_ERROR, "noise_step_s": NOISE_STEP_S,
                 "noise_input_step_s": NOISE_INPUT_STEP_S,
                 "seed": NOISE_SEED, "stop_s": (decisions + 1) * period, "search_range_v": 0.0, "search_steps": 0,
                 "density_from_hz": DENSITY_FROM_HZ, "density_to_hz": DENSITY_TO_HZ}
    else:
        raise StimulusError(f"no bench '{bench}'")
    return found


def values(bench, period, vcm, cload):
    """Placeholders of a bench's schematic."""
    about = description(bench, period, cload)
    common = {"title": bench, "period": spice_number(period), "half": spice_number(period / 2),
              "high": spice_number(period / 2 - EDGE_S), "edge": spice_number(EDGE_S), "vcm": spice_number(vcm),
              "cload": spice_number(cload), "max_step": spice_number(MAX_STEP_S), "out": f"{bench}.txt"}
    if bench == "noise":
        return common | {"decisions": str(about["decisions"]), "ramp_time": spice_number(about["stop_s"]),
                         "noise_step": spice_number(NOISE_STEP_S), "noise_input_step": spice_number(NOISE_INPUT_STEP_S),
                         "noise_max_step": spice_number(NOISE_MAX_STEP_S),
                         "stop": spice_number(about["stop_s"] + 2 * EDGE_S)}
    if bench == "regeneration":
        return common | {"delay": spice_number(REGENERATION_DELAY_S), "stop": spice_number(about["stop_s"]),
                         "max_step": spice_number(REGENERATION_MAX_STEP_S),
                         "steps": str(about["search_steps"]), "first_step": spice_number(about["search_range_v"] / 2),
                         "range": f"{about['search_range_v'] * 1e3:g} mV",
                         "runs": "\n".join(regeneration_lines(about["runs"], about["stop_s"]))}
    if bench == "noise_density":
        saves, prints = balance_vectors()
        return common | {"saves": " ".join(saves), "prints": "\n".join(prints), "low": spice_number(DENSITY_FROM_HZ),
                         "high_frequency": spice_number(DENSITY_TO_HZ), "window_input": spice_number(DELAY_V),
                         "window_stop": spice_number(2 * period)}
    found = {"title": bench, "period": spice_number(period), "half": spice_number(period / 2),
             "high": spice_number(period / 2 - EDGE_S), "edge": spice_number(EDGE_S), "vcm": spice_number(vcm),
             "cload": spice_number(cload), "stop": spice_number(about["stop_s"] + 2 * EDGE_S), "max_step": spice_number(MAX_STEP_S),
             "search": "\n".join(search_lines(about["search_range_v"], about["search_steps"], period)),
             "out": f"{bench}.txt", "steps": str(about["search_steps"]),
             "range": f"{about['search_range_v'] * 1e3:g} mV"}
    if bench in PATTERNED:
        found["diff_pwl"] = pwl(about["levels_v"], about["start_cycle"], period)
        found["trip_read"] = spice_number(about["start_cycle"] * period)
    else:
        found["max_step"] = spice_number(OFFSET_MAX_STEP_S)
        found["offset_read"] = spice_number(about["stop_s"] - EDGE_S)
        found["offset_range"] = spice_number(about["search_range_v"])
        # a search clipped at its end holds its last level, and the next level in is two steps lower, so the bound
        # lies one step in from the end
        found["offset_clip"] = spice_number(about["search_range_v"] * (1 - 2 ** (1 - about["search_steps"])))
    return found


def write_description(bench, period, cload, path, extra=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(description(bench, period, cload) | (extra or {}), indent=2) + "\n")
    return path


def read_description(path):
    path = Path(path)
    try:
        found = json.loads(path.read_text())
        if not isinstance(found, dict):
            raise ValueError("it holds no object")
    except FileNotFoundError:
        raise StimulusError(f"{path}: the bench description is missing") from None
    except (OSError, ValueError) as error:
        raise StimulusError(f"{path}: not a readable bench description ({error})") from None
    needed = ("bench", "period_s", "search_range_v", "search_steps", "stop_s")
    missing = [name for name in needed if name not in found]
    if missing:
        raise StimulusError(f"{path}: the bench description has no {missing[0]}")
    if found["bench"] == "regeneration":
        runs = found.get("runs")
        fields = ("file", "overdrive_v", "sign")
        if (not isinstance(runs, list) or not runs
                or not all(isinstance(run, dict) and all(field in run for field in fields) for run in runs)):
            raise StimulusError(f"{path}: the regeneration bench's description lists no runs with "
                                f"{', '.join(fields)}")
    return found
