"""Resistor string layout tests"""

import collections
import itertools
import math
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest
from drawn_cells import Drawn as DrawnCell
from drawn_cells import add, cells_of, changed, edited, erase, report, run_build

from snalt import layout_check, primitives
from snalt.kits import sky130 as kit
from snalt.primitives import resistor_string
from snalt.sizing import primitives as sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PRIMITIVE = "resistor_string"
SEGMENTS = resistor_string.SEGMENTS
SLOTS = tuple(range(SEGMENTS))
SIDES = ("bottom", "top")
NODES = [f"T{node}" for node in range(SEGMENTS + 1)]
GRID = kit.GRID

# Resistance step from one slot to the next under the gradient, as a fraction of a segment's
GRADIENT = Fraction(1, 100)

# The string in slot order, against which the interleaved order is measured
SLOT_ORDER = SLOTS

# A symmetric order whose largest tap move is 5/16 of the slot order's, the least step past a quarter
PAST_QUARTER = (1, 4, 7, 2, 5, 0, 3, 6)

# The product order with segments 3 and 4 swapped, which leaves exactly one tap pair unequal
ONE_PAIR_UNEQUAL = (2, 7, 3, 1, 4, 6, 0, 5)


# Order of the segments under a linear gradient

def order_problems(order):
    """Problems with an order: a sequence of the eight slots 0..7, each taken by one segment."""
    if not isinstance(order, (tuple, list)):
        return [f"order {order!r} is not a sequence"]
    problems = []
    if len(order) != SEGMENTS:
        problems.append(f"order {order} has {len(order)} segments, expected {SEGMENTS}")
    bad = [slot for slot in order if isinstance(slot, bool) or not isinstance(slot, int) or slot not in SLOTS]
    if bad:
        problems.append(f"order {order} has slots {bad} outside 0..{SEGMENTS - 1}")
    good = [slot for slot in order if slot not in bad]
    shared = sorted(slot for slot, count in collections.Counter(good).items() if count > 1)
    if shared:
        problems.append(f"order {order} puts two or more segments in slot(s) {shared}")
    empty = sorted(set(SLOTS) - set(good))
    if empty:
        problems.append(f"order {order} leaves slot(s) {empty} empty")
    return problems


def tap_moves(order):
    """Move of taps 1 to 7 from k/8, as a fraction of the span, when slot s has resistance 1 + g (s - 3.5)."""
    middle = Fraction(SEGMENTS - 1, 2)
    resistance = [1 + GRADIENT * (slot - middle) for slot in order]
    total = sum(resistance)
    return [sum(resistance[:tap]) / total - Fraction(tap, SEGMENTS) for tap in range(1, SEGMENTS)]


def largest(values):
    """The value of greatest magnitude, with its sign."""
    if not values:
        raise ValueError("no values to pick the largest from")
    return max(values, key=abs)


def gradient_problems(order):
    """Problems with an order under the gradient: taps k and 8 - k move alike, and at most a quarter of the slot order's move."""
    problems = order_problems(order)
    if problems:
        return problems
    moves = tap_moves(order)
    for tap in range(1, SEGMENTS // 2):
        mirror = SEGMENTS - tap
        if moves[tap - 1] != moves[mirror - 1]:
            problems.append(f"tap {tap} moves {float(moves[tap - 1]):+.4%} of the span, "
                            f"tap {mirror} moves {float(moves[mirror - 1]):+.4%}")
    worst, reference = abs(largest(moves)), abs(largest(tap_moves(SLOT_ORDER)))
    if 4 * worst > reference:
        problems.append(f"largest tap move {float(worst):.4%} of the span is {worst / reference} of the slot order's "
                        f"{float(reference):.4%}, over a quarter")
    return problems


def test_order_is_a_permutation():
    print(f"order {resistor_string.ORDER}")
    assert order_problems(resistor_string.ORDER) == []


def test_gradient_moves():
    moves, reference = tap_moves(resistor_string.ORDER), tap_moves(SLOT_ORDER)
    print(f"gradient {float(GRADIENT):g} of a segment per slot, tap moves in % of the span:")
    print("  order " + " ".join(f"{float(move):+.4%}" for move in moves))
    print("  slots " + " ".join(f"{float(move):+.4%}" for move in reference))
    worst, slot_worst = largest(moves), largest(reference)
    print(f"  largest {float(worst):+.4%} against {float(slot_worst):+.4%}, ratio {abs(worst / slot_worst)}")
    assert gradient_problems(resistor_string.ORDER) == []
    assert abs(worst / slot_worst) <= Fraction(1, 4)


@pytest.mark.parametrize("values, expected", [
    ([Fraction(1, 2), Fraction(-2)], Fraction(-2)),
    ([Fraction(-2), Fraction(1, 2)], Fraction(-2)),
    ([Fraction(2), Fraction(-1, 2)], Fraction(2)),
    ([Fraction(-1, 2), Fraction(2)], Fraction(2)),
], ids=["negative-last", "negative-first", "positive-first", "positive-last"])
def test_largest_keeps_sign(values, expected):
    print(f"{[str(value) for value in values]}: {largest(values)}")
    assert largest(values) == expected


def test_largest_refuses_nothing():
    with pytest.raises(ValueError):
        largest([])


@pytest.mark.parametrize("order, words", [
    ((2, 2, 1, 3, 4, 6, 0, 5), ["segments in slot(s) [2]", "slot(s) [7] empty"]),
    ((2, 7, 1, 3, 4, 6, 0), ["has 7 segments"]),
    ((2, 7, 1, 3, 4, 6, 0, 5, 8), ["has 9 segments", "outside"]),
    ((2, 7, 1, 3, 4, 6, 0, 8), ["slots [8] outside", "slot(s) [5] empty"]),
    ((2, 7, 1, 3, 4, 6, 0, -1), ["slots [-1] outside"]),
    ((2, 7, 1, 3, 4, 6, 0, 5.0), ["slots [5.0] outside"]),
    ((2, 7, True, 3, 4, 6, 0, 5), ["slots [True] outside", "slot(s) [1] empty"]),
    ((), ["has 0 segments"]),
    (None, ["not a sequence"]),
    (ONE_PAIR_UNEQUAL, ["tap 3 moves", "tap 5 moves"]),
    (PAST_QUARTER, ["5/16", "over a quarter"]),
    (SLOT_ORDER, ["is 1 of the slot order's", "over a quarter"]),
], ids=["shared-slot", "seven", "nine", "slot-past-end", "negative-slot", "float-slot", "bool-slot", "empty",
        "none", "one-pair-unequal", "past-quarter", "slot-order"])
def test_gradient_check_catches(order, words):
    problems = gradient_problems(order)
    print(f"{order}:")
    report(problems)
    for word in words:
        assert any(word in line for line in problems), f"no problem names {word!r}"


# Heads of each node

def rule_heads(order):
    """Node of each head (slot, side): odd segments run upwards from T(k-1) to Tk, even ones downwards."""
    heads = {}
    for segment, slot in enumerate(order, start=1):
        low, high = ("bottom", "top") if segment % 2 else ("top", "bottom")
        heads[(slot, low)], heads[(slot, high)] = segment - 1, segment
    return heads


def node_problems(heads, order):
    """Problems with the heads of each node against the segments' directions in an order."""
    problems = order_problems(order)
    if not isinstance(heads, dict):
        return problems + [f"nodes {heads!r} is not a table"]
    rule = rule_heads(order) if not problems else {}
    extra = sorted(set(heads) - set(range(SEGMENTS + 1)), key=str)
    if extra:
        problems.append(f"nodes {extra} beyond T0..T{SEGMENTS}")
    seen = collections.Counter()
    for node in range(SEGMENTS + 1):
        places = heads.get(node)
        if not isinstance(places, (list, tuple)) or not all(isinstance(place, tuple) and len(place) == 2 for place in places):
            problems.append(f"T{node} has heads {places!r}, expected (slot, side) pairs")
            continue
        ends = node in (0, SEGMENTS)
        wanted = 1 if ends else 2
        if len(places) != wanted:
            problems.append(f"T{node} has {len(places)} head(s), expected {wanted}")
        sides = sorted({side for _, side in places})
        side = "top" if node % 2 else "bottom"
        if not ends and sides != [side]:
            problems.append(f"T{node} has heads on {sides}, expected both on the {side}")
        for place in places:
            seen[place] += 1
            if rule and rule.get(place) != node:
                problems.append(f"T{node} has the {place[1]} head of slot {place[0]}, which belongs to "
                                f"{'T' + str(rule[place]) if place in rule else 'no node'}")
    every = {(slot, side) for slot in SLOTS for side in SIDES}
    doubled = sorted(place for place, count in seen.items() if count > 1)
    unused = sorted(every - set(seen))
    if doubled:
        problems.append(f"heads {doubled} belong to two or more nodes")
    if unused:
        problems.append(f"heads {unused} belong to no node")
    return problems


def test_nodes():
    heads = resistor_string.nodes()
    for node, places in heads.items():
        print(f"T{node}: " + ", ".join(f"slot {slot} {side}" for slot, side in places))
    assert node_problems(heads, resistor_string.ORDER) == []


def changed_nodes(**nodes):
    heads = {node: list(places) for node, places in resistor_string.nodes().items()}
    for name, places in nodes.items():
        if places is None:
            del heads[int(name[1:])]
        else:
            heads[int(name[1:])] = places
    return heads


GARBLED_NODES = {
    "sides-swapped": (changed_nodes(T1=[(2, "bottom"), (7, "bottom")]), resistor_string.ORDER,
                      ["T1 has heads on ['bottom'], expected both on the top"]),
    "one-head-moved": (changed_nodes(T1=[(2, "top")], T2=[(7, "bottom"), (1, "bottom"), (7, "top")]),
                       resistor_string.ORDER, ["T1 has 1 head(s), expected 2", "T2 has 3 head(s)"]),
    "end-with-two": (changed_nodes(T0=[(2, "bottom"), (7, "bottom")]), resistor_string.ORDER,
                     ["T0 has 2 head(s), expected 1", "belong to two or more nodes"]),
    "no-t8": (changed_nodes(T8=None), resistor_string.ORDER, ["T8 has heads None", "[(5, 'bottom')] belong to no node"]),
    "extra-node": ({**resistor_string.nodes(), 9: [(5, "top")]}, resistor_string.ORDER, ["nodes [9] beyond"]),
    "slot-twice": (changed_nodes(T3=[(1, "top"), (1, "top")]), resistor_string.ORDER,
                   ["heads [(1, 'top')] belong to two or more", "[(3, 'top')] belong to no node"]),
    "garbled-head": (changed_nodes(T4=[(3, "bottom"), "4 bottom"]), resistor_string.ORDER, ["T4 has heads"]),
    "other-order": (resistor_string.nodes(SLOT_ORDER), resistor_string.ORDER, ["belongs to T"]),
    "garbled-order": (resistor_string.nodes((2, 2, 1, 3, 4, 6, 0, 5)), (2, 2, 1, 3, 4, 6, 0, 5),
                      ["segments in slot(s) [2]", "belong to two or more nodes"]),
    "empty": ({}, resistor_string.ORDER, ["T0 has heads None", "belong to no node"]),
    "not-a-table": (None, resistor_string.ORDER, ["not a table"]),
}


@pytest.mark.parametrize("case", GARBLED_NODES)
def test_node_check_catches(case):
    heads, order, words = GARBLED_NODES[case]
    problems = node_problems(heads, order)
    print(f"{case}:")
    report(problems)
    for word in words:
        assert any(word in line for line in problems), f"no problem names {word!r}"


# Tracks packed by first fit

def first_fit(spans):
    """Track of each node: in order of left ends, the lowest track whose nodes so far all end before it starts."""
    placed = {}
    for node, (low, high) in sorted(spans.items(), key=lambda item: (item[1], item[0])):
        track = 0
        while any(placed[other] == track and spans[other][1] >= low for other in placed):
            track += 1
        placed[node] = track
    return placed


def track_problems(spans, assigned):
    """Problems with a track assignment: every node on one track, no two spans that meet on one track, first fit."""
    if not isinstance(spans, dict) or not isinstance(assigned, dict):
        return [f"spans {spans!r} or tracks {assigned!r} is not a table"]
    problems = []
    for node, span in spans.items():
        if not (isinstance(span, tuple) and len(span) == 2 and all(isinstance(end, int) for end in span)
                and span[0] <= span[1]):
            problems.append(f"node {node} has a garbled span {span!r}")
    if problems:
        return problems
    if sorted(assigned) != sorted(spans):
        problems.append(f"tracks for nodes {sorted(assigned)}, spans for {sorted(spans)}")
    for first, second in itertools.combinations(sorted(set(assigned) & set(spans)), 2):
        (low_a, high_a), (low_b, high_b) = spans[first], spans[second]
        if assigned[first] == assigned[second] and low_a <= high_b and low_b <= high_a:
            problems.append(f"nodes {first} and {second} share track {assigned[first]} with spans "
                            f"{spans[first]} and {spans[second]}, which meet")
    if not problems and assigned != first_fit(spans):
        problems.append(f"tracks {assigned} are not first fit, which gives {first_fit(spans)}")
    return problems


def side_spans(heads):
    """Slot span of each node on each side, as the generator forms them."""
    spans = {side: {} for side in SIDES}
    for node, places in heads.items():
        slots = [slot for slot, _ in places]
        spans[places[0][1]][node] = (min(slots), max(slots))
    return spans


TRACK_CASES = {
    "empty": ({}, {}),
    "one": ({1: (3, 3)}, {1: 0}),
    "touching": ({1: (0, 3), 2: (3, 5)}, {1: 0, 2: 1}),
    "disjoint": ({1: (0, 2), 2: (3, 5)}, {1: 0, 2: 0}),
    "long-first": ({1: (0, 6), 2: (1, 2), 3: (3, 7)}, {1: 0, 2: 1, 3: 1}),
    "long-second": ({1: (1, 2), 2: (0, 6), 3: (3, 7)}, {2: 0, 1: 1, 3: 1}),
    "long-first-listed-last": ({3: (3, 7), 2: (1, 2), 1: (0, 6)}, {1: 0, 2: 1, 3: 1}),
    "shorter-first": ({1: (0, 2), 2: (0, 5)}, {1: 0, 2: 1}),
    "shorter-second": ({1: (0, 5), 2: (0, 2)}, {2: 0, 1: 1}),
    "lowest-free-track": ({1: (0, 1), 2: (0, 4), 3: (2, 5), 4: (6, 7)}, {1: 0, 2: 1, 3: 0, 4: 0}),
}


@pytest.mark.parametrize("case", TRACK_CASES)
def test_tracks_first_fit(case):
    spans, expected = TRACK_CASES[case]
    assigned = resistor_string.tracks(spans)
    print(f"{case}: spans {spans}, tracks {assigned}")
    assert assigned == expected
    assert track_problems(spans, assigned) == []


def test_tracks_of_the_order():
    for side, spans in side_spans(resistor_string.nodes()).items():
        assigned = resistor_string.tracks(spans)
        print(f"{side}: " + ", ".join(f"T{node} slots {low}..{high} on track {assigned[node]}"
                                      for node, (low, high) in spans.items()))
        assert track_problems(spans, assigned) == []


GARBLED_TRACKS = {
    "touching-shared": ({1: (0, 3), 2: (3, 5)}, {1: 0, 2: 0}, "which meet"),
    "overlap-shared": ({1: (0, 6), 2: (1, 2)}, {1: 0, 2: 0}, "which meet"),
    "not-first-fit": ({1: (0, 2), 2: (3, 5)}, {1: 0, 2: 1}, "not first fit"),
    "higher-track": ({1: (0, 2)}, {1: 1}, "not first fit"),
    "node-missing": ({1: (0, 2), 2: (3, 5)}, {1: 0}, "tracks for nodes [1]"),
    "node-extra": ({1: (0, 2)}, {1: 0, 2: 0}, "tracks for nodes [1, 2]"),
    "backwards-span": ({1: (5, 1), 2: (3, 4)}, {1: 0, 2: 0}, "garbled span (5, 1)"),
    "one-ended-span": ({1: (3,)}, {1: 0}, "garbled span (3,)"),
    "text-span": ({1: ("0", "2")}, {1: 0}, "garbled span"),
    "no-tracks": ({1: (0, 2)}, None, "not a table"),
}


def test_tracks_refuse_a_backwards_span():
    with pytest.raises(ValueError) as caught:
        resistor_string.tracks({1: (5, 1), 2: (3, 4)})
    print(caught.value)
    assert "backwards" in str(caught.value)


@pytest.mark.parametrize("case", GARBLED_TRACKS)
def test_track_check_catches(case):
    spans, assigned, words = GARBLED_TRACKS[case]
    problems = track_problems(spans, assigned)
    print(f"{case}:")
    report(problems)
    assert any(words in line for line in problems)


# Nets of the drawn cells

class Drawn(DrawnCell):
    """One resistor string read back from GDS, with its nets."""

    def bodies(self):
        """Resistor bodies of every row, upper row first, each left to right."""
        return self.extraction.segment_rows()

    def ends(self, body):
        return {end: self.name_of(net) for end, net in self.extraction.ends(body).items()}

    def row(self):
        """Bodies of the single row, or none when the layout does not have exactly one."""
        rows = self.bodies()
        return rows[0] if len(rows) == 1 else []


def net_problems(drawn):
    """Problems with the segment ends and the dummies, against the order and each segment's direction."""
    problems = []
    rows = drawn.bodies()
    if len(rows) != 1:
        problems.append(f"{len(rows)} rows of resistor bodies, expected 1")
    bodies = drawn.row()
    if len(bodies) != SEGMENTS + 2:
        problems.append(f"{len(bodies)} bodies in the row, expected {SEGMENTS + 2} with the dummies")
        return problems

    # check each segment's ends, the lower one first for a segment that runs upwards
    for segment, slot in enumerate(resistor_string.ORDER, start=1):
        ends = drawn.ends(bodies[slot + 1])
        low, high = f"T{segment - 1}", f"T{segment}"
        wanted = {"lower end": low, "upper end": high} if segment % 2 else {"lower end": high, "upper end": low}
        for end, name in wanted.items():
            if ends[end] != name:
                problems.append(f"segment {segment} in slot {slot} has its {end} on {ends[end]}, expected {name}")

    # check both ends of both dummies
    for side, body in (("left", bodies[0]), ("right", bodies[-1])):
        for end, name in drawn.ends(body).items():
            if name != "VSS":
                problems.append(f"{side} dummy has its {end} on {name}, expected VSS")
    return problems


def label_problems(drawn):
    """Problems with the labels: each T label once, on met2 over a pin, and on a net of its own."""
    problems = []
    texts = drawn.texts("met2_label")
    found = sorted(text.string for text in texts)
    if found != sorted(NODES):
        problems.append(f"met2 labels {found}, expected {NODES}")
    for layer in ("li_label", "met1_label"):
        for text in drawn.texts(layer):
            if text.string in NODES:
                problems.append(f"{text.string} label on {layer.split('_')[0]}, not on met2")
    if [text.string for text in drawn.texts("met1_label")].count("VSS") != 1:
        problems.append("no single VSS label on met1")

    metal, pins = drawn.region("met2"), drawn.region("met2_pin")
    for text in texts:
        spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        if metal.interacting(spot).is_empty():
            problems.append(f"{text.string} label at ({text.x}, {text.y}) sits on no met2")
        elif pins.interacting(spot).is_empty():
            problems.append(f"{text.string}: no met2 pin under the label")
    for name in NODES:
        nets = [net for net, labels in drawn.extraction.labels.items() if name in labels]
        if len(nets) > 1:
            problems.append(f"{len(nets)} nets carry the label {name}")
        for net in nets:
            if drawn.extraction.labels[net] != {name}:
                problems.append(f"{name} shares its net with {sorted(drawn.extraction.labels[net] - {name})}")
    return problems


@pytest.fixture(scope="module")
def built(built_cells):
    """Every resistor string cell built with the project's own command."""
    return cells_of(built_cells, PRIMITIVE, primitives.SIZES)


def drawn_cell(built, size):
    return Drawn(built[f"{PRIMITIVE}_{size}"][0])


@pytest.mark.parametrize("size", primitives.SIZES)
def test_segment_and_dummy_nets(built, size):
    drawn = drawn_cell(built, size)
    bodies = drawn.row()
    print(f"{drawn.cell.name}: {len(bodies)} bodies")
    for slot, body in enumerate(bodies, start=-1):
        ends = drawn.ends(body)
        print(f"  slot {slot}: lower end {ends['lower end']}, upper end {ends['upper end']}")
    problems = net_problems(drawn)
    report(problems)
    assert problems == []


@pytest.mark.parametrize("size", primitives.SIZES)
def test_labels_on_met2(built, size):
    drawn = drawn_cell(built, size)
    problems = label_problems(drawn)
    print(f"{drawn.cell.name}: met2 labels {sorted(text.string for text in drawn.texts('met2_label'))}")
    report(problems)
    assert problems == []


@pytest.mark.parametrize("size", primitives.SIZES)
def test_body_area_matches_table(built, size):
    drawn = drawn_cell(built, size)
    _, cell = built[f"{PRIMITIVE}_{size}"]
    areas = [body.area() for body in drawn.row()]
    print(f"{drawn.cell.name}: body areas {sorted(set(areas))} nm2, table {cell['body_area_um2']:g} um2 a segment")
    assert len(areas) == SEGMENTS + 2
    assert set(areas) == {round(cell["w"] * 1000) * round(cell["l"] * 1000)}
    assert areas[0] / 1e6 == pytest.approx(cell["body_area_um2"])


# Cells edited in copies, each of which a check must refuse

def body_of(drawn, segment):
    return drawn.row()[resistor_string.ORDER[segment - 1] + 1].bbox()


def relabel(drawn, names, layer="met2_label", target=None):
    """Rename met2 labels by a table of old and new names, dropping those renamed to None, on another layer if given."""
    shapes = drawn.cell.shapes(drawn.layout.layer(*kit.LAYERS[layer]))
    moved = drawn.cell.shapes(drawn.layout.layer(*kit.LAYERS[target or layer]))
    for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text.string in names]:
        text = shape.text
        if names[text.string] is not None:
            moved.insert(db.Text(names[text.string], text.trans))
        shapes.erase(shape)


def lift_upper_head(drawn):
    # take out the via1 that lifts segment 3's upper head to its track
    body = body_of(drawn, 3)
    erase(drawn, "via1", db.Box(body.left, body.top, body.right, drawn.cell.bbox().top))


def swap_labels(drawn):
    # swap the T3 and T4 labels
    relabel(drawn, {"T3": "T4", "T4": "T3"})


def bridge_tracks(drawn):
    # drop a met2 bar over slot 2 across every track above the heads
    body = drawn.row()[2 + 1].bbox()
    half = kit.RULES["met2_width"]
    x = body.center().x // GRID * GRID
    add(drawn, "met2", db.Box(x - half, body.top, x + half, drawn.cell.bbox().top))


def short_segment(drawn):
    # lay li along segment 5's body from head to head
    body = body_of(drawn, 5)
    half = kit.RULES["li_width"] // 2
    x = body.center().x // GRID * GRID
    head = kit.RES_RULES["slot_length"] // 2
    add(drawn, "li", db.Box(x - half, body.bottom - head, x + half, body.top + head))


def cut_dummy_tie(side, end):
    """Cut the li tie of one head of a dummy to the ring, one grid step wide, just outside its poly."""
    def edit(drawn):
        bodies = drawn.row()
        body = (bodies[0] if side == "left" else bodies[-1]).bbox()
        poly = drawn.region("poly").interacting(db.Region(body)).bbox()
        x = poly.left - 100 if side == "left" else poly.right + 95
        low, high = (poly.bottom, body.bottom) if end == "lower" else (body.top, poly.top)
        erase(drawn, "li", db.Box(x, low, x + GRID, high))
    return edit


def drop_dummy(drawn):
    # erase the poly and the resistor marker of the right dummy
    body = drawn.row()[-1].bbox()
    poly = drawn.region("poly").interacting(db.Region(body)).bbox()
    for layer in ("poly", "poly_res"):
        erase(drawn, layer, poly)


def label_on_met1(drawn):
    # move the T5 label from met2 to met1
    relabel(drawn, {"T5": "T5"}, target="met1_label")


def drop_label(drawn):
    # remove the T8 label
    relabel(drawn, {"T8": None})


def garble_label(drawn):
    # rename the T2 label to T02
    relabel(drawn, {"T2": "T02"})


def drop_pin(drawn):
    # erase the met2 pin under the T0 label
    label = [text for text in drawn.texts("met2_label") if text.string == "T0"][0]
    pins = drawn.cell.shapes(drawn.layout.layer(*kit.LAYERS["met2_pin"]))
    for shape in [shape for shape in pins.each() if shape.bbox().contains(db.Point(label.x, label.y))]:
        pins.erase(shape)


EDITS = {
    "lift-upper-head": (lift_upper_head, net_problems,
                        ["segment 3 in slot 1 has its upper end on an unlabelled net, expected T3"]),
    "swap-labels": (swap_labels, net_problems, ["segment 3 in slot 1 has its upper end on T4, expected T3"]),
    "bridge-tracks": (bridge_tracks, net_problems, ["segment 1 in slot 2 has its upper end on T1+T3+T7, expected T1"]),
    "short-segment": (short_segment, net_problems, ["segment 5 in slot 4 has its lower end on T4+T5, expected T4"]),
    "cut-left-lower-tie": (cut_dummy_tie("left", "lower"), net_problems,
                           ["left dummy has its lower end on an unlabelled net, expected VSS"]),
    "cut-right-upper-tie": (cut_dummy_tie("right", "upper"), net_problems,
                            ["right dummy has its upper end on an unlabelled net, expected VSS"]),
    "drop-dummy": (drop_dummy, net_problems, ["9 bodies in the row, expected 10"]),
    "label-on-met1": (label_on_met1, label_problems, ["T5 label on met1, not on met2"]),
    "drop-label": (drop_label, label_problems, ["met2 labels ['T0', 'T1', 'T2', 'T3', 'T4', 'T5', 'T6', 'T7']"]),
    "garble-label": (garble_label, label_problems, ["met2 labels ['T0', 'T02',"]),
    "drop-pin": (drop_pin, label_problems, ["T0: no met2 pin under the label"]),
    "bridge-tracks-labels": (bridge_tracks, label_problems, ["T1 shares its net with ['T3', 'T7']"]),
}


@pytest.mark.parametrize("size", ["s", "l"])
@pytest.mark.parametrize("edit", EDITS)
def test_edited_copy_fails(built, tmp_path, size, edit):
    change, check, words = EDITS[edit]
    drawn = edited(drawn_cell(built, size), tmp_path, f"{PRIMITIVE}_{size}", change)
    problems = check(drawn)
    print(f"{drawn.cell.name}, {edit}:")
    report(problems)
    for word in words:
        assert any(word in line for line in problems), f"no problem names {word!r}"


def test_missing_or_garbled_gds(built, tmp_path):
    with pytest.raises(layout_check.InputError) as caught:
        Drawn(tmp_path / "absent.gds")
    print(caught.value)
    assert "missing" in str(caught.value)

    # keep the first half of a drawn cell
    garbled = tmp_path / "garbled.gds"
    data = built[f"{PRIMITIVE}_s"][0].read_bytes()
    garbled.write_bytes(data[: len(data) // 2])
    with pytest.raises(layout_check.InputError) as caught:
        Drawn(garbled)
    print(caught.value)
    assert "not a readable GDS file" in str(caught.value)


def test_empty_cell_fails_the_net_check(tmp_path):
    layout = db.Layout()
    layout.dbu = kit.DBU
    top = layout.create_cell(f"{PRIMITIVE}_s")
    top.shapes(layout.layer(*kit.LAYERS["met2"])).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    drawn = Drawn(path)
    problems = net_problems(drawn) + label_problems(drawn)
    report(problems)
    assert "0 rows of resistor bodies, expected 1" in problems
    assert any(line.startswith("met2 labels []") for line in problems)


# Sizes table

def table_problems(sizes):
    """Problems with the sizes: kit widths, on grid, at least the kit's length, and four times the body area from s to l."""
    if not isinstance(sizes, dict):
        return [f"sizes {sizes!r} is not a table"]
    problems = []
    for size in primitives.SIZES:
        entry = sizes.get(size)
        if not isinstance(entry, dict):
            problems.append(f"size {size} is {entry!r}")
            continue
        for key in ("w", "l"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                problems.append(f"size {size} has a bad {key}: {value!r}")
            elif abs(value * 1000 - round(value * 1000)) > 1e-6 or round(value * 1000) % GRID:
                problems.append(f"size {size} has {key} = {value} um, off the {GRID} nm grid")
    if problems:
        return problems

    # work in nm, so that exact factors compare exactly
    nm = {size: (round(sizes[size]["w"] * 1000), round(sizes[size]["l"] * 1000)) for size in primitives.SIZES}
    for size, (width, length) in nm.items():
        if width not in kit.RES_HIGH_PO:
            problems.append(f"size {size} has W = {width / 1000:g} um, not one of the kit's res_high_po widths")
        if length < kit.RES_RULES["length_min"]:
            problems.append(f"size {size} has L = {length / 1000:g} um, below the kit's least length")
    areas = {size: width * length for size, (width, length) in nm.items()}
    if not areas["s"] < areas["m"] < areas["l"]:
        problems.append(f"body areas do not grow from s to l: {areas}")
    if areas["l"] < 4 * areas["s"]:
        problems.append(f"size l has {areas['l'] / areas['s']:.4g} times the body area of s, under 4")
    return problems


def row_problems(cells):
    """Problems with the parameter rows of the resistor strings: segment count, body area and model of each."""
    problems = []
    for name, cell in cells.items():
        width = round(cell["w"] * 1000)
        model = kit.RES_HIGH_PO.get(width, "no kit model").removeprefix("sky130_fd_pr__")
        if cell.get("model") != model:
            problems.append(f"{name} names the model {cell.get('model')!r}, expected {model!r}")
        area = cell.get("body_area_um2")
        if not isinstance(area, (int, float)) or abs(area - cell["w"] * cell["l"]) > 1e-9:
            problems.append(f"{name} has body_area_um2 {area!r}, expected {cell['w'] * cell['l']:g}")
        if cell.get("fingers") != SEGMENTS:
            problems.append(f"{name} has {cell.get('fingers')!r} segments, expected {SEGMENTS}")
    return problems


SIZES = sizing.SIZES["sky130"][PRIMITIVE]
ROWS = {name: cell for name, cell in sizing.table("sky130")["cells"].items() if cell["primitive"] == PRIMITIVE}


def test_sizes_table():
    areas = {size: entry["w"] * entry["l"] for size, entry in SIZES.items()}
    print("sizes: " + ", ".join(f"{size} {entry['w']:g} x {entry['l']:g} um ({areas[size]:.4g} um2)"
                                for size, entry in SIZES.items()))
    print(f"body area of l over s: {areas['l'] / areas['s']:.4g}")
    problems = table_problems(SIZES) + row_problems(ROWS)
    report(problems)
    assert problems == []


def test_area_just_inside_four():
    # 1.41 x 1.99 um is 2.8059 um2, just over four times the 0.7 um2 of s
    sizes = changed(SIZES, "l", l=1.99)
    problems = table_problems(sizes)
    print(f"l 1.41 x 1.99 um: {problems}")
    assert not any("under 4" in line for line in problems)


BAD_TABLES = {
    "area-under-four": (changed(SIZES, "l", l=1.985), "size l has 3.998 times the body area of s, under 4"),
    "not-kit-width": (changed(SIZES, "m", w=0.7), "size m has W = 0.7 um, not one of the kit's"),
    "width-past-kit": (changed(SIZES, "s", w=0.355), "size s has W = 0.355 um, not one of the kit's"),
    "width-off-grid": (changed(SIZES, "s", w=0.3505), "size s has w = 0.3505 um, off the 5 nm grid"),
    "too-short": (changed(SIZES, "s", l=0.495), "size s has L = 0.495 um, below the kit's least length"),
    "swapped": ({"s": SIZES["l"], "m": SIZES["m"], "l": SIZES["s"]}, "do not grow"),
    "m-just-above-l": (changed(SIZES, "m", l=16.35), "do not grow"),
    "no-m": ({size: entry for size, entry in SIZES.items() if size != "m"}, "size m is None"),
    "text-w": (changed(SIZES, "s", w="0.35"), "size s has a bad w: '0.35'"),
    "nan-l": (changed(SIZES, "l", l=math.nan), "size l has a bad l: nan"),
    "bool-w": (changed(SIZES, "m", w=True), "size m has a bad w: True"),
    "not-a-table": ([SIZES], "not a table"),
}


@pytest.mark.parametrize("case", BAD_TABLES)
def test_bad_sizes_table(case):
    sizes, words = BAD_TABLES[case]
    problems = table_problems(sizes)
    print(f"{case}:")
    report(problems)
    assert any(words in line for line in problems)


BAD_ROWS = {
    "other-model": ({"resistor_string_s": {**ROWS["resistor_string_s"], "model": "res_high_po_0p69"}},
                    "names the model 'res_high_po_0p69', expected 'res_high_po_0p35'"),
    "no-model": ({"resistor_string_m": {key: value for key, value in ROWS["resistor_string_m"].items() if key != "model"}},
                 "names the model None"),
    "area-off": ({"resistor_string_l": {**ROWS["resistor_string_l"], "body_area_um2": 11.29}},
                 "has body_area_um2 11.29, expected 11.28"),
    "area-text": ({"resistor_string_l": {**ROWS["resistor_string_l"], "body_area_um2": "11.28"}},
                  "has body_area_um2 '11.28'"),
    "seven-segments": ({"resistor_string_s": {**ROWS["resistor_string_s"], "fingers": 7}}, "has 7 segments, expected 8"),
}


@pytest.mark.parametrize("case", BAD_ROWS)
def test_bad_parameter_rows(case):
    cells, words = BAD_ROWS[case]
    problems = row_problems(cells)
    print(f"{case}:")
    report(problems)
    assert any(words in line for line in problems)


@pytest.mark.parametrize("case, words", [
    ("params_resistor_off_width.json", ["resistor width W = 0.7 um", "not one of the kit's res_high_po widths"]),
    ("params_resistor_short.json", ["resistor length L = 0.495 um", "below the minimum"]),
], ids=["off-width", "short"])
def test_build_refuses_bad_resistor_cell(tmp_path, case, words):
    result = run_build("gds", "--params", CASES / case, "--out", tmp_path / "gds", "--structure", tmp_path / "structure")
    print(result.stderr.strip())
    assert result.returncode != 0
    assert result.stderr.startswith("error:")
    assert "Traceback" not in result.stderr
    for word in words:
        assert word in result.stderr
    assert not list((tmp_path / "gds").glob("*.gds"))


@pytest.mark.parametrize("size", primitives.SIZES)
def test_structure_declares_the_row(size):
    name = f"{PRIMITIVE}_{size}"
    _, _, structure = resistor_string.draw(kit, name, ROWS[name])
    row = structure["rows"][0]
    print(f"{name}: ports {structure['ports']}, row {row}")
    assert structure["ports"] == NODES + ["VSS"]
    assert len(structure["rows"]) == 1
    assert row["order"] == "D" + "R" * SEGMENTS + "D"
    assert row["kind"] == "resistor" and row["dummy_net"] == "VSS"
    assert row["device"] == kit.RES_HIGH_PO[round(ROWS[name]["w"] * 1000)]
