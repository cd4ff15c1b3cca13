"""Common-centroid cross-coupled pair"""

import klayout.db as db

from snalt.devices import for_kit
from snalt.primitives import centroid
from snalt.route import Canvas, track_pitch

PORTS = ("DP", "DN", "S", "VSS")

# Device A drains DP with its gate on DN, device B drains DN with its gate on DP

# Gate contact side of each finger: the outer zones take the pads of A in the upper row and B in the lower,
# and the two inner fingers of each row share one head in the middle gap
SIDES = (("top", "bottom", "bottom", "top"), ("bottom", "top", "top", "bottom"))
JOINED = ((2,), (2,))



def head_near(kit, width, length):
    """Least space in nm between a row and its contact cuts.

    The drain columns reach their met2 tracks, which stand beyond a narrow row; the met1 of the cross wires on the
    heads keeps its spacing to them.
    """
    rules = kit.RULES
    pitch_of_tracks = track_pitch(rules)
    beyond = max(0, pitch_of_tracks // 2 + rules["via1"] // 2 + rules["met1_via1_enc_end"] - width // 2)
    landing = rules["mcon"] // 2 + rules["met1_mcon_enc_end"]
    near = for_kit(kit).head_clearance(kit, length)
    return max(near, beyond + rules["met1_space"] + landing - rules["licon"] // 2)


def middle_gap(kit, length, near):
    """Space between the rows in nm: both inner heads, and a met2 route on each beside the source track.

    Where the kit has a least met1 area, the two heads' met1 pads, grown to it towards each other, must keep
    their spacing too.
    """
    rules = kit.RULES
    head = near + rules["licon"] // 2
    track = rules["via1"] + 2 * rules["met2_via1_enc"] + rules["met2_space"]
    landing = rules["mcon"] // 2 + rules["met1_mcon_enc_end"]
    pad = -(-rules.get("met1_area", 0) // (rules["mcon"] + 2 * rules["met1_mcon_enc"]))
    return max(2 * head + 2 * track, 2 * head + 2 * (pad - landing) + rules["met1_space"])


def draw(kit, name, cell):
    """Draw one cross-coupled pair cell; returns the layout and a description of its rows and ring."""
    layout, top, canvas = centroid.new_cell(kit, name, cell)
    w_um, l_um = cell["w"], cell["l"]
    width, length = for_kit(kit).mos_size(kit, w_um, l_um)
    near = head_near(kit, width, length)
    quad = centroid.draw(canvas, w_um, l_um, SIDES, middle_gap(kit, length, near), JOINED, near)
    cross_wires(canvas, quad)
    ring, inner = centroid.close(canvas, quad)
    return layout, top, centroid.finish(canvas, name, quad, ring, inner, cell, "S", PORTS)


def cross_wires(canvas, quad):
    """Tie the gates of A to DN, then draw the same wire turned half a turn about the centre for B to DP.

    The wire of A is drawn in a cell of its own and placed twice, so both carry the same layers, lengths and cuts.
    """
    kit = canvas.kit
    rules = kit.RULES
    wire = canvas.layout.create_cell(f"{canvas.cell.name}_cross")
    draw_wire = Canvas(canvas.layout, wire, kit)
    connector = quad.connectors["B"]
    right_x = connector.center().x
    half = connector.width() // 2

    # the upper row's outer heads: an mcon on the fourth gate's pad, met1 out to the connector
    pad = quad.straps[("A", 0, "top")]
    x = quad.rows[0].terminal("poly4").center().x
    y = pad.center().y
    landing = draw_wire.mcon(x, y, vertical=False)
    draw_wire.rect("met1", x, landing.bottom, right_x, landing.top)
    draw_wire.rect("met1", right_x - half, connector.center().y, right_x + half, landing.top)

    # the lower row's shared head in the middle gap: mcon and via1 on the head, met2 out to the connector
    head = quad.straps[("A", 1, "top")]
    x, y = head.center().x, head.center().y
    landing = draw_wire.mcon(x, y)
    draw_wire.via1(x, y)

    # grow the head's li and met1 towards the gap's middle where the kit has a least area for them
    for layer, box in (("li", head + draw_wire.cover(x, y, y, True, draw=False)), ("met1", landing)):
        draw_wire.stretch(layer, box, towards="up")
    draw_wire.via1(right_x, y)
    met2_half = rules["via1"] // 2 + rules["met2_via1_enc"]
    draw_wire.rect("met2", x, y - met2_half, right_x, y + met2_half)

    # place the wire, then its image half a turn about the centre
    twice_x, twice_y = quad.centre()
    for trans in (db.Trans(), db.Trans(db.Trans.R180, twice_x, twice_y)):
        canvas.cell.insert(db.CellInstArray(wire.cell_index(), trans))
    canvas.cell.flatten(True)
