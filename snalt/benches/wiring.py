"""Latch wiring on the comparator's schematic"""

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from snalt import kits, params, primitives, schematics
from snalt.benches import crossings, runs, stimulus
from snalt.devices import SizeError
from snalt.sizing import comparator, spice

KIT = runs.KIT
JOBS = runs.JOBS
FOLDER = spice.ROOT / "build" / "checks" / "wiring"
EXTRACTED = spice.ROOT / "build" / "extracted"
EXTRACT_MINUTES = 5

# Share of the delay and tau limits that the schematic keeps for extraction at ss, and the supply current held
# under the design budget at ff
MARGIN = 0.25
SUPPLY_HOLD = 0.1
CORNER = "ss"
SUPPLY_CORNER = "ff"
RUNS = ((CORNER, "delay"), (CORNER, "regeneration"), (SUPPLY_CORNER, "supply"))

# Each device of the quad primitives is four fingers of one width
FINGERS = 4

# Length of the input pair's wiring where the diff pair refuses the latch's own, because its contact heads collide
# at 0.15 um
STAND_IN_L = 0.5

# Drawn instances. Each is a primitive at the width and length of one of the latch's size fields, and each of its
# twin nets lands on a twin of the comparator inside one subcircuit. The cross-coupled pair has no PMOS form, so
# the PMOS pair's wiring is that of the NMOS form at the PMOS width.
INSTANCES = {
    "latch_n": {"primitive": "cross_coupled_pair", "width": "wl", "length": "ll", "about": "NMOS cross-coupled pair",
                "nets": ((("DP", "DN"), ("LP", "LN"), "strongarm"),)},
    "latch_p": {"primitive": "cross_coupled_pair", "width": "wx", "length": "ll", "about": "PMOS cross-coupled pair",
                "nets": ((("DP", "DN"), ("LP", "LN"), "strongarm"),)},
    "input": {"primitive": "diff_pair", "width": "wi", "length": "li", "about": "input pair",
              "nets": ((("DP", "DN"), ("X1", "X2"), "strongarm"), (("INP", "INN"), ("PP", "PN"), "comparator"))},
}
CASES = {"schematic": (), "one": ("latch_n", "input"), "two": ("latch_n", "latch_p", "input")}
ABOUT = {"schematic": "schematic alone", "one": "one latch instance", "two": "two latch instances"}

# Every capacitor of a net but the one to its twin is taken to this net, which is a port of both subcircuits
GROUND = "VSS"
LATCH = "strongarm"
TOP = "comparator"
SIZE_FIELDS = ("wl", "wx", "ll", "wi", "li")

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(rf"({spice.NUMBER})(meg|[afpnumkg])?f?")
SUBCKT, ENDS = runs.SUBCKT, runs.ENDS


class WiringError(RuntimeError):
    pass


# Extracted netlists

def value(text):
    """A SPICE value in its base unit, with an optional scale suffix."""
    match = VALUE.fullmatch(text.lower())
    if not match:
        raise WiringError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def joined_lines(path):
    """The lines of a netlist with continuations joined, without comments."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WiringError(f"{path}: the extracted netlist is missing") from None
    except OSError as error:
        raise WiringError(f"{path}: the extracted netlist can't be read ({error.strerror})") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def on_net(node, net):
    """Whether a node of Magic's rc extraction is a piece of a net: the net itself, or one of its sub-nodes."""
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


def capacitors(path):
    """Every capacitor of an extracted netlist as (node, node, farads)."""
    found = []
    for line in joined_lines(path):
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise WiringError(f"{path}: capacitor {words[0]} has no value")
        try:
            farads = value(words[3])
        except WiringError as error:
            raise WiringError(f"{path}: capacitor {words[0]}: {error}") from None
        if not (math.isfinite(farads) and farads > 0):
            raise WiringError(f"{path}: capacitor {words[0]} has no positive value ({words[3]})")
        found.append((words[1], words[2], farads))
    return found


def wiring(path, pair):
    """Capacitance in farads on each of two twin nets, from every capacitor that touches it, and the part of it
    between the two."""
    lines = joined_lines(path)
    nodes = {word for line in lines for word in line.split() if "=" not in word}
    for net in pair:
        if not any(on_net(node, net) for node in nodes):
            raise WiringError(f"{path}: no net {net}")
    found = capacitors(path)
    totals = {}
    for net in pair:
        # a capacitor between two pieces of one net loads nothing, so it is left out
        touching = [farads for first, second, farads in found if on_net(first, net) != on_net(second, net)]
        if not touching:
            raise WiringError(f"{path}: no capacitor on net {net}")
        totals[net] = sum(touching)
    first, second = pair
    between = [farads for one, other, farads in found
               if (on_net(one, first) and on_net(other, second)) or (on_net(one, second) and on_net(other, first))]
    if not between:
        raise WiringError(f"{path}: no capacitor between {first} and {second}")
    return {first: totals[first], second: totals[second], "between": sum(between)}


# Drawing and extraction

def size_text(number):
    return f"{number:g}".replace(".", "p")


def cell_name(primitive, w_um, l_um):
    return f"wiring_{primitive}_w{size_text(w_um)}_l{size_text(l_um)}"


def draw(kit, primitive, w_um, l_um, folder, netlister):
    """Draw one primitive cell with its generator and netlist its schematic; returns the cell's name."""
    name = cell_name(primitive, w_um, l_um)
    cell = {"primitive": primitive, "size": name, "w": w_um, "l": l_um, "fingers": FINGERS}
    layout, top, _ = primitives.GENERATORS[primitive].draw(kit, name, cell)
    layout.write(str(folder / f"{name}.gds"))
    schematic = schematics.fill(schematics.SOURCE / KIT / schematics.template_name(cell), name, cell,
                                folder / f"{name}.sch")
    out = folder / f"{name}.spice"
    schematics.check_subcircuit(netlister.run(schematic, out, subcircuit=True), name, out)
    box = top.dbbox()
    print(f"drew {name} ({box.width():.2f} x {box.height():.2f} um)", flush=True)
    return name


def configuration(folder, names):
    """A signoff configuration of the drawn cells, with rc extraction."""
    cells = ", ".join(f'"{name}"' for name in names)
    place = Path(folder).resolve()
    text = (f'# Wiring cells of the latch\nkind = "analog"\nkit = "{KIT}"\n\n[library]\ncells = [{cells}]\n'
            f'layout = "{place}/{{cell}}.gds"\nschematic = "{place}/{{cell}}.spice"\nparasitics = "rc"\n')
    path = Path(folder) / "wiring.toml"
    path.write_text(text)
    return path


def extract(config, names):
    """Magic's rc extraction of each cell through signoff; returns the extracted netlist of each."""
    if not shutil.which("signoff"):
        raise WiringError("signoff is not on PATH")

    # remove old extractions so that a stale one can't be read
    paths = {name: EXTRACTED / f"{name}.spice" for name in names}
    for path in paths.values():
        path.unlink(missing_ok=True)
    try:
        done = subprocess.run(["signoff", "extract", str(config), *names], cwd=spice.ROOT, capture_output=True,
                              text=True, timeout=EXTRACT_MINUTES * 60, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise WiringError(f"signoff extract did not finish in {EXTRACT_MINUTES} minutes") from None
    tail = "".join(f"\n  {line}" for line in (done.stdout + done.stderr).strip().splitlines()[-8:])
    if done.returncode != 0:
        raise WiringError(f"signoff extract {config} exited with {done.returncode}{tail}")
    for name, path in paths.items():
        if not path.is_file():
            raise WiringError(f"signoff extract wrote no {path}{tail}")
    return paths


def drawn_wiring(sizes, folder):
    """Draw and extract every instance at the latch's sizes; returns each instance's cell and net figures."""
    folder = Path(folder) / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    kit = kits.load(KIT)
    netlister = schematics.Netlister(KIT, schematics.SOURCE / KIT, folder / "home")

    # draw each cell once, however many instances share it; the diff pair may refuse the latch's length
    names, chosen = {}, {}
    for role, instance in INSTANCES.items():
        primitive = instance["primitive"]
        w_um, l_um = sizes[instance["width"]] / FINGERS, sizes[instance["length"]]
        refused = None
        if (primitive, w_um, l_um) not in names:
            try:
                names[primitive, w_um, l_um] = draw(kit, primitive, w_um, l_um, folder, netlister)
            except SizeError as error:
                if primitive != "diff_pair":
                    raise WiringError(f"{primitive} at W {w_um:g} um, L {l_um:g} um: {error}") from None
                refused, l_um = str(error), STAND_IN_L
                print(f"{primitive} refuses L {sizes[instance['length']]:g} um ({refused}), so the "
                      f"{instance['about']} is drawn at L {l_um:g} um", flush=True)
                if (primitive, w_um, l_um) not in names:
                    names[primitive, w_um, l_um] = draw(kit, primitive, w_um, l_um, folder, netlister)
        chosen[role] = {"w_um": w_um, "l_um": l_um, "refused": refused, "cell": names[primitive, w_um, l_um]}
    paths = extract(configuration(folder, list(names.values())), list(names.values()))

    # read each instance's twin nets
    figures = {}
    for role, found in chosen.items():
        nets = []
        for cell_nets, comparator_nets, subcircuit in INSTANCES[role]["nets"]:
            read = wiring(paths[found["cell"]], cell_nets)
            nets.append({"cell_nets": list(cell_nets), "nets": list(comparator_nets), "subcircuit": subcircuit,
                         "farads": [read[net] for net in cell_nets], "between_farads": read["between"]})
        figures[role] = found | {"extracted": str(paths[found["cell"]]), "nets": nets}
    return figures


# Comparator netlists

def parameters(line):
    return dict(re.findall(r"(\w+)=(\S+)", line))


def latch_line(lines):
    """Index of the comparator's instance of the latch subcircuit."""
    inside = False
    for index, line in enumerate(lines):
        match = SUBCKT.match(line)
        if match:
            inside = match[1].lower() == TOP
        elif inside and ENDS.match(line):
            inside = False
        elif inside and line.lower().startswith("x") and LATCH in line.lower().split():
            return index
    raise WiringError(f"the {TOP} subcircuit has no instance of {LATCH}")


def latch_sizes(params_path, netlist):
    """The latch's sizes in the parameter file, which must be those of the netlist's latch instance."""
    data = params.read_json(params_path, "comparator parameter file", WiringError)
    try:
        sizes = {field: float(data["latch_sizes"][LATCH][field]) for field in SIZE_FIELDS}
    except (KeyError, TypeError, ValueError) as error:
        raise WiringError(f"{params_path}: no latch size {error}") from None
    lines = runs.cell_lines(netlist)
    written = parameters(lines[latch_line(lines)])
    for field, size in sizes.items():
        if field not in written or not math.isclose(value(written[field]), size):
            raise WiringError(f"{netlist}: the latch's {field} is {written.get(field)}, the parameter file has "
                              f"{size:g}; remake the netlist")
    return sizes


def added(figures, case):
    """Capacitors of one case, as (subcircuit, node, node, farads, cell)."""
    found = []
    for role in CASES[case]:
        for nets in figures[role]["nets"]:
            first, second = nets["nets"]
            between = nets["between_farads"]
            found += [(nets["subcircuit"], first, GROUND, nets["farads"][0] - between, figures[role]["cell"]),
                      (nets["subcircuit"], second, GROUND, nets["farads"][1] - between, figures[role]["cell"]),
                      (nets["subcircuit"], first, second, between, figures[role]["cell"])]
    return found


def loaded(lines, capacitors_added, resized=None):
    """The comparator netlist's lines with capacitors placed before the end of their subcircuits, and the latch
    instance's size fields changed where resized gives them. Every node must already be a net of its subcircuit,
    because a misspelt one would only make a new net."""
    lines = list(lines)
    if resized:
        index = latch_line(lines)
        for field, size in resized.items():
            lines[index], count = re.subn(rf"(?<=\s){field}=\S+", f"{field}={size:g}", lines[index])
            if count != 1:
                raise WiringError(f"the latch instance has no size {field}")
    for subcircuit in dict.fromkeys(entry[0] for entry in capacitors_added):
        start = next((index for index, line in enumerate(lines)
                      if (match := SUBCKT.match(line)) and match[1].lower() == subcircuit), None)
        if start is None:
            raise WiringError(f"the netlist has no subcircuit {subcircuit}")
        end = next((index for index in range(start, len(lines)) if ENDS.match(lines[index])), None)
        if end is None:
            raise WiringError(f"subcircuit {subcircuit} has no .ends")
        nets = {word.lower() for line in lines[start:end] for word in line.split() if "=" not in word}
        block, last = [], None
        for number, (_, first, second, farads, cell) in enumerate(
                [entry for entry in capacitors_added if entry[0] == subcircuit], start=1):
            for node in (first, second):
                if node.lower() not in nets:
                    raise WiringError(f"subcircuit {subcircuit} has no net {node}")
            if cell != last:
                block.append(f"* wiring of {cell}")
                last = cell
            block.append(f"Cwiring{number} {first} {second} {farads:.6g}")
        lines[end:end] = block
    return lines


# Runs and judgement

def margin(found, limit, share=MARGIN):
    """A figure against the part of its limit that the schematic may use; anything but a finite number fails."""
    allowed = limit * (1 - share)
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found):
        return {"value": None, "limit": limit, "allowed": allowed, "spare": None, "status": "FAIL"}
    return {"value": float(found), "limit": limit, "allowed": allowed, "spare": 1 - found / limit,
            "status": "PASS" if found <= allowed else "FAIL"}


def run_case(case, netlist, benches, folder, jobs):
    """The delay and regeneration benches at ss and the supply bench at ff on one netlist, as crossings runs them."""
    table = crossings.limits()
    descriptions = {bench: stimulus.read_description(Path(benches) / f"{bench}.json") for _, bench in RUNS}
    print(f"case {case}, {ABOUT[case]}: {netlist}", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {bench: pool.submit(crossings.run_one, spice.corner(KIT, name), bench, descriptions, table, benches,
                                      netlist, folder)
                   for name, bench in RUNS}
        rows = {bench: future.result() for bench, future in futures.items()}
    budget = comparator.plan(KIT)["supply_budget_ua"]
    return {"case": case, "netlist": str(netlist), "rows": rows,
            "delay": margin(rows["delay"]["value"], table["delay"]["max"]),
            "tau": margin(rows["regeneration"]["value"], table["regeneration"]["max"]),
            "supply": margin(rows["supply"]["value"], budget, SUPPLY_HOLD)}


def run(benches=runs.BENCHES, netlist=runs.NETLIST, params_path=runs.PARAMS, folder=FOLDER, jobs=JOBS,
        resized=None):
    """Draw and extract the wiring, write a netlist of each case and run its benches."""
    for path in [Path(netlist), Path(params_path), *(Path(benches) / f"{bench}.spice" for _, bench in RUNS)]:
        if not path.is_file():
            raise WiringError(f"{path} is missing, make it with: make")
    folder = Path(folder)
    sizes = latch_sizes(params_path, netlist) | (resized or {})
    figures = drawn_wiring(sizes, folder)
    lines = runs.cell_lines(netlist)

    results = []
    for case in CASES:
        place = folder / case
        place.mkdir(parents=True, exist_ok=True)
        copy = place / "comparator.spice"
        copy.write_text("\n".join(loaded(lines, added(figures, case), resized)) + "\n.end\n")
        results.append(run_case(case, copy, benches, place, jobs))
    return {"sizes": sizes, "resized": resized or {}, "wiring": figures, "cases": results}


# Printing

def femto(farads):
    return f"{farads * 1e15:.3f} fF"


def wiring_text(figures):
    lines = []
    for role, found in figures.items():
        instance = INSTANCES[role]
        stand_in = f", L {STAND_IN_L:g} um standing in" if found["refused"] else ""
        lines.append(f"{instance['about']}: {found['cell']} (W {found['w_um']:g} um x {FINGERS}, "
                     f"L {found['l_um']:g} um{stand_in})")
        for nets in found["nets"]:
            (first, second), (one, other) = nets["cell_nets"], nets["nets"]
            lines.append(f"  {first} as {one} {femto(nets['farads'][0])}, {second} as {other} "
                         f"{femto(nets['farads'][1])}, {femto(nets['between_farads'])} between them")
    return lines


def judged(name, found, unit):
    if found["value"] is None:
        return f"{name} none, {found['status']}"
    return (f"{name} {found['value']:.1f} {unit} of {found['limit']:g}, at most {found['allowed']:g} "
            f"({found['spare'] * 100:.1f} % in hand) {found['status']}")


def case_text(result):
    return (f"{result['case']:<10} " + "; ".join([judged("delay", result["delay"], "ps"),
                                                 judged("tau", result["tau"], "ps"),
                                                 judged("supply at ff", result["supply"], "uA")]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snalt.benches.wiring",
                                     description="add the latch's drawn wiring to the comparator's schematic as "
                                                 "capacitors and judge delay and tau at ss against a 25 % margin")
    parser.add_argument("--nmos-um", type=float, help="width of each NMOS cross-coupled device, to try another size")
    parser.add_argument("--pmos-um", type=float, help="width of each PMOS cross-coupled device, to try another size")
    parser.add_argument("--out", help="JSON file for the figures")
    runs.add_options(parser, FOLDER)
    args = runs.parse(parser, argv)
    resized = {field: size for field, size in (("wl", args.nmos_um), ("wx", args.pmos_um)) if size is not None}

    start = time.monotonic()
    try:
        result = run(args.benches, args.netlist, args.params, args.folder, args.jobs, resized)
    except (WiringError, SizeError, schematics.SchematicError, crossings.CrossingError, spice.SpiceError,
            stimulus.StimulusError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - start

    # print the wiring and each case
    print()
    if resized:
        print("tried sizes: " + ", ".join(f"{field} {size:g} um" for field, size in resized.items()))
    print("\n".join(wiring_text(result["wiring"])))
    for found in result["cases"]:
        print(case_text(found))
    failed = [row for found in result["cases"] for row in found["rows"].values() if row["status"] == "failed"]
    print(f"{len(result['cases'])} cases in {seconds:.0f} s, {len(failed)} runs failed")

    if args.out:
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps({"kit": KIT, "seconds": seconds} | result, indent=2) + "\n")
        print(f"wrote {out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
