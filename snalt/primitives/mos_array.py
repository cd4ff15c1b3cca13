"""Row of matched unit devices"""

import dataclasses

import klayout.db as db

from snalt.devices import SizeError, for_kit
from snalt.primitives import rings
from snalt.route import new_cell, snap

# Drain columns run this far below the diffusion to their pins
DRAIN_DROP = 700

# Width of the met2 source bus
SOURCE_BUS = 400

# Stretch of the gate pin's met1 beyond its mcon landing on each side, for the met1 area rule
GATE_PAD = 100


def ports(units, rail):
    """Port names in schematic order; a source on the rail has no port of its own."""
    drains = [f"D{unit}" for unit in range(1, units + 1)]
    source = [] if rail else ["S"]
    return ["G", *source, *drains]


def draw(kit, name, cell):
    """Draw one MOS array cell with its common source on port S, inside the ring of its MOS kind."""
    ring = rings.NTAP if cell.get("kind") == "pfet" else rings.PTAP
    return build(kit, name, cell, ring, source="S")


def build(kit, name, cell, ring_kind, source):
    """Draw a row of units, each on its own diffusion with a dummy finger at each end, inside a guard ring.

    Each unit has an even number of fingers with the drain columns inside and the source columns at both ends,
    so every unit sees the same contacts and the same surroundings.
    """
    kind = cell.get("kind", ring_kind.mos)
    units = cell.get("units")
    fingers = cell["fingers"]
    ring_rows = cell.get("ring_rows", 1)
    if kind != ring_kind.mos:
        raise SizeError(f"cell {name}: a {ring_kind.kind} ring guards {ring_kind.mos} devices, not {kind}")
    if isinstance(units, bool) or not isinstance(units, int) or units < 2:
        raise SizeError(f"cell {name}: a MOS array needs a whole number of units, at least 2, got {units!r}")
    if fingers < 2 or fingers % 2:
        raise SizeError(f"cell {name}: each unit needs an even number of fingers, got {fingers}")

    devices = for_kit(kit)
    layout, top, canvas = new_cell(kit, name)
    rules = kit.RULES
    w_um, l_um = cell["w"], cell["l"]
    width, length = devices.mos_size(kit, w_um, l_um)
    _, _, island = devices.row_geometry(kit, length, fingers)
    _, _, dummy = devices.row_geometry(kit, length, 1)
    space = rules["diff_space"]

    # units left to right, then a dummy finger on its own diffusion at each end
    rows_drawn = [devices.mos_row(canvas, kind, w_um, l_um, ["top"] * fingers, index * (island + space), 0)
                  for index in range(units)]
    span = units * island + (units - 1) * space
    dummies = [devices.mos_row(canvas, kind, w_um, l_um, ["top"], x0, 0) for x0 in (-space - dummy, span + space)]

    # common gate on an li strap over the contact heads, out on met1 at the centre
    first, last = rows_drawn[0].terminal("g1"), rows_drawn[-1].terminal(f"g{fingers}")
    strap = canvas.rect("li", first.left, first.bottom, last.right, last.top)
    landing = canvas.mcon(snap(span // 2, kit.GRID), strap.center().y, vertical=False)
    gate = canvas.stretch("met1", db.Box(landing.left - GATE_PAD, landing.bottom, landing.right + GATE_PAD, landing.top),
                          towards="up")

    # source and drain columns on met1: sources meet on a met2 bus across the row, drains drop below it
    middle = snap(width // 2, kit.GRID)
    met1_half = rules["via1"] // 2 + rules["met1_via1_enc"]
    bottom_y = -DRAIN_DROP
    drains = []
    source_x = []
    for device in rows_drawn:
        drain_columns = []
        for column in range(fingers + 1):
            li = device.terminal(f"sd{column}")
            x = li.center().x
            low, high = canvas.cut_row("mcon", x, li.bottom, li.top, rules["mcon"], rules["mcon_space"], vertical=True)
            if column % 2:
                drain_columns.append(canvas.rect("met1", x - met1_half, bottom_y, x + met1_half, high + rules["met1_mcon_enc_end"]))
            else:
                canvas.stretch("met1", db.Box(x - met1_half, low - rules["met1_mcon_enc_end"], x + met1_half,
                                              high + rules["met1_mcon_enc_end"]), towards="down")
                canvas.via1(x, middle)
                source_x.append(x)

        # join a unit's drain columns below the row
        join = db.Box(drain_columns[0].left, bottom_y, drain_columns[-1].right, bottom_y + 2 * met1_half)
        canvas.box("met1", join)
        drains.append(join)
    bus_half = SOURCE_BUS // 2
    bus = db.Box(source_x[0] - bus_half, middle - bus_half, source_x[-1] + bus_half, middle + bus_half)

    # dummies tied on li: both columns and the gate pad joined above the row
    for device in dummies:
        devices.tie_dummy(canvas, device)

    # guard ring around everything drawn so far, and the dummies tied out to it on li
    ring, inner = ring_kind.around(canvas, ring_rows)
    for device in dummies:
        devices.tie_out(canvas, device, inner)

    # a source on the rail runs its bus out to both sides of the ring
    if source == ring_kind.net:
        bus = db.Box(inner.left - ring.w // 2 - bus_half, bus.bottom, inner.right + ring.w // 2 + bus_half, bus.top)
        for x in (inner.left - ring.w // 2, inner.right + ring.w // 2):
            canvas.via1(snap(x, kit.GRID), middle)
    canvas.box("met2", bus)

    # pins
    canvas.pin("met1", "G", gate)
    for unit, join in enumerate(drains, start=1):
        canvas.pin("met1", f"D{unit}", join)
    if source != ring_kind.net:
        canvas.pin("met2", source, db.Box(bus.center().x - bus_half, bus.bottom, bus.center().x + bus_half, bus.top))
    canvas.pin("met1", ring_kind.net, ring.terminal("met1_bottom"))

    structure = {
        "cell": name,
        "kit": kit.NAME,
        "rings": [ring_kind.declare(ring, inner, ring_rows)],
        "rows": [{"order": "D" + "U" * (units * fingers) + "D", "device": kit.DEVICES[kind], "w_um": w_um, "l_um": l_um,
                  "dummy_net": ring_kind.net}],
        "ports": ports(units, source == ring_kind.net) + [ring_kind.net],
    }
    return layout, top, structure


@dataclasses.dataclass(frozen=True)
class Unit:
    """One unit of a block's row: its diffusion's left edge in nm, its fingers and its nets.

    A unit of an odd number of fingers starts with a source column on its left, or with a drain column where flip
    is set, which draws it as the mirror image of one that is not.
    """

    x0: int
    fingers: int
    gate: str
    source: str
    drain: str
    flip: bool = False


@dataclasses.dataclass
class Row:
    """A drawn row of a block: each unit's device and wiring boxes, in nm, and the row's dummies."""

    units: list
    devices: list
    gates: list
    drains: list
    sources: list
    dummies: list
    box: db.Box


def unit_row(canvas, kind, w_um, l_um, units, y0, drain_drop=DRAIN_DROP, contacts=None):
    """Draw a block's row of units of one W and L, each on its own diffusion with its own nets.

    Each unit's gate heads sit above the row on one li strap, its drain columns drop below the row to one met1 bar
    as wide as the unit, and its source columns meet on a met2 bus at the row's middle. Neighbouring units with one
    source net share one bus. A dummy finger on its own diffusion ends the row on each side, tied on li; the block
    ties it out to its ring. Units need not be evenly spaced, so a block can align their wiring with its own.
    contacts, where given, is the most licons a source or drain column gets.
    """
    kit = canvas.kit
    rules = kit.RULES
    devices = for_kit(kit)
    width, length = devices.mos_size(kit, w_um, l_um)
    space = rules["diff_space"]
    if not units:
        raise SizeError("a row needs at least one unit")
    for unit in units:
        if isinstance(unit.fingers, bool) or not isinstance(unit.fingers, int) or unit.fingers < 1:
            raise SizeError(f"a unit needs a whole number of fingers, at least 1, got {unit.fingers!r}")
    _, pitch, _ = devices.row_geometry(kit, length, 2)
    head = devices.head_span(kit, length)
    collide = pitch - length // 2 - head // 2 < rules["poly_space"]
    for unit in units:
        if collide and unit.fingers > 1 and unit.fingers % 2:
            raise SizeError(f"at L = {l_um} um a unit's heads are joined in pairs, so it needs one finger or an even "
                            f"number, got {unit.fingers}")
    placed = sorted(units, key=lambda unit: unit.x0)
    for left, right in zip(placed, placed[1:]):
        if left.x0 + devices.row_geometry(kit, length, left.fingers)[2] + space > right.x0:
            raise SizeError(f"units at x {left.x0} and {right.x0} nm are closer than the diffusion spacing")

    # units, with neighbouring heads joined where the gate is too short for a head each
    drawn, gates = [], []
    for unit in placed:
        joined = [finger for finger in range(1, unit.fingers, 2)] if collide else []
        device = devices.mos_row(canvas, kind, w_um, l_um, ["top"] * unit.fingers, unit.x0, y0, joined, contacts=contacts)
        strap = db.Box()
        for finger in range(1, unit.fingers + 1):
            strap += device.terminal(f"g{finger}")
        gates.append(canvas.box("li", strap))
        drawn.append(device)

    # drains down to one bar a unit, sources to the middle of the row on met2
    middle = snap(y0 + width // 2, kit.GRID)
    met1_half = rules["via1"] // 2 + rules["met1_via1_enc"]
    bottom_y = y0 - drain_drop
    bus_half = SOURCE_BUS // 2
    drains, columns = [], []
    for unit, device in zip(placed, drawn):
        source_x = []
        flipped = unit.flip and unit.fingers % 2
        for column in range(unit.fingers + 1):
            li = device.terminal(f"sd{column}")
            x = li.center().x
            low, high = canvas.cut_row("mcon", x, li.bottom, li.top, rules["mcon"], rules["mcon_space"], vertical=True)
            if column % 2 != flipped:
                canvas.rect("met1", x - met1_half, bottom_y, x + met1_half, high + rules["met1_mcon_enc_end"])
            else:
                canvas.rect("met1", x - met1_half, low - rules["met1_mcon_enc_end"], x + met1_half,
                            high + rules["met1_mcon_enc_end"])
                canvas.via1(x, middle)
                source_x.append(x)
        drains.append(canvas.rect("met1", device.box.left, bottom_y, device.box.right, bottom_y + 2 * met1_half))
        columns.append(source_x)
    sources = []
    for index, unit in enumerate(placed):
        start = index
        while start and placed[start - 1].source == unit.source:
            start -= 1
        end = index
        while end + 1 < len(placed) and placed[end + 1].source == unit.source:
            end += 1
        sources.append(db.Box(columns[start][0] - bus_half, middle - bus_half, columns[end][-1] + bus_half,
                              middle + bus_half))
    for bus in sorted({(box.left, box.bottom, box.right, box.top) for box in sources}):
        canvas.rect("met2", *bus)

    # a dummy finger at each end, tied on li
    _, _, dummy = devices.row_geometry(kit, length, 1)
    ends = (placed[0].x0 - space - dummy, placed[-1].x0 + devices.row_geometry(kit, length, placed[-1].fingers)[2] + space)
    dummies = [devices.mos_row(canvas, kind, w_um, l_um, ["top"], x0, y0, contacts=contacts) for x0 in ends]
    for device in dummies:
        devices.tie_dummy(canvas, device)
    box = db.Box()
    for device in drawn + dummies:
        box += device.box
    return Row(placed, drawn, gates, drains, sources, dummies, box)
