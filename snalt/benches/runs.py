"""Runs of the comparator's benches outside signoff"""

import re
from pathlib import Path

from snalt.sizing import spice

KIT = "sky130"
JOBS = 2

# The build's comparator, as make leaves it
BENCHES = spice.ROOT / "build" / "benches" / KIT
NETLIST = spice.ROOT / "build" / "netlist" / KIT / "comparator.spice"
PARAMS = spice.ROOT / "build" / "params" / f"comparator_{KIT}.json"
CHECKS = spice.ROOT / "build" / "checks" / KIT

SUBCKT = re.compile(r"\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"\s*\.ends\b", re.IGNORECASE)


def cell_lines(netlist):
    """The comparator netlist's lines for a run, without the .end that xschem writes after its subcircuits."""
    lines = Path(netlist).read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if lines and lines[-1].strip().lower() == ".end":
        lines.pop()
    return lines


def bench_lines(deck, cell):
    """A bench deck's lines without its own copies of the subcircuits that the cell's lines define. ngspice keeps the
    first definition of a subcircuit and warns on each later one, so the netlist under judgement is the one run."""
    defined = {match[1].lower() for line in cell if (match := SUBCKT.match(line))}
    kept, inside = [], False
    for line in Path(deck).read_text().splitlines():
        match = SUBCKT.match(line)
        if match and match[1].lower() in defined:
            inside = True
        elif inside and ENDS.match(line):
            inside = False
            continue
        if not inside:
            kept.append(line)
    return kept


def add_options(parser, folder, params=True):
    """Where the build's decks, netlist and parameters lie, where the runs go, and how many run at once."""
    parser.add_argument("--benches", default=BENCHES, help="folder of the comparator's bench decks")
    parser.add_argument("--netlist", default=NETLIST, help="the comparator's netlist")
    if params:
        parser.add_argument("--params", default=PARAMS, help="the comparator's parameter file")
    parser.add_argument("--folder", default=folder, help="folder for the runs")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"runs at once (default {JOBS})")


def parse(parser, argv):
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"--jobs must be at least 1, got {args.jobs}")
    return args
