"""SG13G2 MOSFETs from the kit's PCells, and taps

The fingers are the kit's nmos and pmos PCells of one gate each, placed so that each finger's right contact
column lies on the next one's left column and they share one diffusion. The PCells draw no gate contact, so
the contact heads are drawn here. The PCells are in the SG13_dev library, which the kit registers only inside
the klayout program with KLAYOUT_PATH set to the kit's libs.tech/klayout.
"""

import klayout.db as db

from snalt import kits
from snalt.devices import Device, SizeError, common, to_nm
from snalt.devices.common import RING_CLEARANCE, ring_width, row_centers, tie_dummy, tie_out  # noqa: F401

SIDES = ("top", "bottom", "none")

# Offsets in the PCells, in nm: Activ edge to the gate, the gate to the next contact column's far edge,
# and the contact column's width and its offset from the Activ edge
PCELL_END = 340
PCELL_GAP = 380
COLUMN = 160
COLUMN_OFFSET = 70


def check_kit(kit):
    if getattr(kit, "NAME", None) != "sg13g2":
        raise kits.KitError(f"the SG13G2 device module can't draw for kit '{getattr(kit, 'NAME', kit)}'")


def mos_size(kit, w_um, l_um):
    """Finger width and length in nm, refused below the kit's minimum, off grid, or where the PCells break.

    The kit's PCells draw broken devices for fingers under 0.3 um that are not a whole number of 10 nm.
    """
    check_kit(kit)
    rules = kit.RULES
    width = to_nm(w_um, "finger width W", kit.GRID, rules["gate_width_min"])
    length = to_nm(l_um, "gate length L", kit.GRID, rules["gate_length_min"])
    if width < rules["gate_width_step_below"] and width % rules["gate_width_step"]:
        raise SizeError(f"finger width W = {w_um} um: under {rules['gate_width_step_below'] / 1000:g} um the kit's "
                        f"PCells need a whole number of {rules['gate_width_step']} nm")
    return width, length


def row_geometry(kit, length, fingers):
    """Offsets of a finger row in nm: first gate edge, gate pitch and total diffusion length."""
    pitch = length + PCELL_GAP
    return PCELL_END, pitch, 2 * PCELL_END + fingers * length + (fingers - 1) * PCELL_GAP


def head_span(kit, length):
    """Width of a gate's contact head in nm."""
    rules = kit.RULES
    return max(length, rules["licon"] + 2 * rules["licon_poly_enc"])


def head_clearance(kit, length):
    """Space in nm between the diffusion and a gate's contact cut.

    The head's Metal1, and the Metal1 under a Via1 landed on the head, clear the contact columns.
    """
    rules = kit.RULES
    landing = rules["mcon"] // 2 + rules["li_mcon_enc_end"] - rules["licon"] // 2
    return max(rules["licon_poly_diff_space"], rules["li_space"] + rules["li_licon_enc_end"], rules["li_space"] + landing)


def mos_row(canvas, kind, w_um, l_um, sides, x0=0, y0=0, joined=(), near=None):
    """Place a row of one-gate PCells on one diffusion, each with a contact head on the given side.

    sides gives, for each finger, where its poly contact goes: top, bottom or none. joined lists fingers f
    whose gate shares one contact head with finger f + 1, on a poly bar across both, on the same side.
    near, where given, keeps the contact cuts further than the kit's least clearance from the diffusion.
    Terminals: sd0..sdN (Metal1 columns of the PCells), g1..gN (Metal1 pads) and poly1..polyN.
    """
    kit = canvas.kit
    width, length = mos_size(kit, w_um, l_um)
    if kind not in kit.PCELLS:
        raise SizeError(f"unknown MOS kind '{kind}', expected nfet or pfet")
    joined = common.check_row(kit, sides, joined, SIDES)
    fingers = len(sides)
    rules = kit.RULES
    end, pitch, total = row_geometry(kit, length, fingers)
    device = Device(kind, kit.DEVICES[kind], width, length, fingers, box=db.Box(x0, y0, x0 + total, y0 + width))

    # one PCell a finger, each on the last one's right column
    for finger in range(fingers):
        place_pcell(canvas, kit.PCELLS[kind], {"w": width * 1e-9, "l": length * 1e-9, "ng": 1}, x0 + finger * pitch, y0)
    for column in range(fingers + 1):
        left = x0 + COLUMN_OFFSET + column * pitch
        device.terminals[f"sd{column}"] = ("li", db.Box(left, y0, left + COLUMN, y0 + width))

    # contact heads, clear of the contact columns' Metal1
    near = max(near or 0, head_clearance(kit, length))
    head = head_span(kit, length)
    for finger, side in enumerate(sides, start=1):
        left = x0 + end + (finger - 1) * pitch
        bottom, top = y0 - rules["poly_endcap"], y0 + width + rules["poly_endcap"]
        if side != "none":
            cut_low = y0 + width + near if side == "top" else y0 - near - rules["licon"]
            cut_y = (cut_low, cut_low + rules["licon"])
            if side == "top":
                top = cut_y[1] + rules["licon_poly_enc"]
            else:
                bottom = cut_y[0] - rules["licon_poly_enc"]
            pad = common.gate_head(canvas, device, finger, joined, (left, pitch, length, head, cut_y))
            device.terminals[f"g{finger}"] = ("li", pad)
            canvas.rect("poly", left, bottom, left + length, top)
        device.terminals[f"poly{finger}"] = ("poly", db.Box(left, bottom, left + length, top))
    return device


def place_pcell(canvas, name, params, x, y):
    """Place one of the kit's PCells with its origin at (x, y); refused outside the klayout program."""
    kit = canvas.kit
    pcell = canvas.layout.create_cell(name, kit.PCELL_LIBRARY, params)
    if pcell is None:
        raise SizeError(f"the kit's {kit.PCELL_LIBRARY} library is not loaded: run the SG13G2 build inside klayout "
                        f"with KLAYOUT_PATH set to the kit's libs.tech/klayout")
    canvas.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(x, y)))


# rings that refuse any other kit
tap_ring, guard_ring = common.checked_rings(check_kit)


def res_size(kit, w_um, l_um):
    """Body width and length of an rppd in nm, refused below the kit's least width or length, or off grid."""
    check_kit(kit)
    res = kit.RES_RULES
    width = to_nm(w_um, "resistor width W", kit.GRID, res["width_min"])
    length = to_nm(l_um, "resistor length L", kit.GRID, res["length_min"])
    return width, length


def res_model(kit, width):
    """The kit's model of a resistor of the given body width in nm."""
    return kit.RES_MODEL


def resistor(canvas, w_um, l_um, x0=0, y0=0):
    """Place one rppd PCell running along y, its body's lower left at (x0, y0), with first-metal pads on its heads.

    The PCell's heads are GatPoly, Cont and Metal1; each gets a row of Via1 and a Metal2 pad here.
    Terminals: bottom and top (Metal2 pads), li_bottom and li_top (the heads' Metal1), body (PolyRes) and poly.
    """
    kit = canvas.kit
    width, length = res_size(kit, w_um, l_um)
    rules, res = kit.RULES, kit.RES_RULES
    place_pcell(canvas, kit.RES_PCELL, {"w": width * 1e-9, "l": length * 1e-9, "b": 0}, x0, y0)
    device = Device("res", kit.RES_MODEL, width, length, 1,
                    box=db.Box(x0, y0 - res["head"], x0 + width, y0 + length + res["head"]))
    device.terminals["body"] = ("poly_res", db.Box(x0, y0, x0 + width, y0 + length))
    device.terminals["poly"] = ("poly", device.box)

    # a row of Via1 along each head's Metal1, under one Metal2 pad
    near, far = res["head_li"]
    inset = res["head_li_inset"]
    for side, (low, high) in (("bottom", (y0 - far, y0 - near)), ("top", (y0 + length + near, y0 + length + far))):
        li = db.Box(x0 + inset, low, x0 + width - inset, high)
        centre = (low + high) // 2
        start, stop = canvas.cut_row("mcon", centre, li.left, li.right, rules["mcon"], rules["mcon_space"], vertical=False)
        half = rules["mcon"] // 2 + rules["met1_mcon_enc"]
        end = rules["met1_mcon_enc_end"]
        metal = canvas.stretch("met1", db.Box(start - end, centre - half, stop + end, centre + half),
                               towards="down" if side == "bottom" else "up")
        device.terminals[f"li_{side}"] = ("li", li)
        device.terminals[side] = ("met1", metal)
    return device
