"""Two devices in common centroid over two crossed rows"""

import dataclasses

import klayout.db as db

from snalt.devices import SizeError, for_kit
from snalt.primitives import ptap_ring
from snalt.route import new_cell as new, track_pitch

# Finger order of each row, upper row first; the rows are crossed
ROWS = (("A", "B", "B", "A"), ("B", "A", "A", "B"))

# Source and drain columns of each row, left to right: the drain of A or B, or the common source S
DIFFUSIONS = (("A", "S", "B", "S", "A"), ("B", "S", "A", "S", "B"))

RING_ROWS = 1


@dataclasses.dataclass
class Quad:
    """The drawn rows and wiring of a quad, in nm: what the primitive's own wiring lands on."""

    rows: list
    dummies: list
    straps: dict
    column_x: list
    connectors: dict
    tail: db.Box
    left_x: int
    right_x: int

    def centre(self):
        """Twice the centre of the quad, about which it is symmetric with A and B exchanged."""
        return self.column_x[0] + self.column_x[4], self.rows[0].box.top + self.rows[1].box.bottom


def new_cell(kit, name, cell):
    """Start a quad cell: refuse a finger count other than the quad's four a device; returns layout, cell, canvas."""
    fingers = sum(row.count("A") for row in ROWS)
    if cell.get("fingers") != fingers:
        raise SizeError(f"cell {name}: each device is {fingers} fingers in two crossed rows, got {cell.get('fingers')!r}")
    return new(kit, name)


def order(rows=ROWS):
    """The finger order of each row as strings, dummies included."""
    return ["D" + "".join(row) + "D" for row in rows]


def draw(canvas, w_um, l_um, sides, gap, joined=((), ()), near=None):
    """Draw both rows, their dummies, the gate straps on li and the drain and source wiring.

    sides gives the gate contact side of each finger of each row, and joined the fingers of each row
    that share a head with the next; gap is the space between the rows, and near, where given, the least space
    between a row and its contact cuts.
    The drain of A leaves on a met1 connector at the left, the drain of B at the right, the source on a
    met2 track between the rows.
    """
    kit = canvas.kit
    rules = kit.RULES
    devices = for_kit(kit)
    width, length = devices.mos_size(kit, w_um, l_um)
    _, _, active = devices.row_geometry(kit, length, 4)
    _, _, dummy = devices.row_geometry(kit, length, 1)
    diff_space = rules["diff_space"]

    # rows: upper row first, each with an isolated dummy at both ends
    bottoms = (width + gap, 0)
    rows, dummies = [], []
    for index, bottom in enumerate(bottoms):
        rows.append(devices.mos_row(canvas, "nfet", w_um, l_um, sides[index], 0, bottom, joined[index], near))
        outer = "top" if index == 0 else "bottom"
        for x0 in (-diff_space - dummy, active + diff_space):
            dummies.append((devices.mos_row(canvas, "nfet", w_um, l_um, [outer], x0, bottom, near=near), outer, x0 < 0))

    # gate straps on li, one for each device, row and side
    straps = {}
    for index, row in enumerate(rows):
        for finger, side in enumerate(sides[index], start=1):
            key = (ROWS[index][finger - 1], index, side)
            straps.setdefault(key, db.Box())
            straps[key] += row.terminal(f"g{finger}")
    for box in straps.values():
        canvas.box("li", box)

    # source and drain columns on met1, with m2 tracks two to a row, one track width and one space apart
    column_x = [rows[0].terminal(f"sd{column}").center().x for column in range(5)]
    met1_half = rules["via1"] // 2 + rules["met1_via1_enc"]
    pitch_of_tracks = track_pitch(rules)
    tracks = {}
    for index, row in enumerate(rows):
        middle = row.box.center().y
        tracks[index] = {"upper": middle + pitch_of_tracks // 2, "lower": middle - pitch_of_tracks // 2}
    reach = rules["via1"] // 2 + rules["met1_via1_enc_end"]
    columns = {}
    for index, row in enumerate(rows):
        for column, net in enumerate(DIFFUSIONS[index]):
            li = row.terminal(f"sd{column}")
            low, high = canvas.cut_row("mcon", column_x[column], li.bottom, li.top, rules["mcon"], rules["mcon_space"], vertical=True)
            bottom = min(low - rules["met1_mcon_enc_end"], tracks[index]["lower"] - reach)
            top = max(high + rules["met1_mcon_enc_end"], tracks[index]["upper"] + reach)
            box = db.Box(column_x[column] - met1_half, bottom, column_x[column] + met1_half, top)
            key = (net, column) if net == "S" else (net, column, index)
            columns[key] = columns.get(key, db.Box()) + box
    for key, box in columns.items():
        canvas.stretch("met1", box, towards=None if key[0] == "S" else ("up", "down")[key[2]])

    # drain connectors at the sides, on met1 over the dummies
    left_x = next(device for device, _, is_left in dummies if is_left).terminal("poly1").center().x
    right_x = column_x[0] + column_x[4] - left_x
    connectors = {}
    plan = (("A", left_x, ((0, "upper", (0, 4)), (1, "upper", (2,)))),
            ("B", right_x, ((0, "lower", (2,)), (1, "lower", (0, 4)))))
    for device, x, legs in plan:
        ys = []
        for index, track, taps in legs:
            y = tracks[index][track]
            ys.append(y)
            xs = [column_x[column] for column in taps] + [x]
            canvas.rect("met2", min(xs) - reach, y - met1_half, max(xs) + reach, y + met1_half)
            for tap_x in xs:
                canvas.via1(tap_x, y)
        connectors[device] = canvas.rect("met1", x - met1_half, min(ys) - reach, x + met1_half, max(ys) + reach)

    # source track in the middle gap
    tail_y = (rows[0].box.bottom + rows[1].box.top) // 2
    tail = canvas.rect("met2", column_x[1] - reach, tail_y - met1_half, column_x[3] + reach, tail_y + met1_half)
    for column in (1, 3):
        canvas.via1(column_x[column], tail_y)

    # dummies tied on li: both columns and the gate pad joined above or below the row
    for device, _, _ in dummies:
        devices.tie_dummy(canvas, device)
    return Quad(rows, [device for device, _, _ in dummies], straps, column_x, connectors, tail, left_x, right_x)


def close(canvas, quad):
    """Close a p-tap ring around everything drawn, and tie the dummies out to it on li; returns ring and hole."""
    ring, inner = ptap_ring.around(canvas, RING_ROWS)
    for device in quad.dummies:
        for_kit(canvas.kit).tie_out(canvas, device, inner)
    return ring, inner


def finish(canvas, name, quad, ring, inner, cell, source, ports):
    """Label the drains, the source and the rail, and return the cell's structure for the layout check.

    The drain of A is DP and that of B is DN; source names the common source's pin.
    """
    kit = canvas.kit
    canvas.pin("met1", "DP", quad.connectors["A"])
    canvas.pin("met1", "DN", quad.connectors["B"])
    canvas.pin("met2", source, quad.tail)
    canvas.pin("met1", "VSS", ring.terminal("met1_bottom"))
    rows = [{"order": text, "device": kit.DEVICES["nfet"], "w_um": cell["w"], "l_um": cell["l"], "dummy_net": "VSS"}
            for text in order()]
    return {"cell": name, "kit": kit.NAME, "rings": [ptap_ring.declare(ring, inner, RING_ROWS)], "rows": rows,
            "ports": list(ports)}
