"""Ring and dummy check tests"""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from drawn_cells import erase_shapes

from snalt import kits, layout_check
from snalt.sizing import primitives as sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = "sky130"
KITS = ("sky130", "sg13g2")

# Every cell of both kits, as kit/cell
CELLS = [f"{kit}/{name}" for kit in KITS for name in sizing.table(kit)["cells"]]
SIDES = ("bottom", "right", "top", "left")

# Width of every cut, one grid step
SLOT = 5


def run(module, *args):
    command = [sys.executable, "-m", module, *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def built(built_cells, built_sg13g2):
    """Every cell of both kits' sizing tables, as kit/cell, each GDS paired with its declared structure."""
    cells = {}
    for kit, (work, table) in zip(KITS, (built_cells, built_sg13g2)):
        for name in table:
            cells[f"{kit}/{name}"] = (work / "gds" / kit / f"{name}.gds", work / "params" / kit / f"{name}.json")
    return cells


class Cut:
    """A built cell read back for cutting, with its structure and kit."""

    def __init__(self, gds, structure_path):
        self.structure_path = structure_path
        self.structure = json.loads(structure_path.read_text())
        self.kit = kits.load(self.structure["kit"])
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.cell = self.layout.cell(self.structure["cell"])
        self.cell.flatten(True)

    def region(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(*self.kit.LAYERS[name]))).merged()

    def named(self, role):
        """The kit's own name of a drawing role, as the check's messages give it."""
        return getattr(self.kit, "LAYER_NAMES", {}).get(role, role)

    def box(self, values):
        return db.Box(*(round(value / self.layout.dbu) for value in values))

    def ring(self, number=0):
        """Outer box and hole of a declared ring, in database units."""
        ring = self.structure["rings"][number]
        return self.box(ring["outer"]), self.box(ring["hole"])

    def erase(self, box, names=None):
        """Clear a box out of the named layers, or out of every layer; labels stay."""
        if names is None:
            indexes = self.layout.layer_indexes()
        else:
            indexes = [self.layout.layer(*self.kit.LAYERS[name]) for name in names if name in self.kit.LAYERS]
        for index in indexes:
            erase_shapes(self.cell.shapes(index), box)

    def resistive(self):
        """Whether the cell's rows are resistor segments rather than MOS fingers."""
        return self.structure["rows"][0].get("kind") == "resistor"

    def upper_row(self):
        """Gates, or resistor bodies, of the upper row, left to right."""
        gates = self.region("poly_res") if self.resistive() else (self.region("poly") & self.region("diff")).merged()
        top = max(polygon.bbox().top for polygon in gates.each())
        return sorted((polygon for polygon in gates.each() if polygon.bbox().top == top), key=lambda polygon: polygon.bbox().left)

    def end_finger(self, side):
        """Gate, diffusion island and whole poly of the end finger of the upper row.

        For a resistor segment the body stands for the gate and its poly for the island.
        """
        gates = self.upper_row()
        gate = gates[0] if side == "left" else gates[-1]
        poly = (self.region("poly").interacting(db.Region(gate)).bbox() + gate.bbox() if self.resistive()
                else self.region("poly").interacting(db.Region(gate)).bbox())
        island = poly if self.resistive() else self.region("diff").interacting(db.Region(gate)).bbox()
        return gate.bbox(), island, poly, gates

    def write(self, path):
        self.layout.write(str(path))
        return path


def slot(outer, hole, side):
    """A slot one grid step wide across one side of a ring band, a third of the way along."""
    if side in ("bottom", "top"):
        x = (hole.left + hole.width() // 3) // SLOT * SLOT
        low, high = (outer.bottom, hole.bottom) if side == "bottom" else (hole.top, outer.top)
        return db.Box(x, low, x + SLOT, high)
    y = (hole.bottom + hole.height() // 3) // SLOT * SLOT
    low, high = (outer.left, hole.left) if side == "left" else (hole.right, outer.right)
    return db.Box(low, y, high, y + SLOT)


def flat(name):
    """A kit/cell name as one file name."""
    return name.replace("/", "-")


def cell_of(name):
    return name.split("/")[-1]


def report(failures):
    for line in failures:
        print(f"  {line}")


def check_cli(*args):
    result = run("snalt.layout_check", *args)
    print(f"command exit {result.returncode}")
    report(result.stderr.splitlines())
    assert "Traceback" not in result.stderr
    return result


@pytest.mark.parametrize("name", CELLS)
def test_built_cell_passes(built, name):
    gds, structure = built[name]
    failures = layout_check.check(gds, structure)
    report(failures)
    assert failures == []

    # let the command find the structure next to the parameters
    result = check_cli(gds)
    assert result.returncode == 0
    assert result.stdout.count(": pass") == 1
    print(result.stdout.strip())


def test_command_checks_several_files(built):
    paths = [built[name][0] for name in CELLS]
    result = check_cli(*paths)
    assert result.returncode == 0
    assert result.stdout.count(": pass") == len(CELLS)
    print(f"checked {len(CELLS)} cells in one run")


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("name", CELLS)
def test_open_ring(built, tmp_path, name, side):
    cut = Cut(*built[name])
    outer, hole = cut.ring()
    gap = slot(outer, hole, side)
    cut.erase(gap)
    gds = cut.write(tmp_path / f"{flat(name)}.gds")

    failures = layout_check.check(gds, cut.structure_path)
    print(f"{name}: ring cut on the {side} at {layout_check.place(gap, cut.layout.dbu)}")
    report(failures)
    where = layout_check.place(gap, cut.layout.dbu)
    assert any("tap is not closed" in line and where in line and cell_of(name) in line for line in failures)
    for metal in cut.kit.RING_METALS:
        assert any(f"{cut.named(metal)} is not closed" in line and where in line for line in failures)

    # expect the command to fail and name the file
    result = check_cli(gds, "--structure", cut.structure_path)
    assert result.returncode == 1
    assert any(line.startswith(f"{gds}: {cell_of(name)}: ") and where in line for line in result.stderr.splitlines())


@pytest.mark.parametrize("name", CELLS)
def test_open_met1(built, tmp_path, name):
    cut = Cut(*built[name])
    outer, hole = cut.ring()
    gap = slot(outer, hole, "top")
    cut.erase(gap, ["met1"])
    gds = cut.write(tmp_path / f"{flat(name)}.gds")

    failures = layout_check.check(gds, cut.structure_path)
    print(f"{name}: met1 cut on the top, li closed")
    report(failures)
    where = layout_check.place(gap, cut.layout.dbu)
    assert any(f"{cut.named('met1')} is not closed" in line and where in line for line in failures)
    assert not any("tap is not closed" in line or "li is not closed" in line for line in failures)


@pytest.mark.parametrize("side", ("left", "right"))
@pytest.mark.parametrize("name", CELLS)
def test_missing_dummy(built, tmp_path, name, side):
    cut = Cut(*built[name])
    assert cut.structure["rows"], f"{name} declares no rows"
    _, hole = cut.ring()
    gate, island, poly, gates = cut.end_finger(side)

    # erase the dummy's island and contact head, and stop short of a neighbour on the same island
    box = island + poly
    neighbours = [other.bbox() for other in gates if island.contains(other.bbox().center()) and other.bbox() != gate]
    if neighbours:
        if side == "left":
            box.right = (gate.right + min(other.left for other in neighbours)) // 2
        else:
            box.left = (gate.left + max(other.right for other in neighbours)) // 2
    cut.erase(box & hole)
    gds = cut.write(tmp_path / f"{flat(name)}.gds")

    failures = layout_check.check(gds, cut.structure_path)
    print(f"{name}: {side} dummy of the upper row erased")
    report(failures)
    assert any(f"no dummy at the {side} end" in line for line in failures)
    item = "segment" if cut.resistive() else "finger"
    assert any(f"{item}(s) in the layout" in line for line in failures)


@pytest.mark.parametrize("side", ("left", "right"))
@pytest.mark.parametrize("name", CELLS)
def test_floating_dummy_gate(built, tmp_path, name, side):
    cut = Cut(*built[name])
    assert cut.structure["rows"], f"{name} declares no rows"
    _, island, poly, _ = cut.end_finger(side)
    if cut.resistive():
        # lift the upper head off its li: erase its licon slots
        cut.erase(db.Box(poly.left, poly.center().y, poly.right, poly.top), ["licon"])
        what, terminal = "upper head of the dummy segment lifted off its li", "upper end"
    else:
        # erase the contact head beyond the diffusion, keeping an end cap as long as the far side's
        above, below = poly.top - island.top, island.bottom - poly.bottom
        if above > below:
            head = db.Box(poly.left, island.top + below, poly.right, poly.top)
        else:
            head = db.Box(poly.left, poly.bottom, poly.right, island.bottom - above)
        cut.erase(head, ["poly", "licon", "npc"])
        what, terminal = "gate head of the dummy erased", "gate"
    gds = cut.write(tmp_path / f"{flat(name)}.gds")

    failures = layout_check.check(gds, cut.structure_path)
    print(f"{name}, {side}: {what}")
    report(failures)
    assert any(f"{side} dummy at" in line and f"its {terminal} not tied" in line for line in failures)
    assert not any("no dummy" in line for line in failures)


@pytest.mark.parametrize("name", CELLS)
def test_declared_ring_missing(built, tmp_path, name):
    gds, structure_path = built[name]
    structure = json.loads(structure_path.read_text())

    # declare a second ring around the first, which the layout lacks
    first = structure["rings"][0]
    hole = [first["outer"][0] - 0.3, first["outer"][1] - 0.3, first["outer"][2] + 0.3, first["outer"][3] + 0.3]
    outer = [hole[0] - 0.29, hole[1] - 0.29, hole[2] + 0.29, hole[3] + 0.29]
    structure["rings"].append({**first, "hole": [round(value, 3) for value in hole], "outer": [round(value, 3) for value in outer]})
    path = tmp_path / "structure.json"
    path.write_text(json.dumps(structure))

    failures = layout_check.check(gds, path)
    print(f"{name}: structure declares a second ring")
    report(failures)
    tap = getattr(kits.load(structure["kit"]), "LAYER_NAMES", {}).get("tap", "tap")
    assert any("ring 2" in line and f"no {tap}" in line for line in failures)
    assert any("declares 2 ring(s)" in line for line in failures)


@pytest.mark.parametrize("name", CELLS)
def test_ring_without_rail_label(built, tmp_path, name):
    cut = Cut(*built[name])
    rail = cut.structure["rings"][0]["net"]

    # drop the rail's labels, keeping every shape
    for label in cut.kit.LABELS.values():
        shapes = cut.cell.shapes(cut.layout.layer(*cut.kit.LAYERS[label]))
        for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text.string == rail]:
            shapes.erase(shape)
    gds = cut.write(tmp_path / f"{flat(name)}.gds")

    failures = layout_check.check(gds, cut.structure_path)
    print(f"{name}: {rail} labels removed")
    report(failures)
    assert any(f"carries no {rail} label" in line for line in failures)


@pytest.mark.parametrize("name", CELLS)
def test_poly_outside_hole(built, tmp_path, name):
    cut = Cut(*built[name])
    outer, _ = cut.ring()

    # draw a poly strip beyond the ring's right side
    stray = db.Box(outer.right + 500, outer.bottom, outer.right + 650, outer.top)
    cut.cell.shapes(cut.layout.layer(*cut.kit.LAYERS["poly"])).insert(stray)
    gds = cut.write(tmp_path / f"{flat(name)}.gds")

    failures = layout_check.check(gds, cut.structure_path)
    print(f"{name}: poly drawn outside the ring")
    report(failures)
    assert any(f"{cut.named('poly')} at" in line and layout_check.place(stray, cut.layout.dbu) in line
               and "outside the hole" in line for line in failures)


def bad_inputs(built, tmp_path):
    """Broken GDS and structure files, each with the words its message must hold."""
    gds, structure = built[CELLS[0]]
    cases = {}

    # break GDS files
    missing = tmp_path / "gds" / KIT / "absent.gds"
    cases["missing GDS"] = ([missing], missing, ["GDS file is missing"])
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    cases["empty GDS"] = ([empty, "--structure", structure], empty, ["empty"])
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    cases["text as GDS"] = ([text, "--structure", structure], text, ["not a GDS file"])
    truncated = tmp_path / "truncated.gds"
    data = gds.read_bytes()
    truncated.write_bytes(data[: len(data) // 2])
    cases["truncated GDS"] = ([truncated, "--structure", structure], truncated, ["not a readable GDS file"])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(data[:4] + bytes(range(256)) * 4)
    cases["garbled GDS"] = ([garbled, "--structure", structure], garbled, ["not a readable GDS file"])

    # rename the cell
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().name = "other"
    renamed = tmp_path / "renamed.gds"
    layout.write(str(renamed))
    cases["GDS without the cell"] = ([renamed, "--structure", structure], renamed, ["no cell named", cell_of(CELLS[0])])

    # break structure files
    absent = tmp_path / "absent.json"
    cases["missing structure"] = ([gds, "--structure", absent], absent, ["structure file is missing"])
    for case, words in (("structure_garbled.json", ["not a readable structure file"]),
                        ("structure_bad_type.json", ["ring 1", "'hole'"]),
                        ("structure_bad_row_kind.json", ["row 2", "'kind'", "capacitor"]),
                        ("structure_nokit.json", ["nokit"])):
        cases[case] = ([gds, "--structure", CASES / case], CASES / case, words)
    shutil.copy(gds, tmp_path / "loose.gds")
    cases["no structure for a loose GDS"] = ([tmp_path / "loose.gds"], tmp_path / "loose.gds", ["--structure"])
    return cases


CASE_NAMES = ("missing GDS", "empty GDS", "text as GDS", "truncated GDS", "garbled GDS", "GDS without the cell",
              "missing structure", "structure_garbled.json", "structure_bad_type.json", "structure_bad_row_kind.json",
              "structure_nokit.json",
              "no structure for a loose GDS")


@pytest.mark.parametrize("case", CASE_NAMES)
def test_bad_input(built, tmp_path, case):
    args, path, words = bad_inputs(built, tmp_path)[case]
    structure = args[2] if len(args) == 3 else None

    # check through the API
    failures = layout_check.check(args[0], structure)
    print(f"{case}:")
    report(failures)
    assert failures
    assert any(line.startswith("error:") and str(path) in line and all(word in line for word in words) for line in failures)

    # check through the command
    result = check_cli(*args)
    assert result.returncode == 1
    assert result.stdout == ""
    assert any(line.startswith("error:") and str(path) in line for line in result.stderr.splitlines())


@pytest.mark.parametrize("args", [[], ["--structure", "a.json", "a.gds"], ["a.gds", "--structure"], ["a.gds", "--bogus"]],
                         ids=["nothing", "structure-first", "structure-without-file", "unknown-option"])
def test_usage(args):
    result = check_cli(*args)
    assert result.returncode == 2
    assert result.stderr.startswith("error:")


@pytest.mark.parametrize("name, kind", [("sky130/resistor_string_m", "mos"), ("sky130/mos_array_m", "resistor")],
                         ids=["segments-declared-as-fingers", "fingers-declared-as-segments"])
def test_row_kind_must_match(built, tmp_path, name, kind):
    gds, structure_path = built[name]
    structure = json.loads(structure_path.read_text())
    for row in structure["rows"]:
        row["kind"] = kind
    path = tmp_path / f"{flat(name)}.json"
    path.write_text(json.dumps(structure))

    failures = layout_check.check(gds, path)
    print(f"{name} with its row declared as {kind}:")
    report(failures)
    found, declared = ("gates", "resistor segments") if kind == "resistor" else ("resistor segments", "gates")
    assert any(f"1 row(s) of {found} in the layout" in line and "declares 0" in line for line in failures)
    assert any(f"0 row(s) of {declared} in the layout (none)" in line and "declares 1" in line for line in failures)


# Blocks drawn in code, in nm: ring band, hole beyond its rows, finger length, pitch, width and diffusion ends
BAND = 300
MARGIN = 600
LENGTH = 200
PITCH = 800
WIDTH = 1000
END = 400
ORDER = "DUUUUD"
CONTACT = 170


def finger_box(x, y, count):
    """Diffusion and poly extent of a row of fingers with its bottom left diffusion corner at (x, y)."""
    return db.Box(x, y - 200, x + 2 * END + (count - 1) * PITCH + LENGTH, y + WIDTH + 600)


class Block:
    """A block of rings and rows drawn in code on one kit, with its declared structure."""

    def __init__(self, kit_name):
        self.kit = kits.load(kit_name)
        self.layout = db.Layout()
        self.layout.dbu = self.kit.DBU
        self.cell = self.layout.create_cell("block")
        self.structure = {"cell": "block", "kit": kit_name, "rings": [], "rows": []}

    def draw(self, name, shape):
        self.cell.shapes(self.layout.layer(*self.kit.LAYERS[name])).insert(shape)

    def named(self, role):
        return getattr(self.kit, "LAYER_NAMES", {}).get(role, role)

    def um(self, box):
        return [round(value * self.layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top)]

    def place(self, box):
        return layout_check.place(box, self.layout.dbu)

    def contact(self, x, y):
        self.draw("licon", db.Box(x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2))

    def row(self, x, y, tie, mos="NMOS", order=ORDER, net="VSS", boxed=False):
        """Draw a row of fingers whose dummies are tied down or up to the ring band at y = tie; returns its box."""
        box = finger_box(x, y, len(order))
        diff = db.Box(x, y, box.right, y + WIDTH)
        self.draw("diff", diff)
        self.draw("psdm" if mos == "PMOS" else "nsdm", diff.enlarged(100, 100))
        if mos == "PMOS":
            self.draw("nwell", diff.enlarged(300, 300))

        # draw the fingers, and tie each dummy's gate and both sides to the rail's li
        middle = y + WIDTH // 2
        for index, letter in enumerate(order):
            left = x + END + index * PITCH
            self.draw("poly", db.Box(left, y - 200, left + LENGTH, y + WIDTH + 600))
            if letter != "D":
                continue
            head = y + WIDTH + 385
            before = x + END // 2 if index == 0 else left - (PITCH - LENGTH) // 2
            after = box.right - END // 2 if index == len(order) - 1 else left + LENGTH + (PITCH - LENGTH) // 2
            for point in ((left + LENGTH // 2, head), (before, middle), (after, middle)):
                self.contact(*point)
            self.draw("li", db.Box(before - 135, min(middle - 135, tie), after + 135, max(head + 135, tie)))

        device = self.kit.DEVICES["pfet" if mos == "PMOS" else "nfet"]
        row = {"order": order, "device": device, "w_um": WIDTH / 1000, "l_um": LENGTH / 1000, "dummy_net": net}
        if boxed:
            row["box"] = self.um(box)
        self.structure["rows"].append(row)
        return box

    def ring(self, kind, net, holes, guards=None):
        """Draw one tap loop around every hole, a ladder where holes are stacked a band apart, and declare a ring for each."""
        outers = [hole.enlarged(BAND, BAND) for hole in holes]
        band = db.Region()
        for outer in outers:
            band.insert(outer)
        band.merge()
        for hole in holes:
            band -= db.Region(hole)
        for name in ("tap", "li", "met1"):
            self.draw(name, band)

        # draw the implant and well, a tap contact on each bottom band and the rail's label
        self.draw("psdm" if kind == "ptap" else "nsdm", band.sized(100))
        if kind == "ntap":
            for outer in outers:
                self.draw("nwell", outer.enlarged(300, 300))
        for hole in holes:
            self.contact(hole.left + 400, hole.bottom - BAND // 2)
        self.cell.shapes(self.layout.layer(*self.kit.LAYERS["li_label"])).insert(
            db.Text(net, db.Trans(db.Point(holes[0].left + 200, holes[0].bottom - BAND // 2))))

        for index, (hole, outer) in enumerate(zip(holes, outers)):
            ring = {"kind": kind, "net": net, "hole": self.um(hole), "outer": self.um(outer)}
            if guards is not None:
                ring["guards"] = [self.um(box) for box in guards[index]]
            self.structure["rings"].append(ring)

    def erase(self, box, names=None):
        """Clear a box out of the named layers, or out of every layer; labels stay."""
        if names is None:
            indexes = self.layout.layer_indexes()
        else:
            indexes = [self.layout.layer(*self.kit.LAYERS[name]) for name in names]
        for index in indexes:
            erase_shapes(self.cell.shapes(index), box)

    def write(self, folder, name):
        gds, structure = folder / f"{name}.gds", folder / f"{name}.json"
        self.layout.write(str(gds))
        structure.write_text(json.dumps(self.structure, indent=2))
        return gds, structure

    def check(self, folder, name):
        failures = layout_check.check(*self.write(folder, name))
        print(f"{self.kit.NAME} {name}:")
        report(failures)
        return failures


def two_rings(kit_name):
    """An NMOS row in a p-tap ring beside a PMOS row in an n-well ring, at the same height; returns the block, holes and rows."""
    block = Block(kit_name)
    nmos = finger_box(0, 0, len(ORDER))
    nmos_hole = nmos.enlarged(MARGIN, MARGIN)
    pmos = finger_box(nmos_hole.right + 3000 + MARGIN, 0, len(ORDER))
    pmos_hole = pmos.enlarged(MARGIN, MARGIN)
    block.row(nmos.left, 0, nmos_hole.bottom - BAND // 2, boxed=True)
    block.row(pmos.left, 0, pmos_hole.bottom - BAND // 2, "PMOS", net="VDD", boxed=True)
    block.ring("ptap", "VSS", [nmos_hole], guards=[[nmos]])
    block.ring("ntap", "VDD", [pmos_hole], guards=[[pmos]])
    return block, [nmos_hole, pmos_hole], [nmos, pmos]


def ladder(kit_name):
    """Two NMOS rows stacked in one p-tap ladder, a rung between their holes; returns the block, holes and rows."""
    block = Block(kit_name)
    lower = finger_box(0, 0, len(ORDER))
    lower_hole = lower.enlarged(MARGIN, MARGIN)
    upper_y = lower_hole.top + BAND + MARGIN + 200
    upper = finger_box(0, upper_y, len(ORDER))
    upper_hole = upper.enlarged(MARGIN, MARGIN)
    block.row(0, 0, lower_hole.bottom - BAND // 2)
    block.row(0, upper_y, upper_hole.bottom - BAND // 2)
    block.ring("ptap", "VSS", [lower_hole, upper_hole], guards=[[lower], [upper]])
    return block, [lower_hole, upper_hole], [lower, upper]


def rung(holes):
    """A slot one grid step wide across the rung between two stacked holes, a third of the way along."""
    lower, upper = holes
    x = (lower.left + lower.width() // 3) // SLOT * SLOT
    return db.Box(x, lower.top, x + SLOT, upper.bottom)


@pytest.mark.parametrize("kit_name", KITS)
def test_block_with_two_rings_passes(tmp_path, kit_name):
    block, _, _ = two_rings(kit_name)
    assert block.check(tmp_path, "two_rings") == []

    # expect the command to pass the block and count both rings and rows
    gds, structure = block.write(tmp_path, "two_rings")
    result = check_cli(gds, "--structure", structure)
    assert result.returncode == 0
    print(result.stdout.strip())
    assert "pass, 2 ring(s)" in result.stdout and "2 row(s) with 4 dummies on VDD, VSS" in result.stdout


@pytest.mark.parametrize("kit_name", KITS)
def test_shared_ring_passes(tmp_path, kit_name):
    block, _, _ = ladder(kit_name)
    failures = block.check(tmp_path, "ladder")
    assert failures == []
    _, summary = layout_check.examine(tmp_path / "ladder.gds", tmp_path / "ladder.json")
    print(summary)
    assert "pass, 2 ring(s)" in summary and "2 row(s) with 4 dummies" in summary


@pytest.mark.parametrize("number", (1, 2))
@pytest.mark.parametrize("kit_name", KITS)
def test_ring_opened_in_block(tmp_path, kit_name, number):
    block, holes, _ = two_rings(kit_name)
    hole = holes[number - 1]
    gap = slot(hole.enlarged(BAND, BAND), hole, "top")
    block.erase(gap)
    failures = block.check(tmp_path, f"ring_{number}_opened")

    # expect the cut ring to fail on every layer, and the other ring to pass
    name = f"ring {number} ({block.structure['rings'][number - 1]['kind']}"
    where = block.place(gap)
    for layer in ("tap", *block.kit.RING_METALS):
        assert any(line.startswith(f"{tmp_path / f'ring_{number}_opened.gds'}: block: {name}") and
                   f"{block.named(layer)} is not closed around the hole, gap at {where}" in line for line in failures)
    assert not any(f"ring {3 - number} " in line for line in failures)


@pytest.mark.parametrize("layers", [None, ["li"]], ids=["all-layers", "li-only"])
@pytest.mark.parametrize("kit_name", KITS)
def test_shared_ring_rung_cut(tmp_path, kit_name, layers):
    block, holes, _ = ladder(kit_name)
    gap = rung(holes)
    block.erase(gap, layers)
    failures = block.check(tmp_path, "rung_cut")

    # expect both rings to lose their own opening where the rung is cut
    cut = ("tap", *block.kit.RING_METALS) if layers is None else layers
    where = block.place(gap)
    for number in (1, 2):
        for layer in cut:
            assert any(f"ring {number} (ptap VSS): {block.named(layer)} is not closed around the hole, gap at {where}" in line
                       for line in failures)
    refused = "tap" if layers is None else "li"
    assert any(f"ring 1 (ptap VSS): the {block.named(refused)} opening at" in line and "holds the hole of ring 2" in line
               for line in failures)
    assert any(f"ring 2 (ptap VSS): the {block.named(refused)} opening at" in line and "holds the hole of ring 1" in line
               for line in failures)
    if layers is not None:
        assert not any("tap is not closed" in line for line in failures)


@pytest.mark.parametrize("kit_name", KITS)
def test_inverter_outside_every_ring(tmp_path, kit_name):
    block, holes, _ = two_rings(kit_name)

    # draw an inverter beyond the n-well ring: one poly strip over an n and a p diffusion
    x = holes[1].right + BAND + 2000
    nmos, pmos = db.Box(x, 0, x + 1000, 1000), db.Box(x, 2500, x + 1000, 3500)
    block.draw("diff", nmos)
    block.draw("nsdm", nmos.enlarged(100, 100))
    block.draw("diff", pmos)
    block.draw("psdm", pmos.enlarged(100, 100))
    block.draw("nwell", pmos.enlarged(300, 300))
    block.draw("poly", db.Box(x + 400, -200, x + 600, 3700))
    failures = block.check(tmp_path, "inverter")

    for mos, kind, box in (("NMOS", "ptap", nmos), ("PMOS", "ntap", pmos)):
        gate = db.Box(x + 400, box.bottom, x + 600, box.top)
        assert any(line.endswith(f"block: {mos} gate at {block.place(gate)} lies in no {kind} ring") for line in failures)


@pytest.mark.parametrize("number, side", [(1, "right"), (2, "left")], ids=["row-1-right", "row-2-left"])
@pytest.mark.parametrize("kit_name", KITS)
def test_missing_dummy_in_boxed_row(tmp_path, kit_name, number, side):
    # draw two rows at one height in one ring, each declared by its box
    block = Block(kit_name)
    first = finger_box(0, 0, len(ORDER))
    second = finger_box(first.right + 1500, 0, len(ORDER))
    hole = (first + second).enlarged(MARGIN, MARGIN)
    for box in (first, second):
        block.row(box.left, 0, hole.bottom - BAND // 2, boxed=True)
    block.ring("ptap", "VSS", [hole], guards=[[first, second]])
    assert block.check(tmp_path, "side_by_side") == []

    # erase the dummy that faces the other row, keeping its diffusion and the ring
    box = (first, second)[number - 1]
    if side == "right":
        left = box.right - END - LENGTH - (PITCH - LENGTH) // 2 - 135
        dummy = db.Box(left, hole.bottom, box.right, box.top)
    else:
        dummy = db.Box(box.left, hole.bottom, box.left + END + LENGTH + (PITCH - LENGTH) // 2 + 135, box.top)
    block.erase(dummy, ["poly", "licon", "li"])
    failures = block.check(tmp_path, "dummy_missing")

    name = f"row {number} in its box {block.place(box)}"
    assert any(f"{name}: no dummy at the {side} end" in line for line in failures)
    assert any(f"{name}: 5 finger(s) in the layout, order {ORDER} declares 6" in line for line in failures)
    assert not any(f"row {3 - number}" in line for line in failures)


@pytest.mark.parametrize("where", ("guard", "row"))
@pytest.mark.parametrize("kit_name", KITS)
def test_declared_box_without_device(tmp_path, kit_name, where):
    block, holes, rows = two_rings(kit_name)

    # declare a box in the empty corner of the p-tap ring's hole
    hole = holes[0]
    empty = db.Box(hole.left + 100, hole.bottom + 100, rows[0].left - 100, hole.bottom + 400)
    if where == "guard":
        block.structure["rings"][0]["guards"].append(block.um(empty))
        message = f"ring 1 (ptap VSS): declared box with no device at {block.place(empty)}"
    else:
        block.structure["rows"][0]["box"] = block.um(empty)
        message = f"row 1: declared box with no gates at {block.place(empty)}"
    failures = block.check(tmp_path, f"empty_{where}")
    assert any(line.endswith(f"block: {message}") for line in failures)


@pytest.mark.parametrize("kit_name", KITS)
def test_pmos_in_ptap_ring(tmp_path, kit_name):
    block = Block(kit_name)
    nmos = finger_box(0, 0, len(ORDER))
    pmos_y = nmos.top + 1500 + 200
    pmos = finger_box(0, pmos_y, len(ORDER))
    hole = (nmos + pmos).enlarged(MARGIN, MARGIN)
    block.row(0, 0, hole.bottom - BAND // 2)
    block.row(0, pmos_y, hole.top + BAND // 2, "PMOS")
    block.ring("ptap", "VSS", [hole])
    failures = block.check(tmp_path, "pmos_in_ptap")

    # expect every PMOS gate and no NMOS gate to be reported
    wrong = [line for line in failures if "PMOS gate at" in line and "lies in ring 1 (ptap VSS) and in no ntap ring" in line]
    assert len(wrong) == len(ORDER)
    assert not any("NMOS gate" in line for line in failures)
    assert len(failures) == len(wrong)


GARBLED = {
    "guards-text": ("rings", "guards", "0 0 1 1"),
    "guards-empty": ("rings", "guards", []),
    "guards-three-numbers": ("rings", "guards", [[0, 0, 1]]),
    "guards-text-number": ("rings", "guards", [[0, 0, "1", 1]]),
    "guards-flat": ("rings", "guards", [0, 0, 1, 1]),
    "box-three-numbers": ("rows", "box", [0, 0, 1]),
    "box-text": ("rows", "box", "0 0 1 1"),
    "box-reversed": ("rows", "box", [1, 0, 0, 1]),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_block_entry(tmp_path, case):
    block, _, _ = two_rings(KIT)
    table, key, value = GARBLED[case]
    block.structure[table][0][key] = value
    gds, structure = block.write(tmp_path, "garbled")

    # check through the API
    failures = layout_check.check(gds, structure)
    print(f"{case}:")
    report(failures)
    where = "ring 1" if table == "rings" else "row 1"
    assert len(failures) == 1
    assert failures[0].startswith(f"error: {structure}: {where} has a bad '{key}'")

    # check through the command
    result = check_cli(gds, "--structure", structure)
    assert result.returncode == 1
    assert result.stdout == ""
