"""Comparator schematic and testbench netlists"""

import argparse
import json
import shutil
import sys
from pathlib import Path

from snalt import kits, pdk
from snalt.benches import stimulus
from snalt.schematics import SOURCE, Netlister, SchematicError, check_subcircuit, number_text, substitute
from snalt.sizing import latch_study

BLOCKS = ("clock_buffer", "strongarm", "saff_output")


def values(sized):
    """Placeholders of the comparator's schematic: the preamplifier's sizes, and each latch block's as instance fields."""
    found = latch_study.preamplifier_values(sized)
    try:
        blocks = sized["latch_sizes"]
        for block in BLOCKS:
            found[block] = " ".join(f"{field}={number_text(value)}" for field, value in blocks[block].items())
    except (KeyError, TypeError, AttributeError) as error:
        raise SchematicError(f"the comparator's parameter file has no latch sizes ({error!r}); the second sizing "
                             f"step writes them") from None
    return found


def build(kit_name, sized_path, work, netlist, benches):
    """Netlist the comparator and its testbenches from the sizing code's parameter file."""
    kit_name = kits.load(kit_name).NAME
    try:
        sized = json.loads(Path(sized_path).read_text())
    except FileNotFoundError:
        raise SchematicError(f"{sized_path}: no comparator parameters") from None
    except (OSError, ValueError) as error:
        raise SchematicError(f"{sized_path}: not a readable parameter file ({error})") from None
    library = SOURCE / kit_name
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # gather the latch's blocks and the symbols, where xschem looks for each symbol's schematic
    for path in [*latch_study.SHARED.glob("*.sym"), *(library / "study").glob("*.sch"), library / "comparator.sym"]:
        shutil.copy(path, work / path.name)
    schematic = work / "comparator.sch"
    schematic.write_text(substitute(library / "comparator.sch", values(sized)))
    netlister = Netlister(kit_name, str(work), work / "home")
    out = Path(netlist) / "comparator.spice"
    check_subcircuit(netlister.run(schematic, out, subcircuit=True), "comparator", out)
    print(f"comparator: netlisted {out}")

    # each testbench, with a description of its stimulus for the measurement that follows it
    try:
        period, vcm = 1 / float(sized["clock_hz"]), float(sized["input_cm_v"])
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        raise SchematicError(f"{sized_path}: no readable clock or input common mode ({error!r})") from None
    cload = latch_study.load_capacitance(kit_name)
    for bench in stimulus.BENCHES:
        template = library / f"tb_{bench}.sch"
        if not template.is_file():
            raise SchematicError(f"{template}: no testbench {bench} for the comparator")
        filled = work / template.name
        filled.write_text(substitute(template, stimulus.values(bench, period, vcm, cload)))
        out = Path(benches) / f"{bench}.spice"
        netlister.run(filled, out, subcircuit=False)
        extra = {}
        if bench == "noise":
            extra = {"kit": kit_name, "schematic": str(Path(netlist) / "comparator.spice"),
                     "density_deck": str(Path(benches) / "noise_density.spice"), "deck": str(out)}
        stimulus.write_description(bench, period, cload, out.with_suffix(".json"), extra)
        print(f"comparator: netlisted {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snalt.comparator_schematics",
                                     description="fill the comparator's schematic and testbenches and netlist them")
    parser.add_argument("kit")
    parser.add_argument("--params", required=True, help="the comparator's parameter file")
    parser.add_argument("--work", required=True, help="folder for the filled schematics")
    parser.add_argument("--netlist", required=True, help="folder for the cell netlist")
    parser.add_argument("--benches", required=True, help="folder for the testbench decks")
    args = parser.parse_args(argv)
    try:
        build(args.kit, args.params, args.work, args.netlist, args.benches)
    except (kits.KitError, pdk.PdkError, SchematicError, stimulus.StimulusError, latch_study.StudyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
