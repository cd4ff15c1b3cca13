"""Regeneration time constant against C/gm"""

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from snalt import measure
from snalt.benches import runs, clocked, stimulus
from snalt.sizing import latch_study, spice

KIT = "sky130"
CORNER = "ss"
TOLERANCE = 0.35
JOBS = runs.JOBS

BENCHES, NETLIST, PARAMS = runs.BENCHES, runs.NETLIST, runs.PARAMS
FOLDER = runs.CHECKS / "balance"

# Devices around LN, as the noise bench and the delay estimate read them
DEVICES = stimulus.BALANCE_DEVICES
QUANTITIES = stimulus.BALANCE_QUANTITIES


class BalanceError(RuntimeError):
    pass


def balance_deck(netlist, at, cload, vcm):
    """The comparator held in evaluation with both inputs at the common mode; with mismatch off the operating point
    is the latch's balanced point, and the run prints every device quantity that C/gm needs."""
    number = stimulus.spice_number
    saves, prints = stimulus.balance_vectors()
    lines = ["* balanced point of the latch", *spice.header(KIT, at), f".include {Path(netlist).resolve()}",
             "",
             "* comparator in evaluation, both inputs at the common mode",
             "xdut inp inn clk ibias outp outn vdd 0 comparator",
             f"cp outp 0 {number(cload)}",
             f"cn outn 0 {number(cload)}",
             "vdd vdd 0 {vdd}",
             "vibias vib 0 {vdd}",
             f"ibias vib ibias {number(latch_study.IBIAS_UA * 1e-6)}",
             "vclk clk 0 {vdd}",
             f"vinp inp 0 {number(vcm)}",
             f"vinn inn 0 {number(vcm)}",
             "",
             ".control",
             f"save all {' '.join(saves)}",
             "op",
             *prints,
             "let balance_lp_v = v(xdut.lp)",
             "let balance_ln_v = v(xdut.ln)",
             "echo balance_lp_v = $&balance_lp_v",
             "echo balance_ln_v = $&balance_ln_v",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def estimate(found):
    """tau at the latch's balanced point: the capacitance on LN over the transconductance that regenerates it.

    The NMOS that drives LN has its source on X1, which the input device holds near S only through its own gds in
    triode, so that NMOS is degenerated. The output conductances of both devices that drive LN work against the
    loop, and the overlaps between LP and LN count twice, because the two nodes move apart.
    """
    try:
        point = latch_study.c_over_gm(found, DEVICES)
        values = latch_study.printed_values(found, DEVICES, QUANTITIES)
    except latch_study.StudyError as error:
        raise BalanceError(str(error)) from None

    # degenerate the NMOS by the input device, and take off both output conductances
    nmos = values["drive_n", "gm"] - values["drive_n", "gds"]
    source = values["drive_n", "gm"] + values["drive_n", "gmbs"] + values["drive_n", "gds"]
    held = values["input", "gds"] / (source + values["input", "gds"])
    gm = nmos * held + values["drive_p", "gm"] - values["drive_p", "gds"]
    if not gm > 0:
        raise BalanceError(f"the devices that drive LN regenerate with no positive gm ({gm:.3g} S)")

    # count the overlaps between LP and LN a second time
    between = sum(values[role, "cgdo"] for role in ("drive_n", "drive_p", "gate_n", "gate_p"))
    c = point["c_f"] + between
    return {"c_f": c, "gm_s": gm, "tau_s": c / gm, "balance_v": point["balance_v"]}


def compare(fitted_s, estimated_s, tolerance=TOLERANCE):
    """Ratio of the fitted tau to C/gm; 'failure' says why they don't agree, or is None."""
    ratio = fitted_s / estimated_s if math.isfinite(estimated_s) and estimated_s > 0 else math.nan
    if not math.isfinite(fitted_s) or not fitted_s > 0:
        failure = "the regeneration bench gave no tau"
    elif not math.isfinite(ratio):
        failure = "the balance bench gave no C/gm"
    elif not abs(ratio - 1) <= tolerance:
        failure = f"tau is {ratio:.3f} times C/gm, more than {tolerance:.0%} away"
    else:
        failure = None
    return {"ratio": ratio, "failure": failure}


def timed_run(deck, folder, name):
    start = time.monotonic()
    return spice.run(KIT, deck, folder, name), time.monotonic() - start


def cross_check(folder=FOLDER, benches=BENCHES, netlist=NETLIST, params=PARAMS, workers=JOBS):
    """The regeneration bench's tau and C/gm at the balanced point, both at ss, run side by side."""
    at = spice.corner(KIT, CORNER)
    description = stimulus.read_description(Path(benches) / "regeneration.json")
    try:
        vcm = float(json.loads(Path(params).read_text())["input_cm_v"])
        cload = float(description["cload_f"])
    except FileNotFoundError:
        raise BalanceError(f"{params}: no comparator parameters") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BalanceError(f"{params} or the regeneration bench's description lacks a readable field "
                           f"({error!r})") from None
    folder = Path(folder)

    # run the regeneration bench and the balanced point side by side
    regeneration = "\n".join(["* regeneration bench", *spice.header(KIT, at),
                              (Path(benches) / "regeneration.spice").read_text()])
    with ThreadPoolExecutor(max_workers=workers) as pool:
        bench = pool.submit(timed_run, regeneration, folder / "regeneration", "regeneration")
        point = pool.submit(timed_run, balance_deck(netlist, at, cload, vcm), folder / "balance", "balance")
        (_, bench_s), (stdout, point_s) = bench.result(), point.result()
    found = estimate(dict(spice.figures(stdout)))

    # read tau from the waveforms; a bench that gives none fails the comparison
    missing = None
    try:
        fitted = clocked.figures(description, folder / "regeneration", at["vdd"])["tau_ps"] * 1e-12
    except measure.MeasureError as error:
        fitted, missing = math.nan, f"regeneration bench: {error}"
    result = {"tau_s": fitted, "c_over_gm_s": found["tau_s"], "c_f": found["c_f"], "gm_s": found["gm_s"],
              "balance_v": found["balance_v"], "regeneration_s": bench_s, "balance_s": point_s}
    result |= compare(fitted, found["tau_s"])
    if missing:
        result["failure"] = missing
    return result


def line(result):
    text = (f"tau {result['tau_s'] * 1e12:.2f} ps, C/gm {result['c_f'] * 1e15:.2f} fF / {result['gm_s'] * 1e6:.0f} uS "
            f"= {result['c_over_gm_s'] * 1e12:.2f} ps at LN {result['balance_v']:.3f} V, ratio {result['ratio']:.3f} "
            f"({result['regeneration_s']:.0f} s and {result['balance_s']:.0f} s)")
    return text + (f" FAIL: {result['failure']}" if result["failure"] else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snalt.benches.balance",
                                     description="check the regeneration bench's tau against C/gm at the latch's "
                                                 "balanced point, at ss")
    runs.add_options(parser, FOLDER)
    args = runs.parse(parser, argv)
    try:
        result = cross_check(args.folder, args.benches, args.netlist, args.params, args.jobs)
    except (BalanceError, stimulus.StimulusError, spice.SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(line(result), flush=True)
    return 1 if result["failure"] else 0


if __name__ == "__main__":
    sys.exit(main())
