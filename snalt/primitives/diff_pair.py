"""Common-centroid differential pair"""

import klayout.db as db

from snalt.devices import sky130 as devices
from snalt.primitives import ptap_ring
from snalt.route import Canvas

PORTS = ("INP", "INN", "DP", "DN", "TAIL", "VSS")

# Finger order of each row, A on INP and B on INN; the rows are crossed
ROWS = (("A", "B", "B", "A"), ("B", "A", "A", "B"))

# Source and drain nets of each row, left to right
DIFFUSIONS = (("DP", "TAIL", "DN", "TAIL", "DP"), ("DN", "TAIL", "DP", "TAIL", "DN"))

# Gate contact side of each finger: the outer zones take the pads of A in the upper row and B in the lower
SIDES = (("top", "bottom", "bottom", "top"), ("bottom", "top", "top", "bottom"))

MIDDLE_GAP = 1310
RING_ROWS = 1
TRACK_PITCH = 400


def order(rows=ROWS):
    """The finger order of each row as strings, dummies included."""
    return ["D" + "".join(row) + "D" for row in rows]


def draw(kit, name, cell):
    """Draw one diff pair cell; returns the layout and a description of its rows and ring."""
    w_um, l_um = cell["w"], cell["l"]
    layout = db.Layout()
    layout.dbu = kit.DBU
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    rules = kit.RULES
    width, length = devices.mos_size(kit, w_um, l_um)
    _, _, active = devices.row_geometry(kit, length, 4)
    _, _, dummy = devices.row_geometry(kit, length, 1)
    diff_space = rules["diff_space"]

    # rows: upper row first, each with an isolated dummy at both ends
    bottoms = (width + MIDDLE_GAP, 0)
    rows, dummies = [], []
    for index, bottom in enumerate(bottoms):
        rows.append(devices.mos_row(canvas, "nfet", w_um, l_um, SIDES[index], 0, bottom))
        outer = "top" if index == 0 else "bottom"
        for x0 in (-diff_space - dummy, active + diff_space):
            dummies.append((devices.mos_row(canvas, "nfet", w_um, l_um, [outer], x0, bottom), outer, x0 < 0))

    # gate straps on li: INP above the upper row and in the middle, INN below the lower row and in the middle
    gate_net = {"A": "INP", "B": "INN"}
    straps = {}
    for index, row in enumerate(rows):
        for finger, side in enumerate(SIDES[index], start=1):
            key = (gate_net[ROWS[index][finger - 1]], index, side)
            straps.setdefault(key, db.Box())
            straps[key] += row.terminal(f"g{finger}")
    strap_boxes = {}
    for key, box in straps.items():
        canvas.box("li", box)
        strap_boxes[key] = box

    # gate verticals on met1: INP over the upper row's second gate, INN over the lower row's third
    gate_x = {finger: rows[0].terminal(f"poly{finger}").center().x for finger in range(1, 5)}
    inp_top, inp_mid = strap_boxes[("INP", 0, "top")], strap_boxes[("INP", 1, "top")]
    inn_bottom, inn_mid = strap_boxes[("INN", 1, "bottom")], strap_boxes[("INN", 0, "bottom")]
    gates = {}
    for net, x, ends in (("INP", gate_x[2], (inp_mid, inp_top)), ("INN", gate_x[3], (inn_bottom, inn_mid))):
        low = canvas.mcon(x, ends[0].center().y)
        high = canvas.mcon(x, ends[1].center().y)
        gates[net] = canvas.rect("met1", low.left, low.bottom, high.right, high.top)

    # source and drain columns on met1, with m2 tracks two to a row
    column_x = [rows[0].terminal(f"sd{column}").center().x for column in range(5)]
    met1_half = rules["via1"] // 2 + rules["met1_via1_enc"]
    tracks = {}
    for index, row in enumerate(rows):
        middle = row.box.center().y
        tracks[index] = {"upper": middle + TRACK_PITCH // 2, "lower": middle - TRACK_PITCH // 2}
    reach = rules["via1"] // 2 + rules["met1_via1_enc_end"]
    columns = {}
    for index, row in enumerate(rows):
        for column, net in enumerate(DIFFUSIONS[index]):
            li = row.terminal(f"sd{column}")
            low, high = canvas.cut_row("mcon", column_x[column], li.bottom, li.top, rules["mcon"], rules["mcon_space"], vertical=True)
            bottom = min(low - rules["met1_mcon_enc_end"], tracks[index]["lower"] - reach)
            top = max(high + rules["met1_mcon_enc_end"], tracks[index]["upper"] + reach)
            box = db.Box(column_x[column] - met1_half, bottom, column_x[column] + met1_half, top)
            key = (net, column) if net == "TAIL" else (net, column, index)
            columns[key] = columns.get(key, db.Box()) + box
    for box in columns.values():
        canvas.box("met1", box)

    # drain connectors at the sides, on met1 over the dummies
    left_x = next(device for device, _, is_left in dummies if is_left).terminal("poly1").center().x
    right_x = column_x[0] + column_x[4] - left_x
    connectors = {}
    plan = (("DP", left_x, ((0, "upper", (0, 4)), (1, "upper", (2,)))),
            ("DN", right_x, ((0, "lower", (2,)), (1, "lower", (0, 4)))))
    for net, x, legs in plan:
        ys = []
        for index, track, taps in legs:
            y = tracks[index][track]
            ys.append(y)
            xs = [column_x[column] for column in taps] + [x]
            canvas.rect("met2", min(xs) - reach, y - met1_half, max(xs) + reach, y + met1_half)
            for tap_x in xs:
                canvas.via1(tap_x, y)
        connectors[net] = canvas.rect("met1", x - met1_half, min(ys) - reach, x + met1_half, max(ys) + reach)

    # tail track in the middle gap
    tail_y = (rows[0].box.bottom + rows[1].box.top) // 2
    tail = canvas.rect("met2", column_x[1] - reach, tail_y - met1_half, column_x[3] + reach, tail_y + met1_half)
    for column in (1, 3):
        canvas.via1(column_x[column], tail_y)

    # dummies tied on li: both columns and the gate pad joined above or below the row
    ties = []
    for device, outer, _ in dummies:
        pad = device.terminal("g1")
        first, second = device.terminal("sd0"), device.terminal("sd1")
        if outer == "top":
            canvas.rect("li", first.left, first.bottom, second.right, pad.top)
        else:
            canvas.rect("li", first.left, pad.bottom, second.right, second.top)
        ties.append(device)

    # ring around everything drawn so far
    ring, inner = ptap_ring.around(canvas, RING_ROWS)

    # dummy ties out to the ring on li
    for device in ties:
        box = device.terminal("sd0") if device.box.left < 0 else device.terminal("sd1")
        middle = device.box.center().y
        half = rules["li_width"] // 2
        if device.box.left < 0:
            canvas.rect("li", inner.left, middle - half, box.right, middle + half)
        else:
            canvas.rect("li", box.left, middle - half, inner.right, middle + half)

    # pins
    canvas.pin("met1", "INP", db.Box(gates["INP"].left, inp_top.center().y - 85, gates["INP"].right, inp_top.center().y + 85))
    canvas.pin("met1", "INN", db.Box(gates["INN"].left, inn_bottom.center().y - 85, gates["INN"].right, inn_bottom.center().y + 85))
    canvas.pin("met1", "DP", connectors["DP"])
    canvas.pin("met1", "DN", connectors["DN"])
    canvas.pin("met2", "TAIL", tail)
    canvas.pin("met1", "VSS", ring.terminal("met1_bottom"))

    structure = {
        "cell": name,
        "kit": kit.NAME,
        "rings": [ptap_ring.declare(ring, inner, RING_ROWS)],
        "rows": [{"order": text, "device": kit.DEVICES["nfet"], "w_um": w_um, "l_um": l_um, "dummy_net": "VSS"}
                 for text in order()],
    }
    return layout, cell, structure
