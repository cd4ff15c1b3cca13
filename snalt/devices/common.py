"""Device drawing that both kits share: tap rings, guard rings and dummy ties

The kit module gives the layers of each role, the rules, and the implant and well of each tap kind.
"""

import klayout.db as db

from snalt.devices import Device, SizeError
from snalt.route import snap, snap_up

# Space between the contents of a cell and the inner edge of its guard ring, in nm
RING_CLEARANCE = 300


def check_row(kit, sides, joined, choices=("top", "bottom", "none")):
    """Refuse a row's gate contact sides, or joined heads, that no finger row can draw; returns joined as a set.

    joined lists fingers f whose gate shares one contact head with finger f + 1, which needs the same side.
    """
    if not sides or any(side not in choices for side in sides):
        raise SizeError(f"each finger needs a contact side out of {', '.join(choices)}, got {sides!r}")
    joined = set(joined)
    for finger in joined:
        if isinstance(finger, bool) or not isinstance(finger, int) or finger not in range(1, len(sides)) \
                or finger + 1 in joined or sides[finger - 1] != sides[finger] or sides[finger] == "none":
            raise SizeError(f"finger {finger!r} can't share its contact head with the next finger "
                            f"of a row with sides {sides!r}")
    return joined


def gate_head(canvas, device, finger, joined, placed):
    """The pad of one finger's contact head: the pad before it where the two share one, else a pad drawn here.

    placed is (gate left edge, gate pitch, gate length, head width, cut's low and high y).
    """
    left, pitch, length, head, cut_y = placed
    if finger - 1 in joined:
        return device.terminal(f"g{finger - 1}")
    if finger in joined:
        return head_pad(canvas, left + (pitch + length) // 2, cut_y, (left, left + pitch + length))
    center = left + length // 2
    return head_pad(canvas, center, cut_y, (center - head // 2, center + head // 2))


def head_pad(canvas, center, cut_y, poly_x):
    """Draw one gate contact head: the cut at center, its poly from poly_x, npc where the kit has it, and the pad
    on li over the cut; returns the pad."""
    rules = canvas.kit.RULES
    half = rules["licon"] // 2
    enclosure = rules["head_poly_enc"]
    cut = canvas.rect("licon", center - half, cut_y[0], center + half, cut_y[1])
    canvas.rect("poly", poly_x[0], cut.bottom - enclosure, poly_x[1], cut.top + enclosure)
    if "npc_licon_enc" in rules:
        npc = rules["npc_licon_enc"]
        canvas.rect("npc", cut.left - npc, cut.bottom - npc, cut.right + npc, cut.top + npc)
    reach = rules["head_li_reach"]
    return canvas.rect("li", cut.left - reach, cut.bottom, cut.right + reach, cut.top)


def checked_rings(check_kit):
    """The tap ring and guard ring of a kit's device module, refusing any other kit."""

    def tap_ring(canvas, inner, width_nm, kind="ptap"):
        check_kit(canvas.kit)
        return globals()["tap_ring"](canvas, inner, width_nm, kind)

    def guard_ring(canvas, kind, rows, clearance=RING_CLEARANCE):
        check_kit(canvas.kit)
        return globals()["guard_ring"](canvas, kind, rows, clearance)

    return tap_ring, guard_ring


def tie_dummy(canvas, device):
    """Join a one-finger dummy's source, drain and gate pad on one li shape, on the side of its pad."""
    pad = device.terminal("g1")
    first, second = device.terminal("sd0"), device.terminal("sd1")
    bottom, top = (first.bottom, pad.top) if pad.bottom > device.box.top else (pad.bottom, second.top)
    return canvas.rect("li", first.left, bottom, second.right, top)


def tie_out(canvas, device, hole):
    """Run li from a dummy's outer column to the nearer side of a ring's hole, at the dummy's middle height."""
    half = canvas.kit.RULES["li_width"] // 2
    middle = snap(device.box.center().y, canvas.kit.GRID)
    if device.box.center().x < hole.center().x:
        return canvas.rect("li", hole.left, middle - half, device.terminal("sd0").right, middle + half)
    return canvas.rect("li", device.terminal("sd1").left, middle - half, hole.right, middle + half)


def ring_width(kit, rows):
    """Width in nm of a tap ring that holds the given number of contact rows."""
    rules = kit.RULES
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise SizeError(f"a tap ring needs a whole number of contact rows, at least 1, got {rows!r}")
    return rows * rules["licon"] + (rows - 1) * rules["licon_space"] + 2 * rules["tap_licon_enc"]


def check_band(kit, width_nm, kind):
    """Refuse a tap kind other than ptap and ntap, or a ring width off grid or under one contact row."""
    if kind not in ("ptap", "ntap"):
        raise SizeError(f"unknown tap kind '{kind}', expected ptap or ntap")
    least = ring_width(kit, 1)
    if width_nm < least or width_nm % kit.GRID:
        raise SizeError(f"ring width {width_nm} nm must be on grid and at least {least} nm")


def tap_ring(canvas, inner, width_nm, kind="ptap"):
    """Draw a closed tap ring around an inner box, with licon, li, mcon and first metal on all four sides.

    The ring holds as many rows of contacts as its width allows.
    Terminals: li and met1 boxes of each side (left, right, bottom, top), and the hole.
    """
    kit = canvas.kit
    rules = kit.RULES
    check_band(kit, width_nm, kind)
    outer = inner.enlarged(width_nm, width_nm)
    device = Device(kind, "", width_nm, 0, 0, box=outer)
    sides = {
        "left": db.Box(outer.left, outer.bottom, inner.left, outer.top),
        "right": db.Box(inner.right, outer.bottom, outer.right, outer.top),
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
    }

    # tap, and the kit's implant and well for the tap's kind: a well covers the whole ring, an implant its band
    tap_band(canvas, outer, db.Region(inner), kind)

    # rows of contacts along each side, clear of the corners
    corner = max(rules["licon_space"], rules["mcon_space"])
    cuts = (("licon", rules["licon"], rules["licon_space"], rules["tap_licon_enc"]),
            ("mcon", rules["mcon"], rules["mcon_space"], rules["met1_mcon_enc"]))
    for name, side in sides.items():
        vertical = name in ("left", "right")
        across = (side.left, side.right) if vertical else (side.bottom, side.top)
        # the vertical sides stop one cut spacing short of the hole's corners, clear of the horizontal sides' cuts
        low, high = (inner.bottom + corner, inner.top - corner) if vertical else (inner.left, inner.right)
        for cut, size, space, enclosure in cuts:
            for center in row_centers(canvas, across, size, space, enclosure):
                canvas.cut_row(cut, center, low, high, size, space, vertical)
        device.terminals[f"li_{name}"] = ("li", side)
        device.terminals[f"met1_{name}"] = ("met1", side)
    device.terminals["hole"] = ("tap", inner)
    return device


def tap_band(canvas, outer, opened, kind):
    """Draw the tap of a ring, the outer box less its opened holes, with li and first metal over it, the kit's
    implant of the tap's kind over the band and its well over the whole ring."""
    kit = canvas.kit
    ring = db.Region(outer) - opened
    canvas.cell.shapes(canvas.layer("tap")).insert(ring)
    for layer, enclosure in kit.TAP_LAYERS[kind]:
        cover = db.Region(outer.enlarged(enclosure, enclosure))
        if layer != "nwell":
            cover -= opened.sized(-enclosure)
        canvas.cell.shapes(canvas.layer(layer)).insert(cover)
    for layer in ("li", "met1"):
        canvas.cell.shapes(canvas.layer(layer)).insert(ring)
    return ring


def row_centers(canvas, across, size, space, enclosure):
    """Centres of as many parallel rows of cuts as fit across a band, centred on the grid."""
    count = canvas.cut_count(across[1] - across[0], size, space, enclosure)
    if count < 1:
        raise SizeError(f"no row of cuts fits across {across[1] - across[0]} nm")
    pitch = size + space
    first = (across[0] + across[1] - (count - 1) * pitch) // 2
    return [snap(first + index * pitch, canvas.kit.GRID) for index in range(count)]


def guard_ring(canvas, kind, rows, clearance=RING_CLEARANCE):
    """Close a tap ring of the given contact rows around everything drawn so far.

    Returns the ring and its hole.
    """
    kit = canvas.kit
    rules = kit.RULES
    width = ring_width(kit, rows)

    # merge implant and npc pieces closer than their spacing, so the ring clears whole shapes
    for layer, space in kit.GAP_LAYERS.items():
        canvas.close_gaps(layer, space)

    # find the drawn contents, with each implant taken back to the diffusion it covers
    contents = db.Box()
    for layer in ("diff", "poly", "npc", "li", "met1", "met2"):
        if layer in kit.LAYERS:
            contents += canvas.region(layer).bbox()
    for implant in ("nsdm", "psdm"):
        box = canvas.region(implant).bbox()
        if not box.empty():
            contents += box.enlarged(-rules["implant_enc"], -rules["implant_enc"])
    if contents.empty():
        raise SizeError("a guard ring needs something inside it")
    grid = kit.GRID
    inner = contents.enlarged(clearance, clearance)
    inner = db.Box(snap(inner.left, grid), snap(inner.bottom, grid), snap_up(inner.right, grid), snap_up(inner.top, grid))
    return tap_ring(canvas, inner, width, kind), inner


def ladder_ring(canvas, holes, width_nm, kind="ptap", pitch=None):
    """Draw one tap ring around holes stacked bottom to top, each pair of neighbours parted by one shared rung.

    The holes must have one left and right edge and lie exactly one ring width apart. Every band carries the
    contact rows that tap_ring draws, and a rung's rows are drawn once. With a pitch in nm, each row has one cut
    for each pitch of its length instead of as many as fit, which keeps the rail's extracted resistor network
    small in a large block.
    Terminals: the hole of each (hole0, hole1, ...), the outer box, and each band (left, right, rung0 for the
    bottom band, rung1 above hole0, ...).
    """
    kit = canvas.kit
    rules = kit.RULES
    check_band(kit, width_nm, kind)
    if not holes:
        raise SizeError("a ladder ring needs at least one hole")
    for lower, upper in zip(holes, holes[1:]):
        if (lower.left, lower.right) != (upper.left, upper.right) or upper.bottom - lower.top != width_nm:
            raise SizeError(f"holes {lower} and {upper} are not stacked one ring width apart")
    outer = db.Box(holes[0].left - width_nm, holes[0].bottom - width_nm, holes[0].right + width_nm,
                   holes[-1].top + width_nm)
    device = Device(kind, "", width_nm, 0, 0, box=outer)

    # tap, implant and well as tap_ring draws them, with every hole cut out
    opened = db.Region()
    for hole in holes:
        opened.insert(hole)
    tap_band(canvas, outer, opened, kind)

    # contact rows: the sides of each hole clear of its corners, then each rung once
    corner = max(rules["licon_space"], rules["mcon_space"])
    cuts = (("licon", rules["licon"], rules["licon_space"], rules["tap_licon_enc"]),
            ("mcon", rules["mcon"], rules["mcon_space"], rules["met1_mcon_enc"]))
    left, right = holes[0].left, holes[0].right
    bands = {"left": db.Box(outer.left, outer.bottom, left, outer.top),
             "right": db.Box(right, outer.bottom, outer.right, outer.top)}
    if pitch is not None:
        cuts = tuple((cut, size, max(space, pitch - size), enclosure) for cut, size, space, enclosure in cuts)
    for index, hole in enumerate(holes):
        for side, across in (("left", (outer.left, left)), ("right", (right, outer.right))):
            for cut, size, space, enclosure in cuts:
                for center in row_centers(canvas, across, size, min(space, rules[f"{cut}_space"]), enclosure):
                    canvas.cut_row(cut, center, hole.bottom + corner, hole.top - corner, size, space, True)
        device.terminals[f"hole{index}"] = ("tap", hole)
    rungs = [holes[0].bottom - width_nm] + [hole.top for hole in holes]
    for index, bottom in enumerate(rungs):
        band = db.Box(left, bottom, right, bottom + width_nm)
        for cut, size, space, enclosure in cuts:
            for center in row_centers(canvas, (band.bottom, band.top), size, min(space, rules[f"{cut}_space"]), enclosure):
                canvas.cut_row(cut, center, left, right, size, space, False)
        bands[f"rung{index}"] = band
    for name, band in bands.items():
        device.terminals[name] = ("met1", band)
    device.terminals["outer"] = ("tap", outer)
    return device
