"""Build steps run by make"""

import argparse
import json
import sys
from pathlib import Path

from snalt import kits, params, primitives
from snalt.devices import SizeError
from snalt.sizing import primitives as sizing


def build_params(args):
    path = sizing.write(args.kit, args.out)
    print(f"params: wrote {path}")


def build_gds(args):
    data = params.load(args.params)
    kit = kits.load(data["kit"])
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    structures = Path(args.structure)
    structures.mkdir(parents=True, exist_ok=True)
    for name, cell in data["cells"].items():
        if cell["primitive"] not in primitives.GENERATORS:
            raise params.ParamError(f"{args.params}: cell {name} names an unknown primitive '{cell['primitive']}'")
        generator = primitives.GENERATORS[cell["primitive"]]
        layout, top, structure = generator.draw(kit, name, cell)
        path = out / f"{name}.gds"
        layout.write(str(path))
        (structures / f"{name}.json").write_text(json.dumps(structure, indent=2) + "\n")
        box = top.dbbox()
        print(f"gds: wrote {path} ({box.width():.2f} x {box.height():.2f} um)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snalt.build")
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("params", help="write the primitive sizes of one kit")
    step.add_argument("--kit", required=True)
    step.add_argument("--out", required=True)
    step.set_defaults(run=build_params)
    step = steps.add_parser("gds", help="draw every cell of a parameter file")
    step.add_argument("--params", required=True)
    step.add_argument("--out", required=True)
    step.add_argument("--structure", required=True)
    step.set_defaults(run=build_gds)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (kits.KitError, params.ParamError, SizeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
