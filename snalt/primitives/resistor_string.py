"""String of equal res_high_po segments"""

import klayout.db as db

from snalt.devices import for_kit
from snalt.primitives import ptap_ring
from snalt.route import new_cell, track_pitch

SEGMENTS = 8

# Slot of each segment along the row, segment 1 first, slots numbered from the left.
# A linear gradient across the row then moves each tap k by as much as tap 8 - k, and by at most a quarter
# of what it moves the middle tap of a string in slot order (see the resistor string's doc page).
ORDER = (2, 7, 1, 3, 4, 6, 0, 5)

# Clearance of the first track from the heads
TRACK_CLEARANCE = 300

RING_ROWS = 1


def ports():
    """Port names in schematic order: the nine nodes from the low end T0 to the high end T8, then VSS."""
    return [f"T{node}" for node in range(SEGMENTS + 1)] + ["VSS"]


def nodes(order=ORDER):
    """Heads of each node, as (slot, side) pairs: odd segments run upwards and even ones downwards."""
    heads = {0: [(order[0], "bottom")]}
    for node in range(1, SEGMENTS):
        side = "top" if node % 2 else "bottom"
        heads[node] = [(order[node - 1], side), (order[node], side)]
    heads[SEGMENTS] = [(order[-1], "bottom" if SEGMENTS % 2 == 0 else "top")]
    return heads


def tracks(spans):
    """Track index of each node on one side, first fit in order of the spans' left ends; spans are slot ranges."""
    if any(low > high for low, high in spans.values()):
        raise ValueError(f"a track span runs backwards: {spans}")
    assigned, ends = {}, []
    for node, (low, high) in sorted(spans.items(), key=lambda item: (item[1], item[0])):
        for index, end in enumerate(ends):
            if end < low:
                ends[index] = high
                assigned[node] = index
                break
        else:
            assigned[node] = len(ends)
            ends.append(high)
    return assigned


def draw(kit, name, cell):
    """Draw one resistor string cell; returns the layout and a description of its rings and rows."""
    w_um, l_um = cell["w"], cell["l"]
    devices = for_kit(kit)
    width, length = devices.res_size(kit, w_um, l_um)
    rules, res = kit.RULES, kit.RES_RULES
    layout, top, canvas = new_cell(kit, name)

    # segments in slots 0 to 7, a dummy in slot -1 and slot 8
    pitch = width + res["res_space"]
    drawn = {slot: devices.resistor(canvas, w_um, l_um, slot * pitch, 0) for slot in range(-1, SEGMENTS + 1)}
    centre = {slot: device.box.center().x for slot, device in drawn.items()}

    # one rpm over the whole row where the kit has it, since the gap between segments is narrower than rpm's spacing
    if "rpm" in kit.LAYERS:
        row = drawn[-1].box + drawn[SEGMENTS].box
        canvas.box("rpm", row.enlarged(res["rpm_enc"], res["rpm_enc"]))

    # tracks on met2 above and below the heads, one per node, packed by first fit on each side
    heads = nodes()
    met1_half = rules["via1"] // 2 + rules["met1_via1_enc"]
    met2_reach = rules["via1"] // 2 + rules["met2_via1_enc_end"]
    met1_reach = rules["via1"] // 2 + rules["met1_via1_enc_end"]
    pitch_of_tracks = track_pitch(rules)
    edge = {"top": max(device.terminal("top").top for device in drawn.values()),
            "bottom": min(device.terminal("bottom").bottom for device in drawn.values())}
    lanes = {}
    for side, sign in (("top", 1), ("bottom", -1)):
        spans = {node: (min(slot for slot, _ in places), max(slot for slot, _ in places))
                 for node, places in heads.items() if places[0][1] == side}
        for node, index in tracks(spans).items():
            lanes[node] = edge[side] + sign * (TRACK_CLEARANCE + met1_half + index * pitch_of_tracks)

    # each head rises or drops on first metal to its node's track, with one via1
    pins = {}
    for node, places in heads.items():
        y = lanes[node]
        for slot, side in places:
            pad = drawn[slot].terminal(side)
            x = centre[slot]
            if side == "top":
                canvas.rect("met1", pad.left, pad.bottom, pad.right, y + met1_reach)
            else:
                canvas.rect("met1", pad.left, y - met1_reach, pad.right, pad.top)
            canvas.via1(x, y)
        xs = [centre[slot] for slot, _ in places]
        pins[node] = canvas.stretch("met2", db.Box(min(xs) - met2_reach, y - met1_half, max(xs) + met2_reach, y + met1_half),
                                    vertical=False)

    # ring, dummies tied out to it on li at both heads, and p implant over the whole hole
    ring, inner = ptap_ring.around(canvas, RING_ROWS, clearance=res["res_tap_space"])
    half = rules["li_width"] // 2
    for slot in (-1, SEGMENTS):
        for side in ("bottom", "top"):
            li = drawn[slot].terminal(f"li_{side}")
            middle = li.center().y
            if slot < 0:
                canvas.rect("li", inner.left, middle - half, li.right, middle + half)
            else:
                canvas.rect("li", li.left, middle - half, inner.right, middle + half)
    canvas.box("psdm", inner)

    # pins
    for node, box in pins.items():
        canvas.pin("met2", f"T{node}", box)
    canvas.pin("met1", "VSS", ring.terminal("met1_bottom"))

    structure = {
        "cell": name,
        "kit": kit.NAME,
        "rings": [ptap_ring.declare(ring, inner, RING_ROWS)],
        "rows": [{"order": "D" + "R" * SEGMENTS + "D", "kind": "resistor", "device": devices.res_model(kit, width),
                  "w_um": w_um, "l_um": l_um, "dummy_net": "VSS"}],
        "ports": ports(),
    }
    return layout, top, structure
