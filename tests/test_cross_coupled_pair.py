"""Cross-coupled pair layout tests"""

import json
import math
from pathlib import Path

import klayout.db as db
import pytest
from drawn_cells import Drawn as DrawnCell
from drawn_cells import add, cells_of, changed, edited, erase, report, run_build

from snalt import layout_check, primitives
from snalt.devices import SizeError
from snalt.kits import sky130 as kit
from snalt.sizing import primitives as sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PRIMITIVE = "cross_coupled_pair"
PORTS = ("DP", "DN", "S", "VSS")
ROW_ORDER = ["DABBAD", "DBAABD"]

# Device named by its drain, and the net its gate must be on
DEVICE_OF_DRAIN = {"DP": "A", "DN": "B"}
GATE_NET = {"A": "DN", "B": "DP"}

# Label that each label must meet at its half-turn image. VSS has one pin only, on the ring's lower side.
PARTNER = {"DP": "DN", "DN": "DP", "S": "S"}

CUT_LAYERS = ("mcon", "via1")
LAYER_NAMES = {value: name for name, value in kit.LAYERS.items()}

# Probe the diffusion this far outside a gate edge, well inside the licon spacing
PROBE_STEP = 10
GRID = kit.GRID


class Drawn(DrawnCell):
    """One cross-coupled pair read back from GDS, with its nets."""

    def net_name(self, layer, point):
        """The labels of the net under a point, joined by '+', 'nothing' or 'an unlabelled net'."""
        return self.name_of(self.extraction.net(layer, point))

    def labelled(self, port):
        return [net for net, labels in self.extraction.labels.items() if port in labels]

    def pins(self, metal, port):
        """Pin shapes of one metal under a label of the port."""
        pins = self.region(f"{metal}_pin")
        found = db.Region()
        for text in self.texts(f"{metal}_label"):
            if text.string == port:
                found += pins.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)))
        return found.merged()

    def gates(self):
        return (self.region("poly") & self.region("diff")).merged()

    def where(self, point):
        return layout_check.spot(point, self.dbu)


def read_rows(drawn):
    """Letters of each row, upper row first, and the problems of every finger on the way."""
    problems, rows = [], {}
    for gate in drawn.gates().each():
        box = gate.bbox()
        middle = box.center().y
        gate_net = drawn.net_name("poly", layout_check.inner_point(gate))
        left = drawn.net_name("diff", db.Point(box.left - PROBE_STEP, middle))
        right = drawn.net_name("diff", db.Point(box.right + PROBE_STEP, middle))
        where = drawn.where(box.center())
        if gate_net == left == right == "VSS":
            letter = "D"
        elif sorted((left, right)) in (["DP", "S"], ["DN", "S"]):
            drain = left if right == "S" else right
            letter = DEVICE_OF_DRAIN[drain]
            if gate_net != GATE_NET[letter]:
                problems.append(f"gate of {letter} at {where} is on {gate_net}, not {GATE_NET[letter]}")
        else:
            letter = "?"
            problems.append(f"finger at {where} has its gate on {gate_net} and its diffusion on {left} and {right}")
        rows.setdefault(box.bottom, []).append((box.left, letter))
    order = ["".join(letter for _, letter in sorted(rows[y])) for y in sorted(rows, reverse=True)]
    return order, problems


def net_problems(drawn):
    problems = []
    for port in PORTS:
        count = len(drawn.labelled(port))
        if count != 1:
            problems.append(f"{count} nets carry the label {port}")
    order, finger_problems = read_rows(drawn)
    problems += finger_problems
    if order != ROW_ORDER:
        problems.append(f"rows read {' '.join(order)}, not {' '.join(ROW_ORDER)}")
    return problems


def half_turn(drawn):
    """Half a turn about the centre of the cell's bounding box."""
    box = drawn.cell.bbox()
    return db.Trans(db.Trans.R180, box.left + box.right, box.bottom + box.top)


def symmetry_problems(drawn):
    turn = half_turn(drawn)
    problems = []

    # compare every drawn layer with its image, leaving out the VSS pin
    vss_pin = drawn.pins("met1", "VSS")
    for index in drawn.layout.layer_indexes():
        info = drawn.layout.get_info(index)
        name = LAYER_NAMES.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
        region = db.Region(drawn.cell.begin_shapes_rec(index)).merged()
        if name == "met1_pin":
            region -= vss_pin
        differ = (region ^ region.transformed(turn)).merged()
        if not differ.is_empty():
            problems.append(f"{name} differs from its image at {layout_check.place(differ.bbox(), drawn.dbu)}")

    # find each label's partner at its image
    for name in kit.LABELS.values():
        texts = drawn.texts(name)
        for text in texts:
            if text.string not in PARTNER:
                continue
            image = turn * db.Point(text.x, text.y)
            if not any(other.string == PARTNER[text.string] and (other.x, other.y) == (image.x, image.y) for other in texts):
                problems.append(f"{text.string} label at {drawn.where(db.Point(text.x, text.y))} has no "
                                f"{PARTNER[text.string]} label at its image")
    return problems


def cut_counts(drawn):
    """Number of cuts of each cut layer on each drain net."""
    counts = {(port, cut): 0 for port in ("DP", "DN") for cut in CUT_LAYERS}
    for cut in CUT_LAYERS:
        for polygon in drawn.region(cut).each():
            net = drawn.net_name(cut, layout_check.inner_point(polygon))
            if (net, cut) in counts:
                counts[(net, cut)] += 1
    return counts


def cut_problems(drawn):
    problems = [f"{len(drawn.labelled(port))} nets carry the label {port}" for port in ("DP", "DN")
                if len(drawn.labelled(port)) != 1]
    counts = cut_counts(drawn)
    for cut in CUT_LAYERS:
        if counts[("DP", cut)] != counts[("DN", cut)] or counts[("DP", cut)] == 0:
            problems.append(f"DP has {counts[('DP', cut)]} {cut} cuts, DN has {counts[('DN', cut)]}")
    return problems


def table_problems(sizes, fingers):
    """Problems of the cross-coupled pair's sizes table, given its fingers per device."""
    problems = []
    if not isinstance(sizes, dict):
        return [f"the sizes are not a table: {sizes!r}"]
    for size in primitives.SIZES:
        entry = sizes.get(size)
        if not isinstance(entry, dict):
            problems.append(f"size {size} is {entry!r}")
            continue
        for key in ("w", "l"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                problems.append(f"size {size} has a bad {key}: {value!r}")
    if problems:
        return problems

    # work in nm, so that exact factors compare exactly
    nm = {size: (round(sizes[size]["w"] * 1000), round(sizes[size]["l"] * 1000)) for size in primitives.SIZES}
    for size, (_, length) in nm.items():
        if length != kit.RULES["gate_length_min"]:
            problems.append(f"size {size} has L = {length / 1000:g} um, not the kit's minimum")
    areas = {size: width * length * fingers for size, (width, length) in nm.items()}
    if not areas["s"] < areas["m"] < areas["l"]:
        problems.append(f"gate areas do not grow from s to l: {areas}")
    if areas["l"] < 4 * areas["s"]:
        problems.append(f"size l has {areas['l'] / areas['s']:.4g} times the gate area of s, under 4")
    if nm["l"][0] * fingers < 4000:
        problems.append(f"size l has {nm['l'][0] * fingers / 1000:g} um of width for each device, under 4")
    return problems


@pytest.fixture(scope="module")
def built(built_cells):
    """Every cross-coupled pair cell built with the project's own command."""
    return cells_of(built_cells, PRIMITIVE, primitives.SIZES)


def drawn_cell(built, size):
    return Drawn(built[f"{PRIMITIVE}_{size}"][0])


# Checks of the drawn cells

@pytest.mark.parametrize("size", primitives.SIZES)
def test_nets(built, size):
    drawn = drawn_cell(built, size)
    order, _ = read_rows(drawn)
    problems = net_problems(drawn)
    print(f"{drawn.cell.name}: rows {' '.join(order)}, {len(problems)} net problems")
    report(problems)
    assert problems == []


@pytest.mark.parametrize("size", primitives.SIZES)
def test_half_turn_symmetry(built, size):
    drawn = drawn_cell(built, size)
    problems = symmetry_problems(drawn)
    print(f"{drawn.cell.name}: {len(drawn.layout.layer_indexes())} layers against their half-turn images, "
          f"{len(problems)} differ")
    report(problems)
    assert problems == []


@pytest.mark.parametrize("size", primitives.SIZES)
def test_drain_nets_carry_equal_cuts(built, size):
    drawn = drawn_cell(built, size)
    counts = cut_counts(drawn)
    print(f"{drawn.cell.name}: " + ", ".join(f"{port} {cut} {count}" for (port, cut), count in counts.items()))
    assert cut_problems(drawn) == []


@pytest.mark.parametrize("size", primitives.SIZES)
def test_gate_area_matches_table(built, size):
    drawn = drawn_cell(built, size)
    _, cell = built[f"{PRIMITIVE}_{size}"]
    areas = {"A": 0, "B": 0}
    for gate in drawn.gates().each():
        box = gate.bbox()
        drain = drawn.net_name("diff", db.Point(box.left - PROBE_STEP, box.center().y))
        if drain == "S":
            drain = drawn.net_name("diff", db.Point(box.right + PROBE_STEP, box.center().y))
        if drain in DEVICE_OF_DRAIN:
            areas[DEVICE_OF_DRAIN[drain]] += gate.area()
    print(f"{drawn.cell.name}: gate area A {areas['A'] / 1e6:g} um2, B {areas['B'] / 1e6:g} um2, "
          f"table {cell['gate_area_um2']:g} um2")
    assert areas["A"] == areas["B"]
    assert areas["A"] / 1e6 == pytest.approx(cell["gate_area_um2"])


def test_sizes_table():
    sizes = sizing.SIZES["sky130"][PRIMITIVE]
    fingers = sizing.FINGERS[PRIMITIVE]
    problems = table_problems(sizes, fingers)
    print("sizes: " + ", ".join(f"{size} {entry['w']:g} x {entry['l']:g} um in {fingers} fingers"
                                for size, entry in sizes.items()))
    report(problems)
    assert problems == []


# Cells edited in copies, each of which a check must refuse

def gap_wire(drawn, net):
    """The met2 wire of one gate net in the gap between the rows, and the via1 cuts on it."""
    boxes = [gate.bbox() for gate in drawn.gates().each()]
    low = min(box.top for box in boxes)
    high = max(box.bottom for box in boxes)
    wires = [polygon for polygon in drawn.region("met2").each()
             if low < polygon.bbox().bottom and polygon.bbox().top < high
             and drawn.net_name("met2", layout_check.inner_point(polygon)) == net]
    assert len(wires) == 1, f"{len(wires)} {net} wires in the middle gap"
    vias = sorted((via.bbox() for via in drawn.region("via1").interacting(db.Region(wires[0])).each()),
                  key=lambda box: box.left)
    return wires[0].bbox(), vias


def open_cross_wire(device):
    """Cut the met2 wire that carries the gates of one device's inner fingers across the gap, one grid step wide."""
    def edit(drawn):
        wire, vias = gap_wire(drawn, GATE_NET[device])
        assert len(vias) == 2
        x = (vias[0].right + vias[1].left) // 2 // GRID * GRID
        erase(drawn, "met2", db.Box(x, wire.bottom, x + GRID, wire.top))
    return edit


def widen_connector(port):
    """Widen a drain connector's met1 by one grid step on its outer side, leaving its pin."""
    def edit(drawn):
        pin = drawn.pins("met1", port).bbox()
        centre = drawn.cell.bbox().center().x
        if pin.center().x > centre:
            add(drawn, "met1", db.Box(pin.right, pin.bottom, pin.right + GRID, pin.top))
        else:
            add(drawn, "met1", db.Box(pin.left - GRID, pin.bottom, pin.left, pin.top))
    return edit


def shrink_pin(port):
    """Take one grid step off the top of a met1 pin shape."""
    def edit(drawn):
        pin = drawn.pins("met1", port).bbox()
        erase(drawn, "met1_pin", db.Box(pin.left, pin.top - GRID, pin.right, pin.top))
    return edit


def extra_via(port):
    """Put one more via1 on a drain connector, with a met2 landing clear of every other met2."""
    def edit(drawn):
        rules = kit.RULES
        pin = drawn.pins("met1", port).bbox()
        half = rules["via1"] // 2
        reach = half + rules["met2_via1_enc"]
        keep_out = drawn.region("met2").sized(rules["met2_space"])
        x = pin.center().x
        for y in range(pin.bottom + reach, pin.top - reach, GRID):
            landing = db.Box(x - reach, y - reach, x + reach, y + reach)
            if keep_out.interacting(db.Region(landing)).is_empty():
                add(drawn, "via1", db.Box(x - half, y - half, x + half, y + half))
                add(drawn, "met2", landing)
                return
        raise AssertionError(f"no free place for a via1 on the {port} connector")
    return edit


def open_dummy_tie(drawn):
    """Cut the li tie of the upper row's left dummy to the ring, one grid step wide, beside its diffusion."""
    gates = sorted(drawn.gates().each(), key=lambda gate: (-gate.bbox().top, gate.bbox().left))
    island = drawn.region("diff").interacting(db.Region(gates[0])).bbox()
    x = (island.left - 2 * GRID) // GRID * GRID
    erase(drawn, "li", db.Box(x, island.bottom, x + GRID, island.top))


def drop_label(port):
    def edit(drawn):
        for name in kit.LABELS.values():
            shapes = drawn.cell.shapes(drawn.layout.layer(*kit.LAYERS[name]))
            for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text.string == port]:
                shapes.erase(shape)
    return edit


@pytest.mark.parametrize("device", ("A", "B"))
@pytest.mark.parametrize("size", primitives.SIZES)
def test_open_cross_wire_fails_every_check(built, tmp_path, size, device):
    drawn = edited(drawn_cell(built, size), tmp_path, f"open_{device}", open_cross_wire(device))
    print(f"{drawn.cell.name}: cross wire of {device} cut in the middle gap")
    nets, symmetry, cuts = net_problems(drawn), symmetry_problems(drawn), cut_problems(drawn)
    for problems in (nets, symmetry, cuts):
        report(problems)

    # expect both inner gates of the device in one row off their net, and the image unequal on met2
    wrong = [line for line in nets if line.startswith(f"gate of {device} ") and "an unlabelled net" in line]
    assert len(wrong) == 2
    assert any(line.startswith("met2 differs") for line in symmetry)
    assert cuts


@pytest.mark.parametrize("port", ("DP", "DN"))
def test_widened_connector_breaks_symmetry(built, tmp_path, port):
    drawn = edited(drawn_cell(built, "m"), tmp_path, f"wide_{port}", widen_connector(port))
    problems = symmetry_problems(drawn)
    print(f"{drawn.cell.name}: {port} connector one grid step wider")
    report(problems)
    assert [line.split(" differs")[0] for line in problems] == ["met1"]
    assert net_problems(drawn) == [] and cut_problems(drawn) == []


@pytest.mark.parametrize("port", ("DP", "DN", "VSS"))
def test_shrunk_pin(built, tmp_path, port):
    drawn = edited(drawn_cell(built, "m"), tmp_path, f"pin_{port}", shrink_pin(port))
    problems = symmetry_problems(drawn)
    print(f"{drawn.cell.name}: {port} pin one grid step shorter")
    report(problems)

    # only the VSS pin may differ from its image
    if port == "VSS":
        assert problems == []
    else:
        assert [line.split(" differs")[0] for line in problems] == ["met1_pin"]


@pytest.mark.parametrize("port", ("DP", "DN"))
def test_extra_cut_on_one_drain(built, tmp_path, port):
    drawn = edited(drawn_cell(built, "m"), tmp_path, f"via_{port}", extra_via(port))
    counts = cut_counts(drawn)
    problems = cut_problems(drawn)
    print(f"{drawn.cell.name}: one more via1 on the {port} connector: "
          + ", ".join(f"{name} {cut} {count}" for (name, cut), count in counts.items()))
    report(problems)
    assert counts[(port, "via1")] == counts[(PARTNER[port], "via1")] + 1
    assert problems == [f"DP has {counts[('DP', 'via1')]} via1 cuts, DN has {counts[('DN', 'via1')]}"]
    assert net_problems(drawn) == []


def test_open_dummy_tie(built, tmp_path):
    drawn = edited(drawn_cell(built, "m"), tmp_path, "dummy", open_dummy_tie)
    problems = net_problems(drawn)
    print(f"{drawn.cell.name}: upper left dummy cut off the ring on li")
    report(problems)
    assert any(line.startswith("finger at") and "an unlabelled net" in line for line in problems)
    assert "rows read ?ABBAD DBAABD, not DABBAD DBAABD" in problems


@pytest.mark.parametrize("port", ("DP", "DN"))
def test_missing_label(built, tmp_path, port):
    drawn = edited(drawn_cell(built, "m"), tmp_path, f"label_{port}", drop_label(port))
    nets, cuts, symmetry = net_problems(drawn), cut_problems(drawn), symmetry_problems(drawn)
    print(f"{drawn.cell.name}: {port} label removed")
    for problems in (nets, cuts, symmetry):
        report(problems)
    assert f"0 nets carry the label {port}" in nets
    assert f"0 nets carry the label {port}" in cuts
    assert any(f"has no {port} label" in line for line in symmetry)


def test_missing_or_garbled_gds(tmp_path):
    with pytest.raises(layout_check.InputError) as caught:
        Drawn(tmp_path / "absent.gds")
    print(caught.value)
    assert "missing" in str(caught.value)

    # write a GDS header and then bytes that are no GDS record, since GDS files are never committed
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02" + bytes(range(256)) * 2)
    with pytest.raises(layout_check.InputError) as caught:
        Drawn(garbled)
    print(caught.value)
    assert "not a readable GDS file" in str(caught.value)


# Sizes tables edited in copies

TABLE = sizing.SIZES["sky130"][PRIMITIVE]
FINGERS = sizing.FINGERS[PRIMITIVE]

BAD_TABLES = {
    "longer": (changed(TABLE, "m", l=0.155), FINGERS, "size m has L = 0.155 um"),
    "shorter": (changed(TABLE, "s", l=0.145), FINGERS, "size s has L = 0.145 um"),
    "area-under-four": (changed(TABLE, "l", w=1.995), FINGERS, "under 4"),
    "swapped": ({"s": TABLE["l"], "m": TABLE["m"], "l": TABLE["s"]}, FINGERS, "do not grow"),
    "m-above-l": (changed(TABLE, "m", w=2.5), FINGERS, "do not grow"),
    "narrow-l": (changed(TABLE, "l", w=0.995), FINGERS, "of width for each device, under 4"),
    "fewer-fingers": (TABLE, 1, "of width for each device, under 4"),
    "no-m": ({size: entry for size, entry in TABLE.items() if size != "m"}, FINGERS, "size m is None"),
    "text-w": (changed(TABLE, "s", w="0.5"), FINGERS, "size s has a bad w"),
    "nan-l": (changed(TABLE, "l", l=math.nan), FINGERS, "size l has a bad l"),
    "not-a-table": ([TABLE], FINGERS, "not a table"),
}


@pytest.mark.parametrize("case", BAD_TABLES)
def test_bad_sizes_table(case):
    sizes, fingers, words = BAD_TABLES[case]
    problems = table_problems(sizes, fingers)
    print(f"{case}:")
    report(problems)
    assert any(words in line for line in problems)


def test_build_refuses_cell_without_length(tmp_path):
    result = run_build("gds", "--params", CASES / "params_cross_coupled_no_l.json", "--out", tmp_path / "gds",
                       "--structure", tmp_path / "structure")
    print(result.stderr.strip())
    assert result.returncode != 0
    assert result.stderr.startswith("error:")
    assert "Traceback" not in result.stderr
    assert "cross_coupled_pair_m" in result.stderr and "'l'" in result.stderr
    assert not list((tmp_path / "gds").glob("*.gds"))


@pytest.mark.parametrize("primitive", ["diff_pair", "cross_coupled_pair"])
@pytest.mark.parametrize("fingers", [3, 5, 8, None], ids=["three", "five", "eight", "none"])
def test_refuses_other_finger_counts(primitive, fingers):
    """The quad draws four fingers a device, so a table that asks for another count is refused."""
    cell = dict(sizing.table("sky130")["cells"][f"{primitive}_m"], fingers=fingers)
    with pytest.raises(SizeError) as caught:
        primitives.GENERATORS[primitive].draw(kit, f"{primitive}_m", cell)
    print(f"{primitive} with {fingers!r} fingers: {caught.value}")
    assert "4 fingers in two crossed rows" in str(caught.value)
