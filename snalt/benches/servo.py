"""Offset servo cross-check"""

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from snalt.benches import runs, stimulus
from snalt.sizing import latch_study, spice

KIT = "sky130"
CORNER = "tt"
SEEDS = (1, 2, 3, 4, 5)
TOLERANCE_MV = 0.3
JOBS = runs.JOBS

BENCHES, NETLIST, PARAMS = runs.BENCHES, runs.NETLIST, runs.PARAMS
FOLDER = runs.CHECKS / "servo"

# Gear the servo down from 1 mV to 20 uV a cycle. It then reaches 20 mV from 0 V on its own, without the offset
# bench's figure to start from, and each gear travels at least twice as far as the input can lie from the trip point
# when that gear starts.
GEARS = ((1e-3, 20), (1e-4, 30), (2e-5, 60))
AVERAGED_CYCLES = 40

# Each decision lands about a third of a period after its clock edge, so the settled input dithers over two or three
# steps. A wider swing over the averaged cycles means the servo has not settled.
SETTLED_STEPS = 5

INTEGRATOR_F = 1e-12
DECISION_GAIN = 10


class ServoError(RuntimeError):
    pass


def offset_setting(benches, params):
    """Period, load and input common mode of the offset bench, from its description and the parameter file."""
    description = stimulus.read_description(Path(benches) / "offset.json")
    try:
        sized = json.loads(Path(params).read_text())
        return {"period_s": float(description["period_s"]), "edge_s": float(description["edge_s"]),
                "cload_f": float(description["cload_f"]), "vcm_v": float(sized["input_cm_v"])}
    except FileNotFoundError:
        raise ServoError(f"{params}: no comparator parameters") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ServoError(f"the offset bench's description or {params} lacks a readable field ({error!r})") from None


def rate_points(period):
    """Points of the servo's rate, in volts a cycle: off through the first cycle, then one level for each gear."""
    points, moment, previous = [(0.0, 0.0)], period, 0.0
    for step, count in GEARS:
        points += [(moment, previous), (moment + stimulus.EDGE_S, step)]
        moment += count * period
        previous = step
    return points + [(moment, previous)]


def cycles():
    return 1 + sum(count for _, count in GEARS)


def servo_deck(netlist, at, seed, setting):
    """A deck of the comparator driven by an integrator of its own decision, which prints the mean input over the
    last AVERAGED_CYCLES periods."""
    period, edge = setting["period_s"], setting["edge_s"]
    number = stimulus.spice_number
    stop = cycles() * period
    first = stop - AVERAGED_CYCLES * period
    rate = " ".join(f"{number(moment)} {number(value)}" for moment, value in rate_points(period))
    lines = [f"* offset servo, seed {seed}", *spice.header(KIT, at, mismatch=True, seed=seed),
             f".include {Path(netlist).resolve()}",
             "",
             "* comparator at the rated clock",
             "xdut inp inn clk ibias outp outn vdd 0 comparator",
             f"cp outp 0 {number(setting['cload_f'])}",
             f"cn outn 0 {number(setting['cload_f'])}",
             "vdd vdd 0 {vdd}",
             "vibias vib 0 {vdd}",
             f"ibias vib ibias {number(latch_study.IBIAS_UA * 1e-6)}",
             f"vclk clk 0 PULSE(0 {{vdd}} {number(period / 2)} {number(edge)} {number(edge)} "
             f"{number(period / 2 - edge)} {number(period)})",
             # drive the inputs by linear sources, since B sources there stopped a run at a clock edge with a time
             # step too small
             f"vcm cm 0 {number(setting['vcm_v'])}",
             "einp inp cm x 0 0.5",
             "einn inn cm x 0 -0.5",
             "",
             "* integrator of the decision, its rate in volts a cycle",
             f"vrate rate 0 PWL({rate})",
             f"bservo 0 x I = {number(-INTEGRATOR_F / period)} * V(rate) * "
             f"tanh({DECISION_GAIN} * (V(outp) - V(outn)))",
             f"cx x 0 {number(INTEGRATOR_F)}",
             "rx x 0 1T",
             "",
             ".option method=gear reltol=1e-4",
             ".control",
             f"tran 1p {number(stop)} 0 {number(stimulus.MAX_STEP_S)}",
             f"meas tran servo_mean avg v(x) from={number(first)} to={number(stop)}",
             f"meas tran servo_low min v(x) from={number(first)} to={number(stop)}",
             f"meas tran servo_high max v(x) from={number(first)} to={number(stop)}",
             "let servo_mv = servo_mean * 1e3",
             "let servo_swing_uv = (servo_high - servo_low) * 1e6",
             "echo servo_mv = $&servo_mv",
             "echo servo_swing_uv = $&servo_swing_uv",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def offset_deck(benches, at, seed):
    deck = (Path(benches) / "offset.spice").read_text()
    return "\n".join([f"* offset bench, seed {seed}", *spice.header(KIT, at, mismatch=True, seed=seed), deck])


def compare(offset, servo, tolerance=TOLERANCE_MV):
    """Both offsets in mV and their difference, from the figures that each run printed; 'failure' says why they
    don't agree, or is None."""
    row = {"offset_mv": offset.get("offset_mv", math.nan), "servo_mv": servo.get("servo_mv", math.nan)}
    row["difference_mv"] = row["servo_mv"] - row["offset_mv"]
    swing = servo.get("servo_swing_uv", math.nan)
    settled = SETTLED_STEPS * GEARS[-1][0] * 1e6
    if not math.isfinite(row["offset_mv"]):
        failure = "the offset bench printed no offset_mv"
    elif offset.get("offset_clipped") != 0.0:
        failure = "the offset search clipped at the end of its range, or printed no offset_clipped"
    elif not math.isfinite(row["servo_mv"]) or not math.isfinite(swing):
        failure = "the servo printed no servo_mv or servo_swing_uv"
    elif not swing <= settled:
        failure = f"the servo did not settle, its input swung {swing:.0f} uV over the averaged cycles"
    elif not abs(row["difference_mv"]) <= tolerance:
        failure = f"the offsets are {abs(row['difference_mv']):.3f} mV apart, more than {tolerance:g} mV"
    else:
        failure = None
    return row | {"swing_uv": swing, "failure": failure}


def timed_run(deck, folder, name):
    """Standard output of one run and its time, or the error that stopped it."""
    start = time.monotonic()
    try:
        return spice.run(KIT, deck, folder, name), time.monotonic() - start
    except spice.SpiceError as error:
        return error, time.monotonic() - start


def cross_check(seeds=SEEDS, folder=FOLDER, benches=BENCHES, netlist=NETLIST, params=PARAMS, workers=JOBS):
    """Run the offset bench and the servo on each seed at tt, at most `workers` runs at once, yielding one row a
    seed as it is ready."""
    at = spice.corner(KIT, CORNER)
    found = offset_setting(benches, params)
    folder = Path(folder)

    # run both decks of every seed, then read each seed's pair in order
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = []
        for seed in seeds:
            futures.append((seed,
                            pool.submit(timed_run, offset_deck(benches, at, seed), folder / f"seed_{seed}" / "offset",
                                        "offset"),
                            pool.submit(timed_run, servo_deck(netlist, at, seed, found),
                                        folder / f"seed_{seed}" / "servo", "servo")))
        for seed, offset_run, servo_run in futures:
            (offset_out, offset_s), (servo_out, servo_s) = offset_run.result(), servo_run.result()
            figures = [{} if isinstance(output, spice.SpiceError) else dict(spice.figures(output))
                       for output in (offset_out, servo_out)]
            row = compare(*figures)
            failed = [output for output in (offset_out, servo_out) if isinstance(output, spice.SpiceError)]
            if failed:
                row["failure"] = str(failed[0])
            yield {"seed": seed} | row | {"offset_s": offset_s, "servo_s": servo_s}


def line(row):
    text = (f"seed {row['seed']}: offset bench {row['offset_mv']:.4f} mV, servo {row['servo_mv']:.4f} mV, "
            f"difference {row['difference_mv']:+.4f} mV ({row['offset_s']:.0f} s and {row['servo_s']:.0f} s)")
    return text + (f" FAIL: {row['failure']}" if row["failure"] else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snalt.benches.servo",
                                     description="check the offset bench against an integrating input servo on "
                                                 "fixed seeds at tt")
    parser.add_argument("--seed", type=int, action="append", help="mismatch seed (default 1 to 5)")
    runs.add_options(parser, FOLDER)
    args = runs.parse(parser, argv)
    start = time.monotonic()
    failures = 0
    try:
        for row in cross_check(args.seed or SEEDS, args.folder, args.benches, args.netlist, args.params, args.jobs):
            print(line(row), flush=True)
            failures += row["failure"] is not None
    except (ServoError, stimulus.StimulusError, spice.SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"offset servo: {failures} of {len(args.seed or SEEDS)} seeds failed in {time.monotonic() - start:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
