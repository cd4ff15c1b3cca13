"""Ring and dummy check"""

import math
import sys
from pathlib import Path

import klayout.db as db

from snalt import kits, params

USAGE = "usage: python3 -m snalt.layout_check GDS [--structure JSON] [GDS [--structure JSON] ...]"
GDS_HEADER = b"\x00\x06\x00\x02"
TAP_KINDS = ("ptap", "ntap")
SIDES = ("left", "right")
TERMINALS = ("gate", "source", "drain")
ENDS = ("lower end", "upper end")

# Kinds of row a structure may declare: MOS fingers by default, or resistor segments
ROW_KINDS = ("mos", "resistor")

# The gates that each kind of ring guards
GATE_KINDS = {"ptap": "NMOS", "ntap": "PMOS"}


class InputError(ValueError):
    pass


class UsageError(ValueError):
    pass


def check(gds_path, structure_path=None):
    """Check one GDS against its structure; returns the failure lines, none when it passes."""
    return examine(gds_path, structure_path)[0]


def examine(gds_path, structure_path=None):
    """Failure lines and a summary of one GDS."""
    try:
        return inspect(Path(gds_path), structure_path)
    except InputError as error:
        return [f"error: {error}"], ""
    except Exception as error:
        # report the error as a failure, so that a check which could not finish never passes
        return [f"error: {gds_path}: check stopped on {type(error).__name__}: {error}"], ""


def inspect(gds_path, structure_path):
    errors = []
    layout = structure = kit = None
    try:
        layout = read_gds(gds_path)
    except InputError as error:
        errors.append(f"error: {error}")
    try:
        if structure_path is None:
            structure_path = default_structure(gds_path)
        structure, kit = read_structure(Path(structure_path))
    except InputError as error:
        errors.append(f"error: {error}")
    if errors:
        return errors, ""

    name = structure["cell"]
    cell = layout.cell(name)
    if cell is None:
        cells = ", ".join(sorted(other.name for other in layout.each_cell())) or "none"
        return [f"error: {gds_path}: no cell named {name} (cells: {cells})"], ""
    cell.flatten(True)
    if cell.is_empty() or cell.bbox().empty():
        return [f"error: {gds_path}: cell {name} is empty"], ""
    return Cell(layout, cell, kit, structure, gds_path).run()


def default_structure(gds_path):
    """The structure file that make writes next to the parameters of build/gds/<kit>/<cell>.gds."""
    if gds_path.parent.parent.name != "gds":
        raise InputError(f"{gds_path}: not under a gds/<kit> folder, so give its structure with --structure")
    return gds_path.parent.parent.parent / "params" / gds_path.parent.name / f"{gds_path.stem}.json"


def read_gds(path):
    try:
        with open(path, "rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except FileNotFoundError:
        raise InputError(f"{path}: GDS file is missing") from None
    except OSError as error:
        raise InputError(f"{path}: GDS file can't be read ({error.strerror})") from None
    if not head:
        raise InputError(f"{path}: GDS file is empty")
    if head != GDS_HEADER:
        raise InputError(f"{path}: not a GDS file (no GDSII header)")

    # read quietly, since the error below says what went wrong
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    layout = db.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        reason = str(error).split(", in file:")[0]
        raise InputError(f"{path}: not a readable GDS file ({reason})") from None
    return layout


def read_structure(path):
    """Read and check a structure file; returns it with its kit module."""
    data = params.read_json(path, "structure file", InputError)
    if not isinstance(data, dict):
        raise InputError(f"{path}: structure is not a table")

    # check the top level and the kit
    for key, kind in (("cell", "name"), ("kit", "name"), ("rings", "list"), ("rows", "list")):
        expect(path, "structure", data, key, kind)
    try:
        kit = kits.load(data["kit"])
    except kits.KitError as error:
        raise InputError(f"{path}: {error}") from None

    # check each ring and row
    for number, ring in enumerate(data["rings"], start=1):
        where = f"ring {number}"
        if not isinstance(ring, dict):
            raise InputError(f"{path}: {where} is not a table")
        for key, kind in (("kind", "name"), ("net", "name"), ("hole", "box"), ("outer", "box")):
            expect(path, where, ring, key, kind)
        if ring["kind"] not in TAP_KINDS:
            raise InputError(f"{path}: {where} has a bad 'kind': {ring['kind']!r}, expected one of {', '.join(TAP_KINDS)}")
        hole, outer = ring["hole"], ring["outer"]
        if not (outer[0] < hole[0] and outer[1] < hole[1] and hole[2] < outer[2] and hole[3] < outer[3]):
            raise InputError(f"{path}: {where} has its hole {hole} not inside its outer box {outer}")
        if "guards" in ring:
            guards = ring["guards"]
            if not isinstance(guards, list) or not guards:
                raise InputError(f"{path}: {where} has a bad 'guards': {guards!r}, expected a list of boxes")
            for index, box in enumerate(guards, start=1):
                if not is_box(box):
                    raise InputError(f"{path}: {where} has a bad 'guards' box {index}: {box!r}, "
                                     f"expected [left, bottom, right, top] in um")
    for number, row in enumerate(data["rows"], start=1):
        where = f"row {number}"
        if not isinstance(row, dict):
            raise InputError(f"{path}: {where} is not a table")
        for key, kind in (("order", "name"), ("device", "name"), ("w_um", "number"), ("l_um", "number"),
                          ("dummy_net", "name")):
            expect(path, where, row, key, kind)
        if not row["order"].isalpha():
            raise InputError(f"{path}: {where} has a bad 'order': {row['order']!r}, expected one letter per finger")
        if row.get("kind", "mos") not in ROW_KINDS:
            raise InputError(f"{path}: {where} has a bad 'kind': {row['kind']!r}, expected one of {', '.join(ROW_KINDS)}")
        if "box" in row and not is_box(row["box"]):
            raise InputError(f"{path}: {where} has a bad 'box': {row['box']!r}, expected [left, bottom, right, top] in um")
    return data, kit


def expect(path, where, table, key, kind):
    if key not in table:
        raise InputError(f"{path}: {where} has no '{key}'")
    value = table[key]
    if kind == "name":
        good = isinstance(value, str) and value.strip() != ""
    elif kind == "list":
        good = isinstance(value, list)
    elif kind == "number":
        good = is_number(value)
    else:
        good = is_box(value)
    if not good:
        raise InputError(f"{path}: {where} has a bad '{key}': {value!r}")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def is_box(value):
    """Whether a value is [left, bottom, right, top] with its sides in order."""
    return (isinstance(value, list) and len(value) == 4 and all(is_number(item) for item in value)
            and value[0] < value[2] and value[1] < value[3])


def um(value, dbu):
    return f"{value * dbu:.4f}".rstrip("0").rstrip(".")


def place(box, dbu):
    """A box in um as (left, bottom; right, top)."""
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}; {um(box.right, dbu)}, {um(box.top, dbu)}) um"


def spot(point, dbu):
    return f"({um(point.x, dbu)}, {um(point.y, dbu)}) um"


def inner_point(polygon):
    """A point inside a polygon, from the centroid of its first convex piece."""
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


def openings(polygon):
    """Every hole of a polygon, each as a region of its own."""
    return [db.Region(db.Polygon(list(polygon.each_point_hole(number)))) for number in range(polygon.holes())]


def opening_around(region, hole, outer, others):
    """The innermost opening of the region around a declared hole, with its polygon and the reason it was refused.

    An opening that holds another declared hole or leaves the ring's outer box is refused, because a cut in the
    rung between two holes of a shared ring merges their openings into one that holds both.
    """
    target = db.Region(hole)
    around = [(opening, polygon) for polygon in region.merged().each() for opening in openings(polygon)
              if (target - opening).is_empty()]
    if not around:
        return None, None, None
    opening, polygon = min(around, key=lambda pair: pair[0].area())

    # refuse a merged or oversized opening
    held = [number for number, other in others if (db.Region(other) - opening).is_empty()]
    beyond = not (opening - db.Region(outer)).is_empty()
    if held or beyond:
        return None, None, (opening.bbox(), held, beyond)
    return opening, db.Region(polygon), None


def gaps(region, outer, hole):
    """Where a ring band is crossed by no shape of the region: the uncovered pieces joining its inner and outer edges."""
    band = db.Region(outer) - db.Region(hole)
    missing = (band - region).merged()
    if missing.is_empty():
        return []
    inner_edge = db.Region(hole.enlarged(1, 1)) - db.Region(hole)
    outer_edge = db.Region(outer) - db.Region(outer.enlarged(-1, -1))
    crossings = missing.interacting(inner_edge).interacting(outer_edge)
    if crossings.is_empty():
        return [missing.bbox()]
    return [polygon.bbox() for polygon in crossings.each()]


class Cell:
    """One cell read back from GDS, with its nets."""

    def __init__(self, layout, cell, kit, structure, path):
        self.layout = layout
        self.cell = cell
        self.kit = kit
        self.structure = structure
        self.path = path
        self.dbu = layout.dbu
        self.failures = []

    def run(self):
        self.connect()
        rings = self.check_rings()
        self.check_gates(rings)
        rows, dummies = self.check_rows(rings)
        if self.failures:
            return self.failures, ""
        nets = sorted({row["dummy_net"] for row in self.structure["rows"]})
        summary = (f"{self.path}: {self.cell.name}: pass, {len(rings)} ring(s) closed on {self.named('tap')}, "
                   f"{' and '.join(self.named(metal) for metal in self.kit.RING_METALS)}, {rows} row(s) with {dummies} dummies on {', '.join(nets) or 'no rail'}")
        return [], summary

    def named(self, role):
        """The kit's own name of a drawing role."""
        return getattr(self.kit, "LAYER_NAMES", {}).get(role, role)

    def fail(self, message):
        self.failures.append(f"{self.path}: {self.cell.name}: {message}")

    def box(self, values):
        return db.Box(*(round(value / self.dbu) for value in values))

    def region(self, name):
        """Merged shapes of one role; a kit that draws taps and diffusion on one layer tells them apart."""
        if name in ("tap", "diff") and hasattr(self.kit, "split_active"):
            tap, diff = self.kit.split_active(self.drawn("tap"), self.drawn("psdm"), self.drawn("nwell"))
            return (tap if name == "tap" else diff).merged()
        return self.drawn(name)

    def drawn(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(*self.kit.LAYERS[name]))).merged()

    def connect(self):
        """Extract the cell's nets, with source and drain split off at every gate."""
        kit = self.kit
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        names = set(kit.CONDUCTORS) | {cut for cut, _, _ in kit.CUTS}
        layers = {name: l2n.make_layer(self.layout.layer(*kit.LAYERS[name]), name) for name in sorted(names)}
        layers["diff"] = layers["diff"] - layers["poly"]
        l2n.register(layers["diff"], "source_drain")

        # a resistor's body under its marker parts the poly of its two heads
        if "poly_res" in kit.LAYERS:
            layers["poly"] = layers["poly"] - l2n.make_layer(self.layout.layer(*kit.LAYERS["poly_res"]), "poly_res")
            l2n.register(layers["poly"], "poly_conductor")

        # join the conductors through the cuts and attach the labels
        for name in kit.CONDUCTORS:
            l2n.connect(layers[name])
        for cut, lowers, upper in kit.CUTS:
            l2n.connect(layers[cut])
            for lower in lowers:
                l2n.connect(layers[cut], layers[lower])
            l2n.connect(layers[cut], layers[upper])
        for metal, label in kit.LABELS.items():
            l2n.connect(layers[metal], l2n.make_text_layer(self.layout.layer(*kit.LAYERS[label]), label))
        l2n.extract_netlist()
        self.l2n = l2n
        self.layers = layers

        # list the labels of each net
        self.labels = {}
        for metal, label in kit.LABELS.items():
            texts = db.Texts(self.cell.begin_shapes_rec(self.layout.layer(*kit.LAYERS[label])))
            for text in texts.each():
                net = self.net(metal, db.Point(text.x, text.y))
                if net is not None:
                    self.labels.setdefault(net, set()).add(text.string)

    def net(self, layer, point):
        """Cluster id of the net under a point, or None where nothing is drawn.

        Where the kit draws taps on the diffusion's layer, the diffusion's net stands for the tap's.
        """
        if layer not in self.layers:
            layer = {"tap": "diff"}.get(layer, layer)
        found = self.l2n.probe_net(self.layers[layer], point)
        return found.cluster_id if found is not None else None

    def check_rings(self):
        """Check every declared ring; returns each ring's tap nets and opening."""
        dbu = self.dbu
        tap_name = self.named("tap")
        taps = self.region("tap")
        declared = self.structure["rings"]
        holes = [(number, self.box(ring["hole"])) for number, ring in enumerate(declared, start=1)]
        bands = db.Region()
        for ring in declared:
            bands += db.Region(self.box(ring["outer"])) - db.Region(self.box(ring["hole"]))
        bands.merge()

        # check every tap lies in a declared band, and count the openings against the rings
        for polygon in taps.each():
            piece = db.Region(polygon)
            beyond = piece - bands
            if (piece & bands).is_empty():
                self.fail(f"{tap_name} at {place(polygon.bbox(), dbu)} lies in the band of no declared ring")
            elif not beyond.is_empty():
                self.fail(f"{tap_name} at {place(polygon.bbox(), dbu)} reaches beyond the declared ring bands "
                          f"at {place(beyond.bbox(), dbu)}")
        drawn = [opening for polygon in taps.each() for opening in openings(polygon)]
        if len(drawn) != len(declared):
            where = " at " + ", ".join(place(opening.bbox(), dbu) for opening in drawn) if drawn else ""
            self.fail(f"{len(drawn)} {tap_name} opening(s) in the layout{where}, the structure declares {len(declared)} ring(s)")

        poly, diff = self.region("poly"), self.region("diff")
        devices = self.gates() + self.bodies()
        rings = []
        for number, ring in enumerate(declared, start=1):
            name = f"ring {number} ({ring['kind']} {ring['net']})"
            outer, hole = self.box(ring["outer"]), self.box(ring["hole"])
            others = [(other, box) for other, box in holes if other != number]
            band = db.Region(outer) - db.Region(hole)
            tap = taps.overlapping(band)
            if tap.is_empty():
                self.fail(f"{name}: no {tap_name} in the declared band {place(outer, dbu)} around the hole {place(hole, dbu)}")
                rings.append({"ring": ring, "number": number, "nets": set(), "hole": db.Region(hole)})
                continue

            # find the ring's own tap loop
            opening, own = self.close(name, "tap", tap, outer, hole, others)
            if opening is None:
                area, opening = band, db.Region(hole)
            else:
                area, tap = own, own

            # check the ring metals within the tap loop
            for metal in self.kit.RING_METALS:
                self.close(name, metal, self.region(metal) & area, outer, hole, others)

            # check the guarded devices are inside the opening
            shapes = {"poly": poly, "diff": diff}
            if "guards" in ring:
                guarded = db.Region()
                for values in ring["guards"]:
                    box = self.box(values)
                    guarded.insert(box)
                    if devices.overlapping(db.Region(box)).is_empty():
                        self.fail(f"{name}: declared box with no device at {place(box, dbu)}")
                shapes = {layer: region.overlapping(guarded) for layer, region in shapes.items()}
            for layer, region in shapes.items():
                for polygon in region.not_inside(opening).each():
                    self.fail(f"{name}: {self.named(layer)} at {place(polygon.bbox(), dbu)} is outside the hole {place(opening.bbox(), dbu)}")

            # find the rail net and its label
            nets = {self.net("tap", inner_point(polygon)) for polygon in tap.each()} - {None}
            labels = set().union(*(self.labels.get(net, set()) for net in nets))
            if ring["net"] not in labels:
                found = ", ".join(sorted(labels)) or "none"
                self.fail(f"{name}: the tap's net carries no {ring['net']} label (labels: {found}), "
                          f"tap at {place(tap.bbox(), dbu)}")
            rings.append({"ring": ring, "number": number, "nets": nets, "hole": opening})
        return rings

    def close(self, name, layer, region, outer, hole, others):
        """Find a ring's own opening on one layer, failing where it is not closed; returns the opening and its polygon."""
        dbu = self.dbu
        opening, polygon, refused = opening_around(region, hole, outer, others)
        if opening is not None:
            return opening, polygon
        if refused is not None:
            box, held, beyond = refused
            reasons = [f"holds the hole of ring {number}" for number in held]
            if beyond:
                reasons.append(f"reaches beyond the outer box {place(outer, dbu)}")
            self.fail(f"{name}: the {self.named(layer)} opening at {place(box, dbu)} {join(reasons)}")
        found = gaps(region, outer, hole)
        for gap in found:
            self.fail(f"{name}: {self.named(layer)} is not closed around the hole, gap at {place(gap, dbu)}")
        if not found and refused is None:
            self.fail(f"{name}: {self.named(layer)} has no opening around the hole {place(hole, dbu)}")
        return None, None

    def check_gates(self, rings):
        """Check that every gate lies in the opening of a declared ring of its own type."""
        dbu = self.dbu
        gates = self.gates()
        nwell = self.region("nwell")
        for kind, mos in GATE_KINDS.items():
            selected = gates.overlapping(nwell) if mos == "PMOS" else gates.not_overlapping(nwell)
            own = db.Region()
            for ring in rings:
                if ring["ring"]["kind"] == kind:
                    own += ring["hole"]
            for gate in selected.not_inside(own).each():
                where = [ring for ring in rings if ring["ring"]["kind"] != kind and db.Region(gate).inside(ring["hole"]).count()]
                inside = (f"lies in ring {where[0]['number']} ({where[0]['ring']['kind']} {where[0]['ring']['net']}) and in no {kind} ring"
                          if where else f"lies in no {kind} ring")
                self.fail(f"{mos} gate at {place(gate.bbox(), dbu)} {inside}")

    def rail(self, rings, net_name):
        """Nets a dummy may tie to: the taps of the rings on its net, or the labelled net when no ring is declared."""
        if rings:
            return set().union(*(ring["nets"] for ring in rings if ring["ring"]["net"] == net_name))
        return {net for net, labels in self.labels.items() if net_name in labels}

    def gates(self):
        """Every gate, poly over diffusion."""
        return (self.region("poly") & self.region("diff")).merged()

    def bodies(self):
        """Every resistor body, the kit's resistor marker over each body."""
        if "poly_res" not in self.kit.LAYERS:
            return db.Region()
        return self.region("poly_res")

    def gate_rows(self):
        """Gates grouped by equal bottom and top, upper row first, each left to right."""
        return self.rows_of(self.gates())

    def segment_rows(self):
        """Resistor bodies grouped like the gates."""
        return self.rows_of(self.bodies())

    @staticmethod
    def rows_of(region):
        rows = {}
        for polygon in region.merged().each():
            box = polygon.bbox()
            rows.setdefault((box.top, box.bottom), []).append(polygon)
        return [sorted(rows[key], key=lambda polygon: polygon.bbox().left) for key in sorted(rows, reverse=True)]

    def terminals(self, gate):
        """Nets of a gate's poly and of the diffusion just left and right of it."""
        box = gate.bbox()
        middle = box.center().y
        return {
            "gate": self.net("poly", inner_point(gate)),
            "source": self.net("diff", db.Point(box.left - 1, middle)),
            "drain": self.net("diff", db.Point(box.right + 1, middle)),
        }

    def ends(self, body):
        """Nets of the poly just below and above a resistor body."""
        box = body.bbox()
        middle = box.center().x
        return {"lower end": self.net("poly", db.Point(middle, box.bottom - 1)),
                "upper end": self.net("poly", db.Point(middle, box.top + 1))}

    def check_rows(self, rings):
        """Check the finger or segment count and the dummies of every row; returns the rows and dummies checked."""
        declared = list(enumerate(self.structure["rows"], start=1))
        groups = (
            ([(number, row) for number, row in declared if row.get("kind", "mos") == "mos"], self.gates(),
             self.terminals, TERMINALS, "gates", "finger"),
            ([(number, row) for number, row in declared if row.get("kind") == "resistor"], self.bodies(),
             self.ends, ENDS, "resistor segments", "segment"),
        )
        rows = dummies = 0
        for group in groups:
            counted = self.check_group(rings, *group)
            rows, dummies = rows + counted[0], dummies + counted[1]
        return rows, dummies

    def check_group(self, rings, declared, items, probe, terminals, what, item):
        """Find the declared rows of one kind, by their boxes and then by height, and judge each one."""
        dbu = self.dbu
        found = []

        # take the rows declared by their boxes
        boxes = db.Region()
        for number, row in declared:
            if "box" not in row:
                continue
            box = self.box(row["box"])
            boxes.insert(box)
            inside = items.inside(db.Region(box))
            for polygon in items.overlapping(db.Region(box)).not_inside(db.Region(box)).each():
                self.fail(f"row {number}: {item} at {place(polygon.bbox(), dbu)} crosses the row's box {place(box, dbu)}")
            if inside.is_empty():
                self.fail(f"row {number}: declared box with no {what} at {place(box, dbu)}")
                continue
            shapes = sorted(inside.each(), key=lambda polygon: polygon.bbox().left)
            spans = sorted({(polygon.bbox().bottom, polygon.bbox().top) for polygon in shapes})
            if len(spans) > 1:
                heights = ", ".join(f"y {um(bottom, dbu)}..{um(top, dbu)} um" for bottom, top in spans)
                self.fail(f"row {number} in its box {place(box, dbu)}: its {what} do not share one bottom and top ({heights})")
                continue
            found.append((number, row, shapes, f"row {number} in its box {place(box, dbu)}"))

        # group the other items by height
        loose = [(number, row) for number, row in declared if "box" not in row]
        heights = self.rows_of(items.not_inside(boxes))
        if len(heights) != len(loose):
            where = ", ".join(f"y {um(row[0].bbox().bottom, dbu)}..{um(row[0].bbox().top, dbu)} um" for row in heights) or "none"
            if boxes.is_empty():
                self.fail(f"{len(heights)} row(s) of {what} in the layout ({where}), the structure declares {len(loose)}")
            else:
                self.fail(f"{len(heights)} row(s) of {what} in the layout outside the declared row boxes ({where}), "
                          f"the structure declares {len(loose)} without a box")
        for (number, row), shapes in zip(loose, heights):
            span = shapes[0].bbox()
            found.append((number, row, shapes, f"row {number} at y {um(span.bottom, dbu)}..{um(span.top, dbu)} um"))

        dummies = 0
        for number, row, shapes, name in found:
            dummies += self.check_row(rings, row, shapes, name, probe, terminals, item)
        return len(found), dummies

    def check_row(self, rings, row, shapes, name, probe, terminals, item):
        """Check one row's ends and dummies; returns the dummies tied to the rail."""
        dbu = self.dbu
        order, net_name = row["order"], row["dummy_net"]
        rail = self.rail(rings, net_name)
        if not rail:
            self.fail(f"{name}: no ring or labelled net carries the dummy net {net_name}")

        # check the declared ends and the count
        for side, letter in zip(SIDES, (order[0], order[-1])):
            if letter != "D":
                self.fail(f"{name}: order {order} does not end in a dummy (D) at the {side} end")
        if len(shapes) != len(order):
            self.fail(f"{name}: {len(shapes)} {item}(s) in the layout, order {order} declares {len(order)}")

        # check the declared dummies where the count agrees, else only the row ends
        if len(shapes) == len(order):
            wanted = [(index, shapes[index]) for index, letter in enumerate(order) if letter == "D"]
        else:
            ends = {0: shapes[0], len(order) - 1: shapes[-1]}
            wanted = [(index, shape) for index, shape in ends.items() if order[index] == "D"]
        dummies = 0
        for index, shape in wanted:
            if index == 0:
                label = "left"
            elif index == len(order) - 1:
                label = "right"
            else:
                label = f"{item} {index + 1}"
            nets = probe(shape)
            loose = [terminal for terminal in terminals if nets[terminal] is None or nets[terminal] not in rail]
            where = spot(shape.bbox().center(), dbu)
            if not loose:
                dummies += 1
            elif label in SIDES and (len(loose) == len(terminals) or len(shapes) != len(order)):
                # an end off the rail in a row short of its count is an active one, the dummy is gone
                self.fail(f"{name}: no dummy at the {label} end, the end {item} at {where} has its {join(loose)} off {net_name}")
            else:
                self.fail(f"{name}: {label} dummy at {where} has its {join(loose)} not tied to {net_name}")
        return dummies


def join(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def parse(argv):
    """Pair each GDS with the structure that follows it, if any."""
    pairs = []
    index = 0
    while index < len(argv):
        item = argv[index]
        if item == "--structure" or item.startswith("--structure="):
            if item == "--structure":
                if index + 1 >= len(argv):
                    raise UsageError("--structure needs a JSON file")
                value, index = argv[index + 1], index + 2
            else:
                value, index = item.split("=", 1)[1], index + 1
            if not pairs or pairs[-1][1] is not None:
                raise UsageError("--structure must follow a GDS file, once")
            pairs[-1][1] = value
            continue
        if item.startswith("-"):
            raise UsageError(f"unknown option {item}")
        pairs.append([item, None])
        index += 1
    if not pairs:
        raise UsageError("no GDS file given")
    return pairs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if any(item in ("-h", "--help") for item in argv):
        print(USAGE)
        return 0
    try:
        pairs = parse(argv)
    except UsageError as error:
        print(f"error: {error}\n{USAGE}", file=sys.stderr)
        return 2

    failed = 0
    for gds, structure in pairs:
        failures, summary = examine(gds, structure)
        for line in failures:
            print(line, file=sys.stderr)
        if failures:
            failed += 1
        else:
            print(summary)
    if failed:
        print(f"layout_check: {failed} of {len(pairs)} file(s) failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
