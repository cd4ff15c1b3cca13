"""NMOS cascode current mirror"""

import klayout.db as db

from snalt.devices import SizeError, for_kit
from snalt.primitives import ptap_ring
from snalt.route import new_cell, snap, track_pitch

# Space between the mirror row and the cascode row, over the cascode gate strap
CHANNEL = 900

# Height of the met2 source bus below the mirror row, and its clearance from the gate strap
SOURCE_BUS = 1000
BUS_CLEARANCE = 300

# Clearance of the first output track above the cascode row
TRACK_CLEARANCE = 300

RING_ROWS = 1


def ports(outputs):
    """Port names in schematic order."""
    return ["IN", *(f"OUT{branch}" for branch in range(1, outputs + 1)), "VSS"]


def order(outputs):
    """Branch of each unit along the rows: the reference (0) in the middle, each output's two units mirrored about it."""
    right = list(range(outputs + 1))
    return right[::-1] + right


def draw(kit, name, cell):
    """Draw one cascode mirror cell; returns the layout and a description of its rows and ring.

    Every branch is a mirror device and a cascode device of two units each, and each unit is two fingers on its
    own diffusion with the drain (mirror) or source (cascode) in the middle. The units of the mirror row sit in
    common centroid, and each cascode unit sits over its mirror unit.
    """
    outputs = cell.get("outputs")
    if isinstance(outputs, bool) or not isinstance(outputs, int) or outputs < 1:
        raise SizeError(f"cell {name}: a cascode mirror needs a whole number of outputs, at least 1, got {outputs!r}")
    if cell["fingers"] != 4:
        raise SizeError(f"cell {name}: each device is two units of two fingers, so 4 fingers, got {cell['fingers']}")
    w_um, l_um, lc_um = cell["w"], cell["l"], cell.get("l_cascode", cell["l"])
    devices = for_kit(kit)
    layout, top, canvas = new_cell(kit, name)
    rules = kit.RULES
    width, length = devices.mos_size(kit, w_um, l_um)
    _, length_cascode = devices.mos_size(kit, w_um, lc_um)
    _, _, unit = devices.row_geometry(kit, length, 2)
    space = rules["diff_space"]
    pitch = unit + space
    branches = order(outputs)
    centres = [index * pitch + unit // 2 for index in range(len(branches))]

    # mirror row at the bottom, cascode row above, each unit centred on its column and a dummy at each end
    mirror = draw_row(canvas, "nfet", w_um, l_um, centres, 0, pitch)
    cascode_y = width + CHANNEL
    cascode = draw_row(canvas, "nfet", w_um, lc_um, centres, cascode_y, pitch)

    # gate straps on li under each row: G under the mirror row, IN under the cascode row
    straps = {}
    for net, row in (("G", mirror), ("IN", cascode)):
        first, last = row["units"][0].terminal("g1"), row["units"][-1].terminal("g2")
        straps[net] = canvas.rect("li", first.left, first.bottom, last.right, last.top)

    met1_half = rules["via1"] // 2 + rules["met1_via1_enc"]
    end = rules["met1_mcon_enc_end"]
    met1_reach = rules["via1"] // 2 + rules["met1_via1_enc_end"]
    met2_reach = rules["via1"] // 2 + rules["met2_via1_enc_end"]
    bus_top = straps["G"].bottom - BUS_CLEARANCE
    bus = db.Box(centres[0] - pitch // 2, bus_top - SOURCE_BUS, centres[-1] + pitch // 2, bus_top)
    track_base = cascode_y + width + TRACK_CLEARANCE
    pitch_of_tracks = track_pitch(rules)
    tracks = {branch: track_base + branch * pitch_of_tracks + met1_half for branch in range(outputs + 1)}
    drains = {branch: [] for branch in range(outputs + 1)}
    for branch, x, low, high in zip(branches, centres, mirror["units"], cascode["units"]):
        columns = {}
        for row_name, device in (("mirror", low), ("cascode", high)):
            for column in range(3):
                li = device.terminal(f"sd{column}")
                columns[row_name, column] = (li.center().x, *canvas.cut_row("mcon", li.center().x, li.bottom, li.top,
                                                                         rules["mcon"], rules["mcon_space"], vertical=True))

        # mirror sources down to the source bus, with via1s along the bus
        for column in (0, 2):
            cx, _, high_y = columns["mirror", column]
            canvas.rect("met1", cx - met1_half, bus.bottom, cx + met1_half, high_y + end)
            via_column(canvas, cx, bus.bottom, bus.top)

        # the middle node: mirror drain up to cascode source in one met1 line
        cx, low_y, _ = columns["mirror", 1]
        _, _, high_y = columns["cascode", 1]
        bottom = low_y - end
        if branch == 0:
            # the reference's middle node is the mirror gate G
            landing = canvas.mcon(cx, straps["G"].center().y)
            bottom = landing.bottom
        canvas.rect("met1", cx - met1_half, bottom, cx + met1_half, high_y + end)

        # cascode drains up to their branch's track
        for column in (0, 2):
            cx, low_y, _ = columns["cascode", column]
            bottom = low_y - end
            if branch == 0:
                # the reference cascode is diode-connected: its drains reach down to the IN strap
                landing = canvas.mcon(cx, straps["IN"].center().y)
                bottom = landing.bottom
            canvas.rect("met1", cx - met1_half, bottom, cx + met1_half, tracks[branch] + met1_reach)
            canvas.via1(cx, tracks[branch])
            drains[branch].append(cx)

    # tracks on met2, one per branch
    pins = {}
    for branch, y in tracks.items():
        pins[branch] = canvas.rect("met2", min(drains[branch]) - met2_reach, y - met1_half,
                                   max(drains[branch]) + met2_reach, y + met1_half)

    # dummies tied on li, then the ring, the dummies' ties out to it, and the source bus out to both of its sides
    dummies = mirror["dummies"] + cascode["dummies"]
    for device in dummies:
        devices.tie_dummy(canvas, device)
    ring, inner = ptap_ring.around(canvas, RING_ROWS)
    for device in dummies:
        devices.tie_out(canvas, device, inner)
    sides = (inner.left - ring.w // 2, inner.right + ring.w // 2)
    canvas.rect("met2", sides[0] - met1_half, bus.bottom, sides[1] + met1_half, bus.top)
    for x in sides:
        via_column(canvas, snap(x, kit.GRID), bus.bottom, bus.top)

    # pins
    canvas.pin("met2", "IN", pins[0])
    for branch in range(1, outputs + 1):
        canvas.pin("met2", f"OUT{branch}", pins[branch])
    canvas.pin("met1", "VSS", ring.terminal("met1_bottom"))

    structure = {
        "cell": name,
        "kit": kit.NAME,
        "rings": [ptap_ring.declare(ring, inner, RING_ROWS)],
        "rows": [{"order": "D" + "U" * (2 * len(branches)) + "D", "device": kit.DEVICES["nfet"], "w_um": w_um,
                  "l_um": row_l, "dummy_net": "VSS"} for row_l in (l_um, lc_um)],
        "ports": ports(outputs),
    }
    return layout, top, structure


def draw_row(canvas, kind, w_um, l_um, centres, y0, pitch):
    """Draw two-finger units centred on the given x, gate heads below, and a dummy finger at each end.

    The dummies keep the same diffusion gap to the end units as the units keep to each other.
    """
    kit = canvas.kit
    devices = for_kit(kit)
    _, length = devices.mos_size(kit, w_um, l_um)
    _, _, unit = devices.row_geometry(kit, length, 2)
    _, _, dummy = devices.row_geometry(kit, length, 1)
    gap = pitch - unit
    units = [devices.mos_row(canvas, kind, w_um, l_um, ["bottom", "bottom"], x - unit // 2, y0) for x in centres]
    left = centres[0] - unit // 2 - gap - dummy
    right = centres[-1] + unit // 2 + gap
    dummies = [devices.mos_row(canvas, kind, w_um, l_um, ["bottom"], x0, y0) for x0 in (left, right)]
    return {"units": units, "dummies": dummies}


def via_column(canvas, x, low, high):
    """As many via1s as fit between low and high at x, clear of both metals' ends."""
    rules = canvas.kit.RULES
    canvas.cut_row("via1", x, low + rules["met1_via1_enc_end"], high - rules["met1_via1_enc_end"],
                   rules["via1"], rules["via1_space"], vertical=True)
