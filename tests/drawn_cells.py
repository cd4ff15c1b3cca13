"""Shared helpers of the layout tests: drawn cells read back with the layout check's nets, and edited copies"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db

from snalt import layout_check
from snalt.kits import sky130

ROOT = Path(__file__).resolve().parents[1]


def run_build(*args):
    command = [sys.executable, "-m", "snalt.build", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


class Drawn:
    """One cell read back from GDS, with the nets of the layout check's own extraction."""

    kit = sky130

    def __init__(self, path):
        self.path = Path(path)
        self.layout = layout_check.read_gds(self.path)
        self.cell = self.layout.top_cell()
        self.cell.flatten(True)
        self.dbu = self.layout.dbu
        self.extraction = layout_check.Cell(self.layout, self.cell, self.kit, {}, self.path)
        self.extraction.connect()

    def region(self, name):
        return self.extraction.region(name)

    def texts(self, name):
        return [shape.text for shape in self.cell.shapes(self.layout.layer(*self.kit.LAYERS[name])).each()
                if shape.is_text()]

    def name_of(self, net):
        """Labels of a net joined by '+', 'nothing' or 'an unlabelled net'."""
        if net is None:
            return "nothing"
        return "+".join(sorted(self.extraction.labels.get(net, ()))) or "an unlabelled net"


def cells_of(built_cells, primitive, sizes=("s", "m", "l")):
    """The SKY130 cells of one primitive from the built_cells fixture, each as its GDS path and table entry."""
    work, table = built_cells
    cells = {name: cell for name, cell in table.items() if cell["primitive"] == primitive}
    assert sorted(cells) == sorted(f"{primitive}_{size}" for size in sizes)
    return {name: (work / "gds" / "sky130" / f"{name}.gds", cell) for name, cell in cells.items()}


def edited(drawn, folder, name, edit):
    """Write a copy of a drawn cell with one edit, and read it back."""
    copy = type(drawn)(drawn.path)
    edit(copy)
    path = folder / f"{name}.gds"
    copy.layout.write(str(path))
    return type(drawn)(path)


def erase(drawn, name, box):
    """Clear a box out of one layer, keeping its labels."""
    erase_shapes(drawn.cell.shapes(drawn.layout.layer(*drawn.kit.LAYERS[name])), box)


def erase_shapes(shapes, box):
    """Clear a box out of one layer's shapes of a cell, keeping its labels."""
    texts = [shape.text for shape in shapes.each() if shape.is_text()]
    kept = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(kept)
    for text in texts:
        shapes.insert(text)


def add(drawn, name, box):
    drawn.cell.shapes(drawn.layout.layer(*drawn.kit.LAYERS[name])).insert(box)


def report(problems):
    for line in problems:
        print(f"  {line}")


def changed(sizes, size, **values):
    """A copy of a sizes table with some values of one size changed."""
    copy = {name: dict(entry) for name, entry in sizes.items()}
    copy[size].update(values)
    return copy
