"""Schematic netlists"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from snalt import kits, params, pdk

SOURCE = Path(__file__).resolve().parents[1] / "xschem"
RCFILE = "libs.tech/xschem/xschemrc"

# Symbols of the primitives, the same for every kit
SYMBOLS = SOURCE / "symbols"

# Ring cells are judged by DRC, LVS and the layout check, and have no figure of their own
WITHOUT_BENCH = ("ptap_ring", "nwell_ring")

# Benches of the sizing code, which signoff does not run
SIZING_BENCHES = ("avt", "avt_diff_pair")
XSCHEM_MINUTES = 2
PLACEHOLDER = re.compile(r"\$\{(\w+)\}")

# Pins that a schematic must draw once for each unit or output of its cell
COUNTED_PINS = {"units": re.compile(r"\{name=p\d+ lab=(D\d+) "), "outputs": re.compile(r"\{name=p\d+ lab=(OUT\d+) ")}


class SchematicError(RuntimeError):
    pass


def rcfile(kit_name):
    try:
        path = pdk.kit_file(kit_name, RCFILE)
    except pdk.PdkError as error:
        raise SchematicError(str(error)) from None
    if not path.is_file():
        raise SchematicError(f"{path}: the kit's xschemrc is missing")
    return path


def substitute(template, values):
    """Fill every ${name} of a template; ngspice's own $variables are left alone."""
    if not template.is_file():
        raise SchematicError(f"{template}: schematic is missing")
    text = template.read_text()
    unknown = sorted(set(PLACEHOLDER.findall(text)) - set(values))
    if unknown:
        raise SchematicError(f"{template}: no value for placeholder ${{{unknown[0]}}}")
    return PLACEHOLDER.sub(lambda match: values[match[1]], text)


def template_name(cell):
    """A primitive's schematic; a primitive with outputs has one for each output count."""
    if "outputs" in cell:
        return f"{cell['primitive']}_{cell['outputs']}.sch"
    return f"{cell['primitive']}.sch"


def fill(template, name, cell, out):
    """Write one copy of a primitive's schematic with the sizes of one cell.

    The placeholders are the cell's name, its fields, and m for its fingers.
    """
    if not template.is_file():
        raise SchematicError(f"{template}: no schematic for cell {name}")
    values = {field: number_text(value) for field, value in cell.items()}
    text = substitute(template, values | {"cell": name, "m": str(cell["fingers"]), "w_total": total_width(cell),
                                          "w_half": total_width(cell, 2)})

    # a schematic draws a fixed number of units or outputs, which must be the cell's
    for field, pin in COUNTED_PINS.items():
        if field in cell:
            drawn = len(set(pin.findall(text)))
            if drawn != cell[field]:
                raise SchematicError(f"{template}: draws {drawn} {field}, but cell {name} has {cell[field]}")
    out.write_text(text)
    return out


def number_text(value):
    """A field as a schematic placeholder takes it: floats in their shortest form."""
    return f"{value:g}" if isinstance(value, float) else str(value)


def total_width(cell, share=1):
    """Width of all of a device's fingers together in um, as SG13G2's models take it, or of a share of them."""
    return number_text(round(cell["w"] * cell["fingers"] / share, 6))


def bench_values(cells):
    """Placeholders of a testbench: each field of each cell, as ${<cell>_<field>}, and its total width."""
    values = {f"{name}_{field}": number_text(value) for name, cell in cells.items() for field, value in cell.items()}
    return values | {f"{name}_w_total": total_width(cell) for name, cell in cells.items()}


class Netlister:
    """Runs xschem in batch mode with the kit's xschemrc and a HOME of its own."""

    def __init__(self, kit_name, library, home):
        if not shutil.which("xschem"):
            raise SchematicError("xschem is not on PATH")
        self.rcfile = rcfile(kit_name)
        self.library = library

        # give xschem a HOME with a .xschem folder, because it exits 1 without one on CI
        (home / ".xschem").mkdir(parents=True, exist_ok=True)
        self.environment = os.environ | {"HOME": str(home.resolve())}

    def run(self, schematic, out, subcircuit):
        tcl = (f"set undo_type memory; set top_is_subckt {int(subcircuit)}; "
               f"append XSCHEM_LIBRARY_PATH {{:{self.library}:{SYMBOLS}}}")
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(self.rcfile), "--tcl", tcl,
                   "-o", str(out.parent.resolve()), "-N", out.name, str(schematic.resolve())]

        # remove the old netlist so that a stale one can't pass
        out.parent.mkdir(parents=True, exist_ok=True)
        out.unlink(missing_ok=True)

        try:
            done = subprocess.run(command, env=self.environment, capture_output=True, text=True,
                                  timeout=XSCHEM_MINUTES * 60, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise SchematicError(f"{schematic}: xschem did not finish in {XSCHEM_MINUTES} minutes") from None
        except OSError as error:
            raise SchematicError(f"{schematic}: xschem could not be started ({error})") from None
        tail = "".join(f"\n  {line}" for line in (done.stdout + done.stderr).strip().splitlines()[-10:])
        if done.returncode != 0:
            raise SchematicError(f"{schematic}: xschem exited with {done.returncode}{tail}")
        if not out.is_file():
            raise SchematicError(f"{schematic}: xschem wrote no netlist {out}{tail}")
        text = out.read_text()
        if not any(line.strip() and not line.startswith("*") for line in text.splitlines()):
            raise SchematicError(f"{schematic}: xschem wrote an empty netlist {out}")

        # catch missing symbols, which xschem comments out while it still exits 0
        missing = [line for line in text.splitlines() if "IS MISSING" in line]
        if missing:
            raise SchematicError(f"{schematic}: symbol not found: {missing[0].strip('* ')}")
        return text


def check_subcircuit(text, name, out):
    heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    if not heads or len(heads[0]) < 3 or heads[0][1] != name:
        found = " ".join(heads[0][:2]) if heads else "no .subckt"
        raise SchematicError(f"{out}: expected .subckt {name} with its ports, found {found}")


def build(args):
    data = params.load(args.params)
    kit = kits.load(data["kit"])
    library = SOURCE / kit.NAME
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    netlister = Netlister(kit.NAME, library, work / "home")

    # netlist each cell as a subcircuit named by the cell
    for name, cell in data["cells"].items():
        schematic = fill(library / template_name(cell), name, cell, work / f"{name}.sch")
        print(f"schematics: wrote {schematic}")
        out = Path(args.netlist) / f"{name}.spice"
        check_subcircuit(netlister.run(schematic, out, subcircuit=True), name, out)
        print(f"schematics: netlisted {out}")

    # netlist the testbench of each primitive that has one, filled with its cells' sizes
    for primitive in dict.fromkeys(cell["primitive"] for cell in data["cells"].values()):
        if primitive in WITHOUT_BENCH:
            continue
        template = library / f"tb_{primitive}.sch"
        if not template.is_file():
            raise SchematicError(f"{template}: no testbench for primitive {primitive}")
        cells = {name: cell for name, cell in data["cells"].items() if cell["primitive"] == primitive}
        bench = work / template.name
        bench.write_text(substitute(template, bench_values(cells)))
        out = Path(args.benches) / f"{primitive}.spice"
        netlister.run(bench, out, subcircuit=False)
        print(f"schematics: netlisted {out}")

    # netlist the sizing code's benches, filled with the primitives' sizes
    for name in SIZING_BENCHES:
        template = library / f"tb_{name}.sch"
        bench = work / template.name
        bench.write_text(substitute(template, bench_values(data["cells"])))
        out = Path(args.benches) / f"{name}.spice"
        netlister.run(bench, out, subcircuit=False)
        print(f"schematics: netlisted {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snalt.schematics",
                                     description="fill the schematics from a parameter file and netlist them with xschem")
    parser.add_argument("--params", required=True, help="parameter file of one kit")
    parser.add_argument("--work", required=True, help="folder for the filled schematics")
    parser.add_argument("--netlist", required=True, help="folder for the cell netlists")
    parser.add_argument("--benches", required=True, help="folder for the testbench decks")
    args = parser.parse_args(argv)
    try:
        build(args)
    except (kits.KitError, params.ParamError, SchematicError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
