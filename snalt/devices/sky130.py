"""SKY130 MOSFETs and taps"""

import klayout.db as db

from snalt import kits
from snalt.devices import Device, SizeError, common, to_nm
from snalt.devices.common import RING_CLEARANCE, ring_width, row_centers, tie_dummy, tie_out  # noqa: F401
from snalt.route import snap

SIDES = ("top", "bottom", "none")


def check_kit(kit):
    if getattr(kit, "NAME", None) != "sky130":
        raise kits.KitError(f"the SKY130 device module can't draw for kit '{getattr(kit, 'NAME', kit)}'")


def mos_size(kit, w_um, l_um):
    """Finger width and length in nm, refused below the kit's minimum or off grid."""
    check_kit(kit)
    rules = kit.RULES
    width = to_nm(w_um, "finger width W", kit.GRID, rules["gate_width_min"])
    length = to_nm(l_um, "gate length L", kit.GRID, rules["gate_length_min"])
    return width, length


def row_geometry(kit, length, fingers):
    """Offsets of a finger row in nm: first gate edge, gate pitch and total diffusion length."""
    rules = kit.RULES
    end = rules["licon_diff_enc"] + rules["licon"] + rules["licon_gate_space"]
    pitch = length + 2 * rules["licon_gate_space"] + rules["licon"]
    return end, pitch, 2 * end + fingers * length + (fingers - 1) * (pitch - length)


def head_span(kit, length):
    """Width of a gate's contact head in nm."""
    rules = kit.RULES
    return max(length, rules["licon"] + 2 * rules["licon_poly_enc_end"])


def head_clearance(kit, length):
    """Space in nm between the diffusion and a gate's contact cut.

    Heads wider than the gate pitch allows are lifted clear of the neighbouring gates' endcaps.
    """
    rules = kit.RULES
    _, pitch, _ = row_geometry(kit, length, 2)
    near = rules["poly_licon_diff_space"]
    if pitch - length // 2 - head_span(kit, length) // 2 < rules["poly_space"]:
        near = max(near, rules["poly_endcap"] + rules["poly_space"] + rules["licon_poly_enc_end"])
    return near


def mos_row(canvas, kind, w_um, l_um, sides, x0=0, y0=0, joined=(), near=None, contacts=None):
    """Draw a row of fingers on one diffusion, with every source and drain contacted.

    sides gives, for each finger, where its poly contact goes: top, bottom or none.
    joined lists fingers f whose gate shares one contact head with finger f + 1, on a poly bar across both;
    the two fingers need the same side. Short gates need this where neighbours take their heads on one side.
    near, where given, keeps the contact cuts further than the kit's least clearance from the diffusion.
    contacts, where given, is the most licons a source or drain column gets.
    Terminals: sd0..sdN (li columns), g1..gN (li pads, one pad for a joined pair) and poly1..polyN.
    """
    kit = canvas.kit
    width, length = mos_size(kit, w_um, l_um)
    if kind not in ("nfet", "pfet"):
        raise SizeError(f"unknown MOS kind '{kind}', expected nfet or pfet")
    rules = kit.RULES
    fingers = len(sides)
    end, pitch, total = row_geometry(kit, length, fingers)
    licon_half = rules["licon"] // 2
    device = Device(kind, kit.DEVICES[kind], width, length, fingers)

    # refuse bad sides, joined pairs that don't share a side, and colliding contact heads, before anything is drawn
    joined = common.check_row(kit, sides, joined, SIDES)
    head = head_span(kit, length)
    near = max(near or 0, head_clearance(kit, length))
    if pitch - length // 2 - head // 2 < rules["poly_space"]:
        for finger in range(1, fingers):
            # two joined heads either side of a pair of fingers stand a gate pitch further apart, and clear
            shifted = finger - 1 in joined and finger + 1 in joined
            if sides[finger - 1] == sides[finger] != "none" and finger not in joined and not shifted:
                raise SizeError(f"at L = {l_um} um the contact heads of fingers {finger} and {finger + 1} "
                                f"collide on the {sides[finger]} side; put them on alternate sides")

    # diffusion and implant
    diff = canvas.rect("diff", x0, y0, x0 + total, y0 + width)
    implant = "nsdm" if kind == "nfet" else "psdm"
    enclosure = rules["implant_enc"]
    canvas.rect(implant, diff.left - enclosure, diff.bottom - enclosure, diff.right + enclosure, diff.top + enclosure)
    if kind == "pfet":
        well = rules["nwell_pdiff_enc"]
        canvas.rect("nwell", diff.left - well, diff.bottom - well, diff.right + well, diff.top + well)
    device.box = diff

    # source and drain columns
    for column in range(fingers + 1):
        center = x0 + rules["licon_diff_enc"] + licon_half + column * pitch
        low, high = canvas.cut_row("licon", center, y0 + rules["licon_diff_enc"], y0 + width - rules["licon_diff_enc"],
                                   rules["licon"], rules["licon_space"], vertical=True, limit=contacts)
        cover = rules["li_licon_enc_end"]
        li = canvas.rect("li", center - licon_half, low - cover, center + licon_half, high + cover)
        device.terminals[f"sd{column}"] = ("li", li)

    # gates and their contact heads; a joined pair's head sits on a bar between its two gates
    for finger, side in enumerate(sides, start=1):
        left = x0 + end + (finger - 1) * pitch
        center = left + length // 2
        bottom, top = y0 - rules["poly_endcap"], y0 + width + rules["poly_endcap"]
        if side != "none":
            if side == "top":
                cut_low = y0 + width + near
            else:
                cut_low = y0 - near - rules["licon"]
            cut_y = (cut_low, cut_low + rules["licon"])
            if side == "top":
                top = cut_y[1]
            else:
                bottom = cut_y[0]
            pad = common.gate_head(canvas, device, finger, joined, (left, pitch, length, head, cut_y))
            device.terminals[f"g{finger}"] = ("li", pad)
        gate = canvas.rect("poly", left, bottom, left + length, top)
        device.terminals[f"poly{finger}"] = ("poly", gate)
    return device


def res_size(kit, w_um, l_um):
    """Body width and length of a res_high_po in nm, refused off the kit's fixed widths or below its least length."""
    check_kit(kit)
    width = to_nm(w_um, "resistor width W", kit.GRID)
    if width not in kit.RES_HIGH_PO:
        allowed = ", ".join(f"{value / 1000:g}" for value in sorted(kit.RES_HIGH_PO))
        raise SizeError(f"resistor width W = {w_um} um is not one of the kit's res_high_po widths ({allowed} um)")
    length = to_nm(l_um, "resistor length L", kit.GRID, kit.RES_RULES["length_min"])
    return width, length


def res_high_po(canvas, w_um, l_um, x0=0, y0=0):
    """Draw one res_high_po running along y, its body's lower left at (x0, y0).

    The body is the poly under the poly_res marker, of width W and length L; a contact head with licon slots,
    li, mcon and first metal ends it at each side, and rpm, psdm and npc cover it all.
    Terminals: bottom and top (first metal of each head), li_bottom and li_top, body (the marker) and poly.
    """
    kit = canvas.kit
    width, length = res_size(kit, w_um, l_um)
    rules, res = kit.RULES, kit.RES_RULES
    device = Device("res", kit.RES_HIGH_PO[width], width, length, 1)

    # body, heads and the layers over them
    head = res["slot_length"] + res["slot_enc"]
    body = canvas.rect("poly_res", x0, y0, x0 + width, y0 + length)
    poly = canvas.rect("poly", x0, y0 - head, x0 + width, y0 + length + head)
    for layer, enclosure in (("rpm", res["rpm_enc"]), ("psdm", res["rpm_enc"]), ("npc", res["npc_enc"])):
        canvas.box(layer, poly.enlarged(enclosure, enclosure))
    device.box = poly
    device.terminals["body"] = ("poly_res", body)
    device.terminals["poly"] = ("poly", poly)

    # licon slots side by side across the body, from each marker edge outwards
    count = canvas.cut_count(width, res["slot_width"], res["slot_space"], res["slot_enc"])
    if count < 1:
        raise SizeError(f"no licon slot fits across a resistor {width} nm wide")
    pitch = res["slot_width"] + res["slot_space"]
    first = snap(x0 + (width - (count - 1) * pitch - res["slot_width"]) // 2, kit.GRID)
    columns = [first + index * pitch for index in range(count)]
    for side, (low, high) in (("bottom", (y0 - res["slot_length"], y0)), ("top", (y0 + length, y0 + length + res["slot_length"]))):
        for left in columns:
            canvas.rect("licon", left, low, left + res["slot_width"], high)
        cover = res["li_slot_enc_end"]
        li = canvas.rect("li", columns[0], low - cover, columns[-1] + res["slot_width"], high + cover)

        # mcons along each slot, under one first-metal pad
        centres = [left + res["slot_width"] // 2 for left in columns]
        ends = [canvas.cut_row("mcon", x, low, high, rules["mcon"], rules["mcon_space"], vertical=True) for x in centres]
        half = rules["mcon"] // 2 + rules["met1_mcon_enc"]
        metal = canvas.rect("met1", centres[0] - half, ends[0][0] - rules["met1_mcon_enc_end"],
                            centres[-1] + half, ends[0][1] + rules["met1_mcon_enc_end"])
        device.terminals[f"li_{side}"] = ("li", li)
        device.terminals[side] = ("met1", metal)
    return device


# rings that refuse any other kit
tap_ring, guard_ring = common.checked_rings(check_kit)


def ladder_ring(canvas, holes, width_nm, kind="ptap", pitch=None):
    check_kit(canvas.kit)
    return common.ladder_ring(canvas, holes, width_nm, kind, pitch)


def res_model(kit, width):
    """The kit's model of a res_high_po of the given body width in nm."""
    return kit.RES_HIGH_PO[width]


# the string's resistor on this kit
resistor = res_high_po
