"""Corner crossings of the comparator"""

import argparse
import json
import math
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from snalt import measure
from snalt.benches import clocked, runs, stimulus
from snalt.sizing import spice

KIT = "sky130"
JOBS = runs.JOBS

BENCHES, NETLIST = runs.BENCHES, runs.NETLIST
LIMITS = spice.ROOT / "signoff" / f"comparator_{KIT}.limits.toml"
FOLDER = runs.CHECKS / "crossings"
BUILD = (f"python3 -m snalt.comparator_schematics {KIT} --params build/params/comparator_{KIT}.json "
         f"--work build/xschem/{KIT}/comparator --netlist build/netlist/{KIT} --benches build/benches/{KIT}")

# Supply, temperature and passives that the locked corners don't combine with each device corner
CROSSINGS = (
    {"name": "ss_cold", "about": "slow and cold at low supply",
     "process": "ss", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high"},
    {"name": "ff_hot", "about": "fast and hot at low supply",
     "process": "ff", "vdd": 1.62, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ss_passives_low", "about": "slow transistors with fast passives",
     "process": "ss", "vdd": 1.62, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ff_passives_high", "about": "fast transistors with slow passives",
     "process": "ff", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high"},
)
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap")

# Judged figure of each bench, as the limits name it
FIGURES = {"offset": "offset_mv", "delay": "delay_ps", "regeneration": "tau_ps", "kickback": "kickback_mv",
           "supply": "current_ua"}
JUDGED_BENCHES = tuple(FIGURES)


class CrossingError(RuntimeError):
    pass


def crossing(name):
    for found in CROSSINGS:
        if found["name"] == name:
            return found
    raise CrossingError(f"no crossing '{name}', expected one of {', '.join(row['name'] for row in CROSSINGS)}")


def corner(found):
    """The corner dictionary that the model header takes."""
    return {key: found[key] for key in CORNER_KEYS}


def limits(path=LIMITS):
    """The locked limit of each bench's judged figure, by bench; a row over mismatch is marked as such."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CrossingError(f"{path}: the locked limits are missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: not readable TOML ({error})") from None
    found = {}
    for row in table.get("spec", []):
        bench, _, figure = str(row.get("figure", "")).partition(".")
        if row.get("stretch") or FIGURES.get(bench) != figure:
            continue
        found[bench] = {"name": row.get("name", bench), "min": row.get("min"), "max": row.get("max"),
                        "unit": row.get("unit", ""), "mismatch": "samples" in row}
    missing = [bench for bench in FIGURES if bench not in found]
    if missing:
        raise CrossingError(f"{path}: no binding row for {FIGURES[missing[0]]} of the {missing[0]} bench")
    return found


def deck(bench, at, benches=BENCHES, netlist=NETLIST):
    """The model header of a corner, the comparator netlist and a bench deck, as one run."""
    cell = runs.cell_lines(netlist)
    kept = runs.bench_lines(Path(benches) / f"{bench}.spice", cell)
    title = f"* {bench} bench, {KIT} comparator at the {at['name']} crossing"
    return "\n".join([title, *spice.header(KIT, at), "", *cell, "", *kept]) + "\n"


def limit_text(limit):
    unit = limit["unit"]
    low, high = limit["min"], limit["max"]
    if low is not None and high is not None:
        text = f"±{high:g} {unit}" if low == -high else f"{low:g} to {high:g} {unit}"
    elif high is not None:
        text = f"<= {high:g} {unit}"
    else:
        text = f">= {low:g} {unit}"
    return text + (" over mismatch" if limit["mismatch"] else "")


def judge(bench, value, limit):
    """A figure against its limit. Only a finite number is judged, and a systematic offset can show a miss but
    never a pass, because its limit holds over mismatch."""
    row = {"bench": bench, "figure": FIGURES[bench], "value": None, "unit": limit["unit"],
           "limit": limit_text(limit), "status": "failed", "reason": None}
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return row | {"reason": f"no finite {FIGURES[bench]}"}
    inside = ((limit["min"] is None or value >= limit["min"]) and (limit["max"] is None or value <= limit["max"]))
    if not inside:
        status = "missed"
    else:
        status = "not judged" if limit["mismatch"] else "met"
    return row | {"value": float(value), "status": status}


def unjudged(bench, limit, status, reason):
    return {"bench": bench, "figure": FIGURES[bench], "value": None, "unit": limit["unit"],
            "limit": limit_text(limit), "status": status, "reason": reason}


def offset_row(stdout, description, limit):
    """The offset deck's figure; a search that clipped at its end holds no number but misses the limit."""
    found = dict(spice.figures(stdout))
    if "offset_mv" not in found or "offset_clipped" not in found:
        return unjudged("offset", limit, "failed", "the offset deck printed no offset_mv or offset_clipped")
    if found["offset_clipped"] == 1.0:
        return unjudged("offset", limit, "missed",
                        f"the search clipped at ±{description['search_range_v'] * 1e3:g} mV")
    if found["offset_clipped"] != 0.0:
        return unjudged("offset", limit, "failed", "the offset deck printed a garbled offset_clipped")
    return judge("offset", found["offset_mv"], limit) | {"figures": found}


def clocked_row(bench, description, folder, vdd, limit):
    """A clocked bench's figure from its waveforms. An unreadable waveform file is a failure of the run, and a
    wrong or missing decision is 'no decision'."""
    try:
        clocked.read(description, folder)
    except measure.MeasureError as error:
        return unjudged(bench, limit, "failed", str(error))
    try:
        found = clocked.figures(description, folder, vdd)
    except measure.MeasureError as error:
        return unjudged(bench, limit, "no decision", str(error))
    if found.get("delay_wrong", 0):
        return unjudged(bench, limit, "no decision",
                        f"{found['delay_wrong']:g} decisions wrong or not made within their period")
    return judge(bench, found.get(FIGURES[bench]), limit) | {"figures": found}


def row_text(row):
    name = row["figure"].rsplit("_", 1)[0]
    if row["status"] in ("met", "missed", "not judged") and row["value"] is not None:
        systematic = " systematic" if row["bench"] == "offset" else ""
        return f"{name} {row['value']:.4g} {row['unit']}{systematic} ({row['limit']}) {row['status']}"
    return f"{name} {row['status']} ({row['reason']}; {row['limit']})"


def line(found, rows):
    setting = (f"{found['process']} {found['vdd']:.2f} V {found['temp']:g} C res {found['res']} "
               f"cap {found['cap']}")
    return f"{found['name']:<16} {setting:<33} " + "; ".join(row_text(row) for row in rows)


def run_one(found, bench, descriptions, table, benches, netlist, folder):
    """One bench at one crossing: its row, and the run time."""
    start = time.monotonic()
    at = corner(found)
    place = Path(folder) / found["name"] / bench
    try:
        stdout = spice.run(KIT, deck(bench, at, benches, netlist), place, bench)
    except spice.SpiceError as error:
        row = unjudged(bench, table[bench], "failed", str(error))
    else:
        if bench == "offset":
            row = offset_row(stdout, descriptions[bench], table[bench])
        else:
            row = clocked_row(bench, descriptions[bench], place, at["vdd"], table[bench])
    seconds = time.monotonic() - start
    print(f"{found['name']} {bench}: {row_text(row)} after {seconds:.1f} s", flush=True)
    return row | {"seconds": seconds}


def run(names=None, benches=BENCHES, netlist=NETLIST, folder=FOLDER, jobs=JOBS, limits_path=LIMITS):
    """Every bench at each named crossing, at most `jobs` runs at once; returns one entry per crossing."""
    chosen = [crossing(name) for name in dict.fromkeys(names)] if names else list(CROSSINGS)
    table = limits(limits_path)

    # check the inputs before any run
    for path in [Path(netlist), *(Path(benches) / f"{bench}.spice" for bench in JUDGED_BENCHES)]:
        if not path.is_file():
            raise CrossingError(f"{path} is missing, make it with: {BUILD}")
    descriptions = {bench: stimulus.read_description(Path(benches) / f"{bench}.json") for bench in JUDGED_BENCHES}

    # run each bench at each crossing
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(found["name"], bench): pool.submit(run_one, found, bench, descriptions, table, benches, netlist,
                                                       folder)
                   for found in chosen for bench in JUDGED_BENCHES}
        return [found | {"rows": [futures[found["name"], bench].result() for bench in JUDGED_BENCHES]}
                for found in chosen]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snalt.benches.crossings",
                                     description="run the comparator's benches at the corner crossings and judge "
                                                 "each figure against its locked limit")
    parser.add_argument("--crossing", action="extend", nargs="+", choices=[row["name"] for row in CROSSINGS],
                        metavar="NAME", help="crossing to run, repeatable (default all)")
    parser.add_argument("--out", help="JSON file for the rows")
    runs.add_options(parser, FOLDER, params=False)
    args = runs.parse(parser, argv)

    start = time.monotonic()
    try:
        results = run(args.crossing, args.benches, args.netlist, args.folder, args.jobs)
    except (CrossingError, stimulus.StimulusError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - start

    # print the table
    print()
    for found in results:
        print(line(found, found["rows"]))
    rows = [row for found in results for row in found["rows"]]
    failed = [row for row in rows if row["status"] == "failed"]
    missed = [row for row in rows if row["status"] in ("missed", "no decision")]
    print(f"{len(results)} crossings, {len(rows)} runs in {seconds:.0f} s: {len(missed)} rows missed, "
          f"{len(failed)} runs failed")

    if args.out:
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps({"kit": KIT, "seconds": seconds, "crossings": results}, indent=2) + "\n")
        print(f"wrote {out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
