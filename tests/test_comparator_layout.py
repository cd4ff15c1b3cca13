"""Comparator layout tests"""

import collections
import json
from pathlib import Path

import klayout.db as db
import pytest

from snalt import kits, layout_check
from snalt.blocks import comparator, router

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.load("sky130")

# Sizes of the latest build, and a committed copy of the sizing code's output for that file, cut down to the
# tables that the layout reads, so that these tests also run without a fresh sizing
BUILT = ROOT / "build" / "params" / "comparator_sky130.json"
COMMITTED = ROOT / "tests" / "cases" / "comparator_sky130_params.json"
SOURCES = {"built": BUILT, "committed": COMMITTED}

PORTS = ("INP", "INN", "CLK", "IBIAS", "OUTP", "OUTN", "VDD", "VSS")
EDGES = {"INP": "bottom", "INN": "bottom", "IBIAS": "bottom", "VSS": "bottom", "OUTP": "top", "OUTN": "top",
         "VDD": "top", "CLK": "left"}

# Twin nets, left-hand name first: those routed as their twin's image, those routed as they stand, and nets that
# run on the axis or span it
IMAGED = (("PN", "PP"), ("X2", "X1"), ("SN", "SP"))
CROSSED = (("INP", "INN"), ("CA", "CB"), ("LP", "LN"), ("SBN", "SBP"), ("OUTN", "OUTP"))
AXIS = ("CLK", "S", "CLKI", "CLKB", "TAIL", "IBIAS", "VDD", "VSS")


class Drawn:
    """The comparator as built from one parameter file: its GDS read back, its structure and the block drawn."""

    def __init__(self, source, gds, structure_path, block):
        self.source = source
        self.gds = gds
        self.structure_path = structure_path
        self.structure = json.loads(structure_path.read_text())
        self.block = block
        self.layout, self.cell = self.read()

    def read(self):
        """A fresh copy of the GDS, flattened, to look at or to change."""
        layout = layout_check.read_gds(self.gds)
        cell = layout.cell(comparator.CELL)
        assert cell is not None, f"{self.gds} holds no cell {comparator.CELL}"
        cell.flatten(True)
        return layout, cell


@pytest.fixture(scope="module", params=list(SOURCES))
def drawn(request, tmp_path_factory):
    source = SOURCES[request.param]
    # a missing parameter file fails the test rather than skipping it, since make test builds it first
    if not source.exists():
        pytest.fail(f"{source.relative_to(ROOT)} is missing: `make sizing` writes it")
    sized = json.loads(source.read_text())

    # keep the block that finish() routes, for its terminals
    kept = {}
    finish = comparator.finish

    def keep(block, *args):
        kept["block"] = block
        return finish(block, *args)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(comparator, "finish", keep)
        layout, cell, structure = comparator.build(KIT, sized)

    folder = tmp_path_factory.mktemp(f"comparator_{request.param}")
    gds, structure_path = folder / "comparator.gds", folder / "comparator.json"
    layout.write(str(gds))
    structure_path.write_text(json.dumps(structure, indent=2) + "\n")
    box = cell.dbbox()
    print(f"\n{request.param}: comparator from {source.relative_to(ROOT)}, {box.width():.2f} x {box.height():.2f} um")
    return Drawn(request.param, gds, structure_path, kept["block"])


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*KIT.LAYERS[name]))).merged()


def texts(layout, cell, name):
    return list(db.Texts(cell.begin_shapes_rec(layout.layer(*KIT.LAYERS[name]))).each())


def mirror(box):
    return db.Box(-box.right, box.bottom, -box.left, box.top)


def image(terminals):
    """A net's terminals as a count of (node, layer), and the same for their mirror image."""
    found = collections.Counter((tuple(node), terminal.layer) for terminal in terminals for node in terminal.nodes)
    mirrored = collections.Counter({((-node[0], node[1]), layer): count for (node, layer), count in found.items()})
    return found, mirrored


def label_terminals(drawn, layout, cell):
    """Label every terminal's node with its net: on met3 at a landing, on met4 at a pin or track."""
    layers = {router.VERTICAL: "met3_label", router.HORIZONTAL: "met4_label"}
    for net, terminals in drawn.block.terminals.items():
        for terminal in terminals:
            node = terminal.nodes[0]
            index = layout.layer(*KIT.LAYERS[layers[terminal.layer]])
            cell.shapes(index).insert(db.Text(net, node[0] * comparator.PITCH_X, node[1] * comparator.PITCH_Y))


def extract(drawn, layout, cell):
    extraction = layout_check.Cell(layout, cell, KIT, drawn.structure, drawn.gds)
    extraction.connect()
    return extraction


def nets_by_name(extraction):
    names = collections.defaultdict(set)
    for net, labels in extraction.labels.items():
        for name in labels:
            names[name].add(net)
    return names


# Cell, ports and structure

def test_cell_and_ports_at_the_edges(drawn):
    layout, cell = drawn.layout, drawn.cell
    assert [top.name for top in layout.top_cells()] == ["comparator"]
    assert drawn.structure["cell"] == "comparator"
    assert drawn.structure["ports"] == list(PORTS)

    # check each port's label lies on a met4 pin that reaches its edge
    edge = cell.bbox()
    met4, pins = region(layout, cell, "met4"), region(layout, cell, "met4_pin")
    labels = texts(layout, cell, "met4_label")
    assert {text.string for text in labels} == set(PORTS)
    for text in labels:
        point = db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
        under = [polygon.bbox() for polygon in pins.interacting(db.Region(point)).each()]
        reach = {"bottom": [box for box in under if box.bottom == edge.bottom],
                 "top": [box for box in under if box.top == edge.top],
                 "left": [box for box in under if box.left == edge.left]}[EDGES[text.string]]
        print(f"{drawn.source}: {text.string} at ({text.x}, {text.y}) nm on pin {under}, {EDGES[text.string]} edge {edge}")
        assert reach, f"{text.string}: no met4 pin under its label reaches the {EDGES[text.string]} edge"
        assert (db.Region(reach[0]) - met4).is_empty()


def test_layout_check_passes(drawn):
    failures, summary = layout_check.examine(drawn.gds, drawn.structure_path)
    print(f"{drawn.source}: {summary}")
    for line in failures:
        print(f"  {line}")
    assert failures == []
    assert layout_check.check(drawn.gds, drawn.structure_path) == []


def test_every_ring_lists_guards_and_every_row_a_box(drawn):
    rings, rows = drawn.structure["rings"], drawn.structure["rows"]
    print(f"{drawn.source}: {len(rings)} rings guarding {sum(len(ring['guards']) for ring in rings)} boxes, {len(rows)} rows")
    assert rings and rows
    assert {ring["kind"] for ring in rings} == {"ptap", "ntap"}
    for ring in rings:
        assert ring.get("guards"), f"ring around {ring['hole']} lists no guards"
        assert all(layout_check.is_box(box) for box in ring["guards"])
    for row in rows:
        assert layout_check.is_box(row.get("box")), f"row {row['order']} of {row['device']} has no box"


def test_only_kit_layers(drawn):
    layout, cell = drawn.layout, drawn.cell
    used = {(layout.get_info(index).layer, layout.get_info(index).datatype) for index in layout.layer_indexes()
            if not cell.shapes(index).is_empty()}
    named = set(KIT.LAYERS.values())
    print(f"{drawn.source}: {len(used)} layers drawn, {len(named)} named by the kit")
    assert used <= named, f"layers the kit does not name: {sorted(used - named)}"


# Symmetry about the axis

def test_devices_mirror_about_the_axis(drawn):
    layout, cell = drawn.layout, drawn.cell
    gates = (region(layout, cell, "poly") & region(layout, cell, "diff")).merged()
    boxes = collections.Counter(polygon.bbox() for polygon in gates.each())
    mirrored = collections.Counter({mirror(box): count for box, count in boxes.items()})
    bodies = {polygon.bbox() for polygon in region(layout, cell, "poly_res").each()}
    print(f"{drawn.source}: {sum(boxes.values())} gates, {len(bodies)} resistor bodies, "
          f"{sum((boxes - mirrored).values())} gates without an image")
    assert all(polygon.is_box() for polygon in gates.each())
    assert sum(boxes.values()) > 0
    assert boxes == mirrored
    assert bodies == {mirror(box) for box in bodies}


@pytest.mark.parametrize("net, twin", IMAGED + CROSSED)
def test_twin_terminals_are_images(drawn, net, twin):
    terminals = drawn.block.terminals
    found, mirrored = image(terminals[net])
    print(f"{drawn.source}: {net} at {sorted(found)}")
    assert found
    assert image(terminals[twin])[0] == mirrored

    # check a net routed as its twin's image keeps to its own side
    if (net, twin) in IMAGED:
        assert all(node[0] < 0 for node, _ in found), f"{net} has a terminal off its own side"


@pytest.mark.parametrize("net", AXIS)
def test_axis_terminals_are_symmetric(drawn, net):
    found, mirrored = image(drawn.block.terminals[net])
    print(f"{drawn.source}: {net} has {sum(found.values())} terminal nodes, {sum((found - mirrored).values())} "
          f"without an image")
    assert found
    assert found == mirrored, f"{net}: terminals without an image {sorted(found - mirrored)}"

    # check the rails' rung candidates too
    for _, nodes in drawn.block.candidates.get(net, []):
        assert sorted(nodes) == sorted((-column, row) for column, row in nodes), f"{net}: rung candidates off the axis"


# Nets of the drawn routing

def test_labelled_nets_whole_and_apart(drawn):
    layout, cell = drawn.read()
    label_terminals(drawn, layout, cell)
    extraction = extract(drawn, layout, cell)
    names = nets_by_name(extraction)
    shorts = {net: sorted(labels) for net, labels in extraction.labels.items() if len(labels) > 1}
    opens = {name: len(nets) for name, nets in names.items() if len(nets) > 1}
    print(f"{drawn.source}: {len(names)} named nets, shorts {shorts or 'none'}, opens {opens or 'none'}")
    assert set(names) == set(drawn.block.terminals)
    assert shorts == {}
    assert opens == {}


def test_planted_latch_short_is_seen(drawn):
    layout, cell = drawn.read()
    label_terminals(drawn, layout, cell)
    extraction = extract(drawn, layout, cell)
    names = nets_by_name(extraction)
    assert names["LP"].isdisjoint(names["LN"])

    # find the closest met4 pieces of the two latch nodes
    pieces = {}
    for net in ("LP", "LN"):
        node = drawn.block.terminals[net][0].nodes[0]
        point = db.Point(node[0] * comparator.PITCH_X, node[1] * comparator.PITCH_Y)
        found = extraction.l2n.probe_net(extraction.layers["met3"], point)
        assert found is not None, f"{net}: nothing on met3 at its terminal {node}"
        shapes = extraction.l2n.shapes_of_net(found, extraction.layers["met4"], True)
        pieces[net] = [polygon.bbox() for polygon in shapes.merged().each()]
        assert pieces[net], f"{net} has no met4"
    lp, ln = min(((first, second) for first in pieces["LP"] for second in pieces["LN"]),
                 key=lambda pair: (pair[0] + pair[1]).area() - pair[0].area() - pair[1].area())

    # draw a met4 box that joins them
    planted = lp + ln
    cell.shapes(layout.layer(*KIT.LAYERS["met4"])).insert(planted)
    joined = nets_by_name(extract(drawn, layout, cell))
    print(f"{drawn.source}: met4 {planted} between LP {lp} and LN {ln}, LP on {sorted(joined['LP'])}, "
          f"LN on {sorted(joined['LN'])}")
    assert joined["LP"] & joined["LN"], "the planted met4 left LP and LN apart"
