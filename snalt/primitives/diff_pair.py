"""Common-centroid differential pair"""

import klayout.db as db

from snalt.primitives import centroid

PORTS = ("INP", "INN", "DP", "DN", "TAIL", "VSS")

# Device A is on INP and drains DP, device B on INN and drains DN

# Gate contact side of each finger: the outer zones take the pads of A in the upper row and B in the lower
SIDES = (("top", "bottom", "bottom", "top"), ("bottom", "top", "top", "bottom"))

MIDDLE_GAP = 1310


def draw(kit, name, cell):
    """Draw one diff pair cell; returns the layout and a description of its rows and ring."""
    layout, top, canvas = centroid.new_cell(kit, name, cell)
    w_um, l_um = cell["w"], cell["l"]
    quad = centroid.draw(canvas, w_um, l_um, SIDES, MIDDLE_GAP)
    straps = quad.straps

    # gate verticals on met1: INP (A) over the upper row's second gate, INN (B) over the lower row's third
    gate_x = {finger: quad.rows[0].terminal(f"poly{finger}").center().x for finger in range(1, 5)}
    inp_top, inp_mid = straps[("A", 0, "top")], straps[("A", 1, "top")]
    inn_bottom, inn_mid = straps[("B", 1, "bottom")], straps[("B", 0, "bottom")]
    gates = {}
    for net, x, ends in (("INP", gate_x[2], (inp_mid, inp_top)), ("INN", gate_x[3], (inn_bottom, inn_mid))):
        low = canvas.mcon(x, ends[0].center().y)
        high = canvas.mcon(x, ends[1].center().y)
        gates[net] = canvas.rect("met1", low.left, low.bottom, high.right, high.top)

    ring, inner = centroid.close(canvas, quad)

    # gate pins on the verticals, level with the outer straps
    canvas.pin("met1", "INP", db.Box(gates["INP"].left, inp_top.center().y - 85, gates["INP"].right, inp_top.center().y + 85))
    canvas.pin("met1", "INN", db.Box(gates["INN"].left, inn_bottom.center().y - 85, gates["INN"].right, inn_bottom.center().y + 85))
    return layout, top, centroid.finish(canvas, name, quad, ring, inner, cell, "TAIL", PORTS)
