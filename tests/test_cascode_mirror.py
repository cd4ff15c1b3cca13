"""Cascode mirror layout tests"""

import collections
from pathlib import Path

import klayout.db as db
import pytest

from snalt import layout_check, schematics
from snalt.devices import SizeError
from snalt.kits import sky130 as kit
from snalt.primitives import cascode_mirror
from snalt.sizing import primitives as sizing

TABLE = sizing.table("sky130")["cells"]
MIRRORS = [name for name, cell in TABLE.items() if cell["primitive"] == "cascode_mirror"]
RULES = kit.RULES

# Diffusion from a unit's outer gate edge to its outer edge
DIFF_END = RULES["licon_diff_enc"] + RULES["licon"] + RULES["licon_gate_space"]

# Shift of a moved unit, one grid step
STEP = kit.GRID

# Drawn only here, to cover an output count between the sizes' 1 and 8
TWO_OUTPUTS = "cascode_mirror_two"
CELLS = {**{name: TABLE[name] for name in MIRRORS}, TWO_OUTPUTS: {**TABLE["cascode_mirror_m"], "outputs": 2}}


def branch_name(branch):
    return "IN" if branch == 0 else f"OUT{branch}"


def check_order(branches, outputs, reference):
    """Problems with a sequence of branches along a row: the reference in the middle and each branch mirrored about it."""
    problems = []
    expected = {reference: 2} | {branch: 2 for branch in outputs}
    if len(branches) != 2 * len(expected):
        problems.append(f"{len(branches)} units, expected {2 * len(expected)}")
    counts = collections.Counter(branches)
    if counts != expected:
        problems.append(f"units of each branch {dict(counts)}, expected {expected}")
    middle = len(branches) // 2
    if branches[middle - 1:middle + 1] != [reference, reference]:
        problems.append(f"reference {reference!r} is not in the middle of {branches}")
    unmirrored = [index for index in range(len(branches)) if branches[index] != branches[-1 - index]]
    if unmirrored:
        problems.append(f"places {unmirrored} of {branches} do not mirror about the middle")
    return problems


def unit(cell, first, second):
    """Nets and place of one two-finger unit: gates, the two outer columns and the shared middle column."""
    left, right = cell.terminals(first), cell.terminals(second)
    return {
        "gates": (left["gate"], right["gate"]),
        "outer": (left["source"], right["drain"]),
        "middle": (left["drain"], right["source"]),
        "boxes": (first.bbox(), second.bbox()),
        "twice_x": first.bbox().left + second.bbox().right,
    }


def extract(path):
    """Units of both rows of one GDS, with nets from the layout check's own extraction.

    Each row drops its end dummies and pairs the remaining fingers into units, left to right.
    """
    layout = layout_check.read_gds(Path(path))
    top = layout.top_cell()
    cell = layout_check.Cell(layout, top, kit, {}, path)
    cell.connect()
    rows = cell.gate_rows()
    units = []
    for gates in rows:
        inner = gates[1:-1]
        units.append([unit(cell, inner[index], inner[index + 1]) for index in range(0, len(inner) - 1, 2)])
    mirror_gates = rows[-1] if rows else []
    return {
        "cell": top.name,
        "labels": cell.labels,
        "rows": len(rows),
        "cascode": units[0] if len(units) == 2 else [],
        "mirror": units[-1] if len(units) == 2 else [],
        "twice_centre": mirror_gates[0].bbox().left + mirror_gates[-1].bbox().right if mirror_gates else None,
        "layout": layout,
        "top": top,
    }


def labels_of(extraction, net):
    return sorted(extraction["labels"].get(net, ())) if net is not None else ["(nothing drawn)"]


def check_rows(extraction, outputs):
    """Problems with the row and unit counts."""
    wanted = 2 * (outputs + 1)
    problems = []
    if extraction["rows"] != 2:
        problems.append(f"{extraction['rows']} rows of gates, expected 2")
    for row in ("mirror", "cascode"):
        if len(extraction[row]) != wanted:
            problems.append(f"{row} row has {len(extraction[row])} units, expected {wanted}")
    return problems


def check_gates(extraction):
    """Problems with the gate nets: every mirror gate on one net G, unlabelled, and every cascode gate on IN."""
    problems = []
    mirror = {net for device in extraction["mirror"] for net in device["gates"]}
    if len(mirror) != 1:
        problems.append(f"mirror gates on {len(mirror)} nets, expected one")
    for net in mirror:
        if extraction["labels"].get(net):
            problems.append(f"mirror gate net carries the labels {labels_of(extraction, net)}, expected none (G)")
    for column, device in enumerate(extraction["cascode"]):
        for net in device["gates"]:
            if labels_of(extraction, net) != ["IN"]:
                problems.append(f"cascode gate of unit {column} on {labels_of(extraction, net)}, expected IN")
    return problems


def check_branches(extraction, outputs):
    """Problems with each unit's drains, sources and middle node against the order of its column."""
    problems = []
    branches = cascode_mirror.order(outputs)
    mirror_gate = {net for device in extraction["mirror"] for net in device["gates"]}
    middles = {}
    for column, (branch, low, high) in enumerate(zip(branches, extraction["mirror"], extraction["cascode"])):
        name = branch_name(branch)
        where = f"unit {column} ({name})"
        for net in high["outer"]:
            if labels_of(extraction, net) != [name]:
                problems.append(f"{where}: cascode drain on {labels_of(extraction, net)}, expected {name}")
        for net in low["outer"]:
            if labels_of(extraction, net) != ["VSS"]:
                problems.append(f"{where}: mirror source on {labels_of(extraction, net)}, expected VSS")
        if len(set(low["middle"]) | set(high["middle"])) != 1:
            problems.append(f"{where}: mirror drain and cascode source are not one node")
        middle = low["middle"][0]
        if branch == 0 and {middle} != mirror_gate:
            problems.append(f"{where}: reference mirror drain is not on the mirror gate net G")
        if branch != 0:
            if middle in mirror_gate:
                problems.append(f"{where}: output middle node is on the mirror gate net G")
            if extraction["labels"].get(middle):
                problems.append(f"{where}: middle node carries the labels {labels_of(extraction, middle)}")
            middles.setdefault(branch, set()).add(middle)
    for branch, nets in middles.items():
        if len(nets) != 2:
            problems.append(f"{branch_name(branch)}: the middle nodes of stacks A and B are joined")
    return problems


def check_places(extraction, outputs):
    """Problems with unit places: each branch mirrored about the mirror row's centre, each cascode over its mirror unit."""
    problems = []
    places = {}
    for column, (branch, low, high) in enumerate(zip(cascode_mirror.order(outputs), extraction["mirror"],
                                                     extraction["cascode"])):
        if high["twice_x"] != low["twice_x"]:
            problems.append(f"unit {column}: cascode centre {high['twice_x'] / 2} nm is not over "
                            f"its mirror unit at {low['twice_x'] / 2} nm")
        places.setdefault(branch, []).append(low["twice_x"])
    for branch, twice in places.items():
        if len(twice) == 2 and sum(twice) != 2 * extraction["twice_centre"]:
            problems.append(f"{branch_name(branch)}: units at {twice[0] / 2} and {twice[1] / 2} nm are not mirrored "
                            f"about the row centre {extraction['twice_centre'] / 2} nm")
    return problems


def texts(extraction, layer):
    found = db.Texts(extraction["top"].begin_shapes_rec(extraction["layout"].layer(*kit.LAYERS[layer])))
    return list(found.each())


def shapes(extraction, layer):
    return db.Region(extraction["top"].begin_shapes_rec(extraction["layout"].layer(*kit.LAYERS[layer]))).merged()


def check_tracks(extraction, outputs):
    """Problems with the met2 tracks: one labelled, pinned horizontal track for IN and for each OUTk, over its units."""
    problems = []
    wanted = [branch_name(branch) for branch in range(outputs + 1)]
    labels = texts(extraction, "met2_label")
    found = sorted(text.string for text in labels)
    if found != sorted(wanted):
        problems.append(f"met2 labels {found}, expected {sorted(wanted)}")
    if "VSS" not in {text.string for text in texts(extraction, "met1_label")}:
        problems.append("no VSS label on met1")
    metal, pins = shapes(extraction, "met2"), shapes(extraction, "met2_pin")
    spans = {}
    for branch, device in zip(cascode_mirror.order(outputs), extraction["cascode"]):
        spans.setdefault(branch_name(branch), []).extend(box for box in device["boxes"])
    for text in labels:
        if text.string not in spans:
            continue
        spot = db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
        track = metal.interacting(db.Region(spot))
        if track.is_empty():
            problems.append(f"{text.string}: label at ({text.x}, {text.y}) sits on no met2")
            continue
        box = track.bbox()
        if pins.interacting(db.Region(spot)).is_empty():
            problems.append(f"{text.string}: no met2 pin under the label")
        if box.width() <= box.height():
            problems.append(f"{text.string}: met2 under the label is not a horizontal track ({box})")
        units = spans[text.string]
        left, right = min(gate.left for gate in units), max(gate.right for gate in units)
        if box.left >= left or box.right <= right:
            problems.append(f"{text.string}: track {box.left}..{box.right} nm does not span its units {left}..{right} nm")
    return problems


def check_all(extraction, outputs):
    return {
        "rows": check_rows(extraction, outputs),
        "gates": check_gates(extraction),
        "branches": check_branches(extraction, outputs),
        "places": check_places(extraction, outputs),
        "tracks": check_tracks(extraction, outputs),
    }


def report(problems):
    for kind, lines in problems.items():
        for line in lines:
            print(f"  {kind}: {line}")


@pytest.fixture(scope="module")
def drawn(built_cells, tmp_path_factory):
    """Every cascode mirror cell built by the project's command, and one of two outputs drawn directly."""
    work, table = built_cells
    paths = {name: work / "gds" / "sky130" / f"{name}.gds" for name in table if name in MIRRORS}

    # draw the two-output cell
    layout, _, _ = cascode_mirror.draw(kit, TWO_OUTPUTS, CELLS[TWO_OUTPUTS])
    paths[TWO_OUTPUTS] = tmp_path_factory.mktemp("cascode_mirror") / f"{TWO_OUTPUTS}.gds"
    layout.write(str(paths[TWO_OUTPUTS]))
    print(f"drew {', '.join(paths)}")
    return paths


@pytest.mark.parametrize("outputs", [1, 2, 8])
def test_order_is_common_centroid(outputs):
    branches = cascode_mirror.order(outputs)
    print(f"{outputs} output(s): {branches}")
    assert check_order(branches, range(1, outputs + 1), 0) == []


@pytest.mark.parametrize("branches, outputs", [
    ([1, 0, 1, 0], 1),
    ([2, 1, 0, 0, 2, 1], 2),
    ([1, 0, 0, 1, 1], 1),
    ([2, 0, 0, 2], 2),
    ([0, 1, 1, 0], 1),
    ([], 1),
], ids=["reference-off-centre", "shifted-outputs", "extra-unit", "missing-output", "outputs-in-middle", "empty"])
def test_order_check_catches(branches, outputs):
    problems = check_order(branches, range(1, outputs + 1), 0)
    print(f"{branches}: {problems}")
    assert problems


@pytest.mark.parametrize("change, words", [
    ({"outputs": 0}, ["outputs", "at least 1", "0"]),
    ({"outputs": -1}, ["outputs", "-1"]),
    ({"outputs": True}, ["outputs", "True"]),
    ({"outputs": 1.5}, ["outputs", "1.5"]),
    ({"outputs": 8.0}, ["outputs", "8.0"]),
    ({"outputs": "2"}, ["outputs", "'2'"]),
    ({"outputs": None}, ["outputs", "None"]),
    ({"fingers": 3}, ["4 fingers", "got 3"]),
    ({"fingers": 5}, ["4 fingers", "got 5"]),
    ({"fingers": 2}, ["4 fingers", "got 2"]),
], ids=["no-outputs", "negative", "bool", "fraction", "float", "text", "none", "three-fingers", "five-fingers",
        "two-fingers"])
def test_draw_refuses(change, words):
    cell = {**TABLE["cascode_mirror_s"], **change}
    with pytest.raises(SizeError) as caught:
        cascode_mirror.draw(kit, "cascode_mirror_s", cell)
    print(f"{change}: {caught.value}")
    for word in words:
        assert word in str(caught.value)


def test_draw_refuses_missing_outputs():
    cell = {field: value for field, value in TABLE["cascode_mirror_s"].items() if field != "outputs"}
    with pytest.raises(SizeError) as caught:
        cascode_mirror.draw(kit, "cascode_mirror_s", cell)
    print(caught.value)
    assert "outputs" in str(caught.value)


@pytest.mark.parametrize("outputs", [1, 2])
def test_draw_takes_one_or_two_outputs(outputs):
    layout, top, structure = cascode_mirror.draw(kit, "cascode_mirror_s", {**TABLE["cascode_mirror_s"], "outputs": outputs})
    print(f"{outputs} output(s): ports {structure['ports']}, rows {[row['order'] for row in structure['rows']]}")
    assert structure["ports"] == ["IN", *(f"OUT{branch}" for branch in range(1, outputs + 1)), "VSS"]
    assert not top.bbox().empty()


@pytest.mark.parametrize("name", CELLS)
def test_drawn_nets_and_places(drawn, name):
    outputs = CELLS[name]["outputs"]
    extraction = extract(drawn[name])
    assert extraction["cell"] == name
    problems = check_all(extraction, outputs)
    print(f"{name}: {len(extraction['mirror'])} mirror and {len(extraction['cascode'])} cascode units, "
          f"order {[branch_name(branch) for branch in cascode_mirror.order(outputs)]}")
    report(problems)
    assert problems == {kind: [] for kind in problems}


class Copy:
    """A drawn cell read back for editing, flattened, with its extracted units."""

    def __init__(self, path, outputs):
        self.outputs = outputs
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.top_cell()
        self.cell.flatten(True)
        self.units = extract(path)
        self.branches = cascode_mirror.order(outputs)
        self.box = self.cell.bbox()

    def index(self, name):
        return self.layout.layer(*kit.LAYERS[name])

    def column(self, branch, side=0):
        """Column of one unit of a branch: side 0 for stack A on the left, 1 for B on the right."""
        return [index for index, value in enumerate(self.branches) if value == branch][side]

    def gates(self, row, column):
        return self.units[row][column]["boxes"]

    def row_span(self, row):
        boxes = [box for device in self.units[row] for box in device["boxes"]]
        return min(box.bottom for box in boxes), max(box.top for box in boxes)

    def gap(self, row, column):
        """x range of the diffusion gap right of a unit."""
        return self.gates(row, column)[1].right + DIFF_END, self.gates(row, column + 1)[0].left - DIFF_END

    def erase(self, names, box):
        for name in names:
            layer = self.cell.shapes(self.index(name))
            kept = db.Region(layer) - db.Region(box)
            layer.clear()
            layer.insert(kept)

    def add(self, name, box):
        self.cell.shapes(self.index(name)).insert(box)

    def shift(self, box, dx):
        """Move every shape that lies wholly inside a box, on every layer, by dx."""
        for index in self.layout.layer_indexes():
            layer = self.cell.shapes(index)
            for shape in [shape for shape in layer.each() if box.contains(shape.bbox().p1) and box.contains(shape.bbox().p2)]:
                shape.transform(db.Trans(dx, 0))

    def drop_label(self, name, replacement=None):
        layer = self.cell.shapes(self.index("met2_label"))
        for shape in [shape for shape in layer.each() if shape.is_text() and shape.text.string == name]:
            if replacement is not None:
                layer.insert(db.Text(replacement, shape.text.trans))
            layer.erase(shape)

    def write(self, path):
        self.layout.write(str(path))
        return extract(path)


def cut_mirror_strap(copy):
    # cut the li gate strap under the mirror row between the two leftmost units
    low, _ = copy.row_span("mirror")
    left, right = copy.gap("mirror", 0)
    copy.erase(["li"], db.Box(left, low - 2000, right, low))


def cut_cascode_strap(copy):
    # cut the li gate strap under the cascode row between the two leftmost units
    _, mirror_top = copy.row_span("mirror")
    low, _ = copy.row_span("cascode")
    left, right = copy.gap("cascode", 0)
    copy.erase(["li"], db.Box(left, mirror_top, right, low))


def lift_reference_drain(copy):
    # take out the mcon that lands the left reference unit's middle line on the G strap
    low, _ = copy.row_span("mirror")
    first, second = copy.gates("mirror", copy.column(0))
    copy.erase(["mcon"], db.Box(first.right, low - 2000, second.left, low))


def open_output_drain(copy):
    # take out the via1 that lifts the left drain of OUT3's stack A to its track
    _, high = copy.row_span("cascode")
    first, _ = copy.gates("cascode", copy.column(min(3, copy.outputs)))
    copy.erase(["via1"], db.Box(first.left - DIFF_END, high, first.left, copy.box.top))


def open_mirror_source(copy):
    # take out the via1s that drop the left source of OUT1's stack B to the source bus
    low, _ = copy.row_span("mirror")
    first, _ = copy.gates("mirror", copy.column(1, 1))
    copy.erase(["via1"], db.Box(first.left - DIFF_END, copy.box.bottom, first.left, low))


def join_middles(copy):
    # join the middle nodes of OUT1's two stacks with a met2 bar across the channel
    _, mirror_top = copy.row_span("mirror")
    low, _ = copy.row_span("cascode")
    y = (mirror_top + low) // 2 // STEP * STEP
    half = RULES["via1"] // 2
    ends = []
    for side in (0, 1):
        first, second = copy.gates("mirror", copy.column(1, side))
        x = (first.right + second.left) // 2 // STEP * STEP
        copy.add("via1", db.Box(x - half, y - half, x + half, y + half))
        ends.append(x)
    copy.add("met2", db.Box(ends[0] - 2 * half, y - 2 * half, ends[1] + 2 * half, y + 2 * half))


def shift_unit(copy):
    # move the leftmost unit, both rows and its wires, one grid step to the right
    first, second = copy.gates("mirror", 0)
    left, right = first.left - DIFF_END - RULES["diff_space"] // 2, second.right + DIFF_END + RULES["diff_space"] // 2
    copy.shift(db.Box(left, copy.box.bottom, right, copy.box.top), STEP)


def shift_cascode(copy):
    # move the leftmost cascode unit and its drain lines, but not its mirror unit, one grid step to the right
    first, second = copy.gates("mirror", 0)
    left, right = first.left - DIFF_END - RULES["diff_space"] // 2, second.right + DIFF_END + RULES["diff_space"] // 2
    _, mirror_top = copy.row_span("mirror")
    copy.shift(db.Box(left, mirror_top + 1, right, copy.box.top), STEP)


def drop_out_label(copy):
    # drop the label of the last output
    copy.drop_label(f"OUT{copy.outputs}")


def garble_out_label(copy):
    # rename the label of the last output
    copy.drop_label(f"OUT{copy.outputs}", f"OUT0{copy.outputs}")


def drop_out_pin(copy):
    # erase the pin shape under the last output's label
    label = [shape.text for shape in copy.cell.shapes(copy.index("met2_label")).each()
             if shape.text.string == f"OUT{copy.outputs}"][0]
    pins = copy.cell.shapes(copy.index("met2_pin"))
    for shape in [shape for shape in pins.each() if shape.bbox().contains(db.Point(label.x, label.y))]:
        pins.erase(shape)


def shorten_track(copy):
    # cut the last output's track back from its left end, over the drains of stack A
    column = copy.column(copy.outputs)
    first, second = copy.gates("cascode", column)
    _, high = copy.row_span("cascode")
    copy.erase(["met2"], db.Box(copy.box.left, high, (first.left + second.right) // 2, copy.box.top))


EDITS = {
    "cut-mirror-strap": (cut_mirror_strap, "gates", ["mirror gates on 2 nets"]),
    "cut-cascode-strap": (cut_cascode_strap, "gates", ["cascode gate of unit 0", "expected IN"]),
    "lift-reference-drain": (lift_reference_drain, "branches", ["reference mirror drain is not on the mirror gate net"]),
    "open-output-drain": (open_output_drain, "branches", ["cascode drain on", "expected OUT"]),
    "open-mirror-source": (open_mirror_source, "branches", ["(OUT1): mirror source on", "expected VSS"]),
    "join-middles": (join_middles, "branches", ["OUT1: the middle nodes of stacks A and B are joined"]),
    "shift-unit": (shift_unit, "places", ["not mirrored about the row centre"]),
    "shift-cascode": (shift_cascode, "places", ["unit 0: cascode centre", "is not over"]),
    "drop-label": (drop_out_label, "tracks", ["met2 labels"]),
    "garble-label": (garble_out_label, "tracks", ["met2 labels", "OUT0"]),
    "drop-pin": (drop_out_pin, "tracks", ["no met2 pin under the label"]),
    "shorten-track": (shorten_track, "tracks", ["does not span its units"]),
}


@pytest.mark.parametrize("name", ["cascode_mirror_s", "cascode_mirror_l"])
@pytest.mark.parametrize("edit", EDITS)
def test_edited_copy_fails(drawn, tmp_path, name, edit):
    change, kind, words = EDITS[edit]
    outputs = CELLS[name]["outputs"]
    copy = Copy(drawn[name], outputs)
    change(copy)
    problems = check_all(copy.write(tmp_path / f"{name}.gds"), outputs)
    print(f"{name}, {edit}:")
    report(problems)
    assert any(all(word in line for word in words) for line in problems[kind]), f"no {kind} problem names {words}"


def test_garbled_gds_is_refused(drawn, tmp_path):
    missing = tmp_path / "absent.gds"
    garbled = tmp_path / "garbled.gds"
    data = drawn["cascode_mirror_s"].read_bytes()
    garbled.write_bytes(data[: len(data) // 2])
    for path, words in ((missing, "missing"), (garbled, "not a readable GDS file")):
        with pytest.raises(layout_check.InputError) as caught:
            extract(path)
        print(caught.value)
        assert words in str(caught.value)


def test_empty_cell_fails_every_count(tmp_path):
    layout = db.Layout()
    layout.dbu = kit.DBU
    top = layout.create_cell("cascode_mirror_s")
    top.shapes(layout.layer(*kit.LAYERS["met1"])).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    problems = check_all(extract(path), 1)
    report(problems)
    assert problems["rows"] and problems["tracks"]


@pytest.mark.parametrize("outputs, drawn", [(7, 8), (9, 8), (2, 1)], ids=["fewer-than-eight", "more-than-eight", "more-than-one"])
def test_schematic_output_count_must_match(tmp_path, outputs, drawn):
    template = schematics.SOURCE / "sky130" / f"cascode_mirror_{drawn}.sch"
    cell = {**TABLE["cascode_mirror_l"], "outputs": outputs}
    with pytest.raises(schematics.SchematicError) as caught:
        schematics.fill(template, "cascode_mirror_l", cell, tmp_path / "cascode_mirror_l.sch")
    print(caught.value)
    assert f"draws {drawn} outputs, but cell cascode_mirror_l has {outputs}" in str(caught.value)
    assert not (tmp_path / "cascode_mirror_l.sch").exists()


def test_schematic_for_each_output_count():
    for name in MIRRORS:
        assert schematics.template_name(TABLE[name]) == f"cascode_mirror_{TABLE[name]['outputs']}.sch"
        assert (schematics.SOURCE / "sky130" / schematics.template_name(TABLE[name])).is_file()
    assert schematics.template_name(TABLE["mos_array_s"]) == "mos_array.sch"
    missing = {**TABLE["cascode_mirror_l"], "outputs": 3}
    assert not (schematics.SOURCE / "sky130" / schematics.template_name(missing)).is_file()
