"""Clocked comparator bench figures"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from snalt import measure
from snalt.benches import stimulus

# Vectors that every patterned deck writes, in its order, and those that some add
WAVES = ["clk", "outp", "outn", "x", "ivdd", "ivbias"]
EXTRA = {"delay": ["lp", "ln"], "kickback": ["inp", "inn", "sp", "sn"]}

# Vectors of each run of the regeneration deck, and how closely the runs must hold the levels that the description
# gives: the input is one source set by alter, and the deck prints it to ten digits
RUN_WAVES = ["clk", "outp", "outn", "lp", "ln", "d"]
LEVEL_V = 1e-9
OVERDRIVE_AGREEMENT = 1e-3
TAU_TOLERANCE = 0.25


def held(time, outp, outn, vdd, moments):
    """The decision that the outputs hold at each moment: +1 where OUTP is high, -1 where OUTN is; the outputs must
    be at least half the supply apart."""
    apart = np.interp(moments, time, outp) - np.interp(moments, time, outn)
    for moment, value in zip(moments, apart):
        if abs(value) < vdd / 2:
            raise measure.MeasureError(f"at {moment:.9g} s the outputs are {value:.3g} V apart, which holds no decision")
    return [1 if value > 0 else -1 for value in apart]


def read(description, folder):
    """Time and vectors of the deck's run, or for the regeneration bench a (run, time, vectors) for each of its runs."""
    bench = description["bench"]
    if bench == "regeneration":
        return [(run, *measure.read_wrdata(Path(folder) / run["file"], RUN_WAVES)) for run in description["runs"]]
    names = WAVES + EXTRA.get(bench, [])
    return measure.read_wrdata(Path(folder) / f"{bench}.txt", names)


def cycles(description):
    """Measured cycles of the pattern, by their index in the whole run, with the sign each must decide."""
    start = description["start_cycle"]
    return {start + int(index): sign for index, sign in description["measured"].items()}


def trip(description, time, waves):
    """The input that the search settled on, where the pattern starts."""
    start = description["start_cycle"] * description["period_s"]
    return float(np.interp(start, time, waves["x"]))


def delay(description, time, waves, vdd):
    """Worst delay to the later output of the 1 mV decisions, for each history. A decision that is wrong, or not made
    before the next clock edge, counts as the whole period, the end of the window in which it was looked for, so the
    figure fails the row instead of voiding the run; delay_wrong counts such decisions."""
    period = description["period_s"]
    first_full_scale = description["start_cycle"] + stimulus.DELAY_ALTERNATING
    found, wrong = [], 0
    for cycle, sign in sorted(cycles(description).items()):
        try:
            decision = measure.decisions(time, waves["clk"], waves["outp"], waves["outn"], vdd, period, {cycle: sign})[0]
        except measure.MeasureError as error:
            if "clock rises" in str(error):
                raise
            decision = None
        if decision is None or not decision["right"]:
            wrong += 1
            decision = {"cycle": cycle, "outp_s": period, "outn_s": period, "later_s": period}
        found.append(decision)
    alternating = [decision["later_s"] for decision in found if decision["cycle"] < first_full_scale]
    after = [decision["later_s"] for decision in found if decision["cycle"] >= first_full_scale]
    if not alternating or not after:
        raise measure.MeasureError("the pattern lacks a decision after an alternating or a full-scale input")
    return {"delay_ps": max(alternating + after) * 1e12, "delay_alternating_ps": max(alternating) * 1e12,
            "delay_after_full_scale_ps": max(after) * 1e12,
            "delay_outp_ps": max(decision["outp_s"] for decision in found) * 1e12,
            "delay_outn_ps": max(decision["outn_s"] for decision in found) * 1e12, "delay_wrong": wrong}


def latch_decision(time, waves, vdd, sign):
    """Time from CLK rising through VDD/2 until LP and LN are VDD/2 apart, in a run's only evaluation, or None where
    they part the wrong way, never part that far, or leave the outputs without that decision when the run ends."""
    edges = measure.crossings(time, waves["clk"], vdd / 2, rising=True)
    if len(edges) != 1:
        raise measure.MeasureError(f"the clock rises {len(edges)} times in a run from reset, expected once")
    difference = waves["lp"] - waves["ln"]
    apart = [moment for moment in measure.crossings(time, np.abs(difference), vdd / 2, rising=True)
             if moment > edges[0]]
    if not apart or (np.interp(apart[0], time, difference) > 0) != (sign > 0):
        return None
    if sign * (waves["outp"][-1] - waves["outn"][-1]) < vdd / 2:
        return None
    return apart[0] - edges[0]


def applied_level(run, time, waves):
    level = float(waves["d"][0])
    if np.ptp(waves["d"]) > LEVEL_V:
        raise measure.MeasureError(f"{run['file']}: the input moves by {np.ptp(waves['d']):.3g} V during the run, "
                                   f"where it must hold one level")
    return level


def regeneration_trip(description, runs):
    """The trip point that every pair of runs lies about, checked against the overdrives of the description and
    against the end of the search's range."""
    levels = {}
    for run, time, waves in runs:
        levels.setdefault(run["overdrive_v"], {})[run["sign"]] = (run["file"], applied_level(run, time, waves))
    trips = []
    for overdrive, pair in levels.items():
        if sorted(pair) != [-1, 1]:
            raise measure.MeasureError(f"the runs at {overdrive * 1e3:.6g} mV are not one below and one above "
                                       f"the trip point")
        (_, below), (name, above) = pair[-1], pair[1]
        found = (above - below) / 2
        if not abs(found - overdrive) <= OVERDRIVE_AGREEMENT * overdrive:
            raise measure.MeasureError(f"{name}: the runs lie {found * 1e3:.6g} mV about their trip point, where "
                                       f"the description gives {overdrive * 1e3:.6g} mV")
        trips.append((above + below) / 2)
    if max(trips) - min(trips) > LEVEL_V:
        raise measure.MeasureError(f"the runs lie about trip points from {min(trips) * 1e6:.6g} to "
                                   f"{max(trips) * 1e6:.6g} uV, where the search left one")

    # a search that decided one way at every step ends at the end of its range
    search_range, steps = description["search_range_v"], description["search_steps"]
    end = search_range * (1 - 2 ** -steps)
    trip = sum(trips) / len(trips)
    if abs(trip) >= end - LEVEL_V:
        raise measure.MeasureError(f"the trip search ended at {trip * 1e3:.6g} mV, the end of its range of "
                                   f"±{search_range * 1e3:g} mV")
    return trip


def regeneration_points(description, runs, vdd):
    """Each overdrive and its latch decision time, the mean of both signs, for the overdrives decided right from the
    largest down; the first pair with a wrong or missing decision ends the list."""
    times = {}
    for run, time, waves in runs:
        times.setdefault(run["overdrive_v"], []).append(latch_decision(time, waves, vdd, run["sign"]))
    points = []
    for overdrive in sorted(times, reverse=True):
        if None in times[overdrive]:
            break
        points.append((overdrive, sum(times[overdrive]) / len(times[overdrive])))
    return points


def regeneration(description, runs, vdd):
    """Slope of the latch's decision time against ln(overdrive), over the overdrives decided right from the largest
    down."""
    trip_v = regeneration_trip(description, runs)
    points = regeneration_points(description, runs, vdd)
    if len(points) < 3:
        raise measure.MeasureError(f"only {len(points)} overdrives were decided right, at least 3 are needed")
    fit = measure.tau_fit([value for value, _ in points], [moment for _, moment in points], TAU_TOLERANCE)
    local = fit["slopes_s"][fit["first"]:fit["last"]]
    return {"trip_uv": trip_v * 1e6, "tau_ps": fit["tau_s"] * 1e12, "tau_first_mv": points[fit["first"]][0] * 1e3,
            "tau_last_mv": points[fit["last"]][0] * 1e3, "tau_local_max_ps": max(local) * 1e12,
            "overdrives_decided": len(points)}


def kickback(description, time, waves, vdd):
    """Largest distance of either input from its source, over a cycle of each decision. The first hold is read from
    its second period, and the second from the clock edge of its first period, so that the flipping decision counts
    and the source's own step has settled."""
    period = description["period_s"]
    start = description["start_cycle"]
    hold = stimulus.KICK_CYCLES
    expected = cycles(description)
    moments = [(cycle + 1) * period - description["sample_before_s"] for cycle in sorted(expected)]
    decided = held(time, waves["outp"], waves["outn"], vdd, moments)
    wrong = [cycle for cycle, sign in zip(sorted(expected), decided) if sign != expected[cycle]]
    if wrong:
        raise measure.MeasureError(f"cycle {wrong[0]}: the comparator decided wrongly")
    found = []
    for first, last in (((start + 1) * period, (start + hold) * period),
                        ((start + hold + 0.5) * period, (start + 2 * hold) * period)):
        found += [measure.peak_deviation(time, waves["inp"] - waves["sp"], first, last, 0.0),
                  measure.peak_deviation(time, waves["inn"] - waves["sn"], first, last, 0.0)]
    return {"kickback_mv": max(found) * 1e3}


def supply(description, time, waves, vdd):
    """Average current drawn from VDD and the IBIAS supply over SUPPLY_PERIODS after the warm-up, every decision
    right."""
    period = description["period_s"]
    found = measure.decisions(time, waves["clk"], waves["outp"], waves["outn"], vdd, period, cycles(description))
    measure.worst_delay(found)
    first = (description["start_cycle"] + stimulus.SUPPLY_WARM_UP) * period
    last = first + stimulus.SUPPLY_PERIODS * period
    drawn = measure.average_current(time, waves["ivdd"] + waves["ivbias"], first, last)
    return {"current_ua": -drawn * 1e6}


FIGURES = {"delay": delay, "kickback": kickback, "supply": supply}


def figures(description, folder, vdd):
    bench = description["bench"]
    if bench not in FIGURES and bench != "regeneration":
        raise measure.MeasureError(f"no measurement for bench '{bench}'")
    if not vdd > 0:
        raise measure.MeasureError(f"the supply must be positive, got {vdd} V")
    if bench == "regeneration":
        return regeneration(description, read(description, folder), vdd)
    time, waves = read(description, folder)
    return {"trip_uv": trip(description, time, waves) * 1e6} | FIGURES[bench](description, time, waves, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snalt.benches.clocked",
                                     description="print the figures of a clocked comparator bench from its waveforms")
    parser.add_argument("description", help="the bench's description, written beside its deck")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="supply (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    if not args.folder or args.vdd is None:
        print("error: the run's folder and supply are needed, from the options or from signoff", file=sys.stderr)
        return 1
    try:
        found = figures(stimulus.read_description(args.description), args.folder, float(args.vdd))
    except (stimulus.StimulusError, measure.MeasureError, KeyError, TypeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
