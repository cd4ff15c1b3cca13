"""Clocked comparator layout"""

import argparse
import dataclasses
import json
import sys
from pathlib import Path

import klayout.db as db

from snalt import kits
from snalt.blocks import router
from snalt.devices import SizeError, for_kit
from snalt.devices.common import ring_width
from snalt.primitives import mos_array
from snalt.primitives.mos_array import Unit
from snalt.route import Canvas, box_um, snap

CELL = "comparator"
PORTS = ("INP", "INN", "CLK", "IBIAS", "OUTP", "OUTN", "VDD", "VSS")

# Routing grid of the third and fourth metals, in nm
PITCH_X = 700
PITCH_Y = 350

# Nets with a twin on the other side of the axis, left-hand name first
TWINS = {"INP": "INN", "CA": "CB", "PN": "PP", "X2": "X1", "LP": "LN", "SBN": "SBP", "SN": "SP", "OUTN": "OUTP"}
TWIN_OF = {**TWINS, **{right: left for left, right in TWINS.items()}}

# Space between a hole's contents and its ring, and between two rows of one hole, beyond the row's own height
CLEARANCE = 400
RES_CLEARANCE = 500
ROW_GAP = 2800

# One tap contact for each this many nm of a ring's band, so that the rails' extracted networks stay small
RING_CONTACT_PITCH = 4000

# Columns between the centre rows' outermost unit and the side rows' innermost
SIDE_GAP = 3

# Space between the two ladders of rings
LADDER_GAP = 1400


@dataclasses.dataclass(frozen=True)
class Part:
    """One unit of a row as the floorplan gives it: fingers and nets, for the unit left of the axis."""

    fingers: int
    gate: str
    source: str
    drain: str


@dataclasses.dataclass
class RowPlan:
    """One row of a hole: its devices' kind, W and L, and its units from the axis out.

    A side row is drawn twice, left of the centre rows and mirrored right of them, each with its own dummies. A row
    whose sources are all on the rail ties them to the ring on a second-metal bus, unless it lies between side rows,
    where the rail reaches them through the grid.
    """

    kind: str
    w: float
    l: float
    parts: tuple
    centre: Part = None
    rail: str = None
    side: bool = False
    rail_bus: bool = True


def twin(net):
    return TWIN_OF.get(net, net)


def mirrored(part):
    return Part(part.fingers, twin(part.gate), twin(part.source), twin(part.drain))


def floorplan(sized):
    """Holes of each ladder, bottom to top, each a list of rows; the units of each row listed from the axis out."""
    pair, cascode = sized["input_pair"], sized["cascode"]
    latch = sized["latch_sizes"]
    clock, strongarm, output = latch["clock_buffer"], latch["strongarm"], latch["saff_output"]

    def split(width, units, fingers):
        finger = round(width / units / fingers, 3)
        return finger

    tail_w = 1.0
    tail = RowPlan("nfet", tail_w, 0.5, (Part(2, "IBIAS", "VSS", "TAIL"),) * 4, centre=Part(2, "IBIAS", "VSS", "IBIAS"),
                   rail="VSS")
    pair_w = pair["finger_w_um"]
    pair_a, pair_b = Part(2, "INP", "TAIL", "CA"), Part(2, "INN", "TAIL", "CB")
    pair_units = pair["fingers"] // 2 // 2
    if pair_units != 2:
        raise SizeError(f"the input pair's floorplan takes 8 fingers a device, got {pair['fingers']}")
    pair_rows = [RowPlan("nfet", pair_w, pair["l_um"], (pair_b, pair_a)),
                 RowPlan("nfet", pair_w, pair["l_um"], (pair_a, pair_b))]
    cascode_units = cascode["fingers"] // 2
    cascode_row = RowPlan("nfet", cascode["finger_w_um"], cascode["l_um"], (Part(2, "VDD", "CA", "PN"),) * cascode_units)

    latch_tail = RowPlan("nfet", split(strongarm["wt"], 4, 2), 0.15, (Part(2, "CLKI", "VSS", "S"),) * 2, rail="VSS")
    latch_input = RowPlan("nfet", split(strongarm["wi"], 2, 2), strongarm["li"], (Part(2, "PN", "S", "X2"),) * 2)
    latch_cross = RowPlan("nfet", split(strongarm["wl"], 2, 2), strongarm["ll"], (Part(2, "LN", "X2", "LP"),) * 2)
    # the PMOS pair and the precharge switches of the inner nodes share a row; the node switches get one of their own
    # where their finger is wider
    pair_p = split(strongarm["wx"], 2, 2)
    if split(strongarm["wrx"], 1, 2) != pair_p:
        raise SizeError("the precharge switches of the latch's inner nodes must have the finger width of its PMOS pair")
    node_switch = Part(2, "CLKI", "VDD", "LP")
    latch_p = RowPlan("pfet", pair_p, strongarm["ll"],
                      (Part(2, "LN", "VDD", "LP"), Part(2, "LN", "VDD", "LP"), Part(2, "CLKI", "VDD", "X2")), rail="VDD")
    precharge_p = None
    if split(strongarm["wr"], 1, 2) == pair_p:
        latch_p.parts = latch_p.parts[:2] + (node_switch,) + latch_p.parts[2:]
    else:
        precharge_p = RowPlan("pfet", split(strongarm["wr"], 1, 2), 0.15, (node_switch,), rail="VDD")

    if clock["wp1"] / 4 != clock["wp2"] / 8 or clock["wp1"] / 4 != output["wdp"]:
        raise SizeError("the clock buffer's PMOS and the output drivers must share one finger width")
    clock_p = RowPlan("pfet", output["wdp"], 0.15,
                      (Part(2, "CLK", "VDD", "CLKB"), Part(2, "CLKB", "VDD", "CLKI"), Part(2, "CLKB", "VDD", "CLKI")),
                      rail="VDD")
    driver_p = RowPlan("pfet", output["wdp"], 0.15, (Part(1, "SN", "VDD", "OUTN"),), rail="VDD")
    shifter_p = RowPlan("pfet", output["wsp"], 0.15, (Part(1, "SBN", "VDD", "SN"),), rail="VDD")
    inverter_p = RowPlan("pfet", output["wip"], 0.15, (Part(1, "LP", "VDD", "SBN"),), rail="VDD")
    keeper_p = RowPlan("pfet", output["wkp"], 0.15, (Part(1, "OUTP", "VDD", "OUTN"),), rail="VDD")

    if clock["wn1"] / 4 != clock["wn2"] / 8:
        raise SizeError("the clock buffer's NMOS must share one finger width")
    clock_n = RowPlan("nfet", clock["wn1"] / 4, 0.15,
                      (Part(2, "CLK", "VSS", "CLKB"), Part(2, "CLKB", "VSS", "CLKI"), Part(2, "CLKB", "VSS", "CLKI")),
                      rail="VSS")
    driver_n = RowPlan("nfet", output["wdn"], 0.15, (Part(1, "SBP", "VSS", "OUTN"),), rail="VSS")
    shifter_n = RowPlan("nfet", output["wsn"], 0.15, (Part(1, "SBN", "VSS", "SN"),), rail="VSS")
    inverter_n = RowPlan("nfet", output["win"], 0.15, (Part(1, "LP", "VSS", "SBN"),), rail="VSS")
    keeper_n = RowPlan("nfet", output["wkn"], 0.15, (Part(1, "OUTP", "VSS", "OUTN"),), rail="VSS")

    for row in (clock_n, driver_n, shifter_n, inverter_n, keeper_n, driver_p, shifter_p, inverter_p, keeper_p):
        row.side = True
    centre_p = [row for row in (latch_p, precharge_p, clock_p) if row is not None]
    for row in [latch_tail, *centre_p]:
        row.rail_bus = False

    # the side stacks meet across the ladders' gap at the inverters on the latch nodes, then the output nets
    lower = [("rows", [tail], []), ("rows", pair_rows + [cascode_row], []), ("resistors", None, []),
             ("rows", [latch_tail, latch_input, latch_cross], [clock_n, shifter_n, driver_n, keeper_n, inverter_n])]
    upper = [("rows", centre_p, [inverter_p, keeper_p, driver_p, shifter_p])]
    return [("ptap", lower), ("ntap", upper)]


class Block:
    """The comparator being drawn: its canvas, grid, terminals and declared structure."""

    def __init__(self, kit, sized):
        self.kit = kit
        self.sized = sized
        self.devices = for_kit(kit)
        self.layout = db.Layout()
        self.layout.dbu = kit.DBU
        self.cell = self.layout.create_cell(CELL)
        self.canvas = Canvas(self.layout, self.cell, kit)
        self.rules = kit.RULES
        self.terminals = {}
        self.candidates = {}
        self.clock_y = None

    # placement

    def allot(self, kind, w_um, l_um, part, rail_bus=True):
        """Columns a unit takes: room for its diffusion and one column for each terminal it brings to the grid."""
        _, length = self.devices.mos_size(self.kit, w_um, l_um)
        _, _, total = self.devices.row_geometry(self.kit, length, part.fingers)
        needed = 3 if part.source not in ("VSS", "VDD") or not rail_bus else 2
        return max(needed, -(-(total + self.rules["diff_space"]) // PITCH_X)), total

    def span(self, plan):
        """The outermost column that a centre row's units take."""
        edge = 0
        if plan.centre is not None:
            count, _ = self.allot(plan.kind, plan.w, plan.l, plan.centre, plan.rail_bus)
            edge = count // 2 + count % 2 - 1 + (1 if count % 2 == 0 else 0)
        for part in plan.parts:
            edge += self.allot(plan.kind, plan.w, plan.l, part, plan.rail_bus)[0]
        return edge

    def place_row(self, plan, y0, start=0):
        """Draw one row symmetric about x = 0, or a side row's two images from column start out; returns each drawn
        row with its units and their columns."""
        placed = []
        if plan.centre is not None:
            count, total = self.allot(plan.kind, plan.w, plan.l, plan.centre, plan.rail_bus)
            if count % 2 == 0:
                count += 1
            first = -(count // 2)
            placed.append((plan.centre, first, count, total))
            edge = first - 1
        else:
            edge = -1 - start
        left = []
        for part in plan.parts:
            count, total = self.allot(plan.kind, plan.w, plan.l, part, plan.rail_bus)
            first = edge - count + 1
            left.append((part, first, count, total))
            edge = first - 1
        right = [(mirrored(part), -(first + count - 1), count, total) for part, first, count, total in left]
        groups = [left, right] if plan.side else [placed + left + right]

        drawn = []
        for group in groups:
            units = []
            for part, first, count, total in group:
                middle = (first + (count - 1) / 2) * PITCH_X
                x0 = snap(round(middle - total / 2), self.kit.GRID)
                units.append(Unit(x0, part.fingers, part.gate, part.source, part.drain, flip=first > 0))
            row = mos_array.unit_row(self.canvas, plan.kind, plan.w, plan.l, units, y0)
            drawn.append((row, group))
        return drawn

    def row_height(self, plan):
        width, _ = self.devices.mos_size(self.kit, plan.w, plan.l)
        return width + ROW_GAP

    # terminals

    def terminal(self, net, node, layer=router.VERTICAL):
        self.terminals.setdefault(net, []).append(router.Terminal(net, [node], layer))

    def gate_stack(self, strap, x):
        """Bring a gate strap up to the grid at column x: li out to x, mcon, first metal up to the node, vias."""
        rules, canvas = self.rules, self.canvas
        y = strap.center().y
        canvas.rect("li", min(strap.left, x - 85), strap.bottom, max(strap.right, x + 85), strap.top)
        landing = canvas.mcon(x, y, vertical=False)
        j = -(-(landing.top + 200) // PITCH_Y)
        node_y = j * PITCH_Y
        half = rules["via1"] // 2 + rules["met1_via1_enc"]
        canvas.rect("met1", x - half, landing.bottom, x + half, node_y + rules["via1"] // 2 + rules["met1_via1_enc_end"])
        self.via_stack(x, node_y, node_y)
        return j

    def via_stack(self, x, via1_y, node_y):
        """via1 at via1_y (None for none), a second-metal pad to node_y, via2 there and its third-metal landing."""
        rules, canvas = self.rules, self.canvas
        half2 = rules["via2"] // 2
        if via1_y is not None:
            half1 = rules["via1"] // 2
            canvas.rect("via1", x - half1, via1_y - half1, x + half1, via1_y + half1)
        low = min(node_y, via1_y if via1_y is not None else node_y)
        high = max(node_y, via1_y if via1_y is not None else node_y)
        side = half2 + rules["met2_via2_enc"]
        end = half2 + rules["met2_via2_enc_end"]
        canvas.rect("met2", x - side, low - end, x + side, high + end)
        canvas.rect("via2", x - half2, node_y - half2, x + half2, node_y + half2)
        landing = router.WIRE // 2
        canvas.rect("met3", x - landing, node_y - 370, x + landing, node_y + 370)

    def drain_stack(self, bar, x):
        j = round(bar.center().y / PITCH_Y)
        self.canvas.rect("met1", min(bar.left, x - 160), bar.bottom, max(bar.right, x + 160), bar.top)
        self.via_stack(x, bar.center().y, j * PITCH_Y)
        return j

    def source_stack(self, bus, x):
        j = round(bus.center().y / PITCH_Y)
        self.canvas.rect("met2", min(bus.left, x - 140), bus.bottom, max(bus.right, x + 140), bus.top)
        self.via_stack(x, None, j * PITCH_Y)
        return j

    def wire_row(self, plan, row, placed):
        """Bring each unit's gate, drain and, off the rail, source to the grid, the right half as the left's image."""
        ordered = sorted(placed, key=lambda item: item[1])
        chosen = {}
        for part, first, count, total in ordered:
            last = first + count - 1
            if last < 0 or first > 0:
                columns = list(range(first, last + 1)) if last < 0 else list(range(-last, -first + 1))
                centre = columns[(count - 1) // 2]
                gate = min(columns, key=lambda column: (abs(column - centre), column))
                rest = sorted(column for column in columns if column != gate)
                picked = [gate] + rest
                if first > 0:
                    picked = [-column for column in picked]
            else:
                # a unit on the axis is a diode, its gate and drain brought up on the axis column
                if part.gate != part.drain or part.source not in ("VSS", "VDD"):
                    raise SizeError(f"a unit on the axis must be a diode on a rail, got {part}")
                picked = [0, 0]
            chosen[first] = picked
        for (part, first, count, total), gate, drain, source in zip(ordered, row.gates, row.drains, row.sources):
            columns = chosen[first]
            self.terminal(part.gate, (columns[0], self.gate_stack(gate, columns[0] * PITCH_X)))
            self.terminal(part.drain, (columns[1], self.drain_stack(drain, columns[1] * PITCH_X)))
            if part.source not in ("VSS", "VDD") or not plan.rail_bus:
                self.terminal(part.source, (columns[2], self.source_stack(source, columns[2] * PITCH_X)))


def res_segment_length(sized, segments):
    """Body length of each of a load's series segments, on the kit's grid."""
    return round(sized["load"]["l_um"] / segments / 0.005) * 0.005


def draw_rows(block, canvas, plans, sides, bottom):
    """Draw a hole's centre rows and side rows, each stack from the given bottom edge of its contents; returns the
    drawn rows with their plans."""
    drawn = []
    start = max((block.span(plan) for plan in plans), default=0) + SIDE_GAP
    previous = block.canvas
    block.canvas = canvas
    for stack, offset in ((plans, 0), (sides, start)):
        y0 = bottom + mos_array.DRAIN_DROP
        for plan in stack:
            for row, placed in block.place_row(plan, snap(y0, block.kit.GRID), offset):
                block.wire_row(plan, row, placed)
                drawn.append((plan, row))
            if any(part.gate == "CLK" for part in plan.parts):
                block.clock_y = y0
            y0 += block.row_height(plan)
    block.canvas = previous
    return drawn


def draw_resistors(block, canvas, bottom, segments=4):
    """Draw both loads, each as series segments left and right of the axis, with a dummy at each end."""
    kit, rules, res = block.kit, block.rules, block.kit.RES_RULES
    load = block.sized["load"]
    width = round(load["w_um"] * 1000)
    length_um = res_segment_length(block.sized, segments)
    pitch = width + res["res_space"]
    head = res["slot_length"] + res["slot_enc"]
    y0 = snap(bottom + head + 400, kit.GRID)
    slots = {}
    for index in range(segments + 1):
        for sign in (-1, 1):
            centre = sign * (2 * index + 1) * pitch // 2
            slots[(sign, index)] = block.devices.resistor(canvas, load["w_um"], length_um, snap(centre - width // 2, kit.GRID), y0)
    row = db.Box()
    for device in slots.values():
        row += device.box
    canvas.box("rpm", row.enlarged(res["rpm_enc"], res["rpm_enc"]))

    # series joints on first metal between neighbouring heads, alternately at the top and the bottom
    for sign in (-1, 1):
        for index in range(segments - 1):
            side = "top" if index % 2 == 0 else "bottom"
            first, second = slots[(sign, index)].terminal(side), slots[(sign, index + 1)].terminal(side)
            canvas.box("met1", first + second)

    # each load's ends to the grid: the inner segment's lower head to VDD, the outer one's to the preamplifier output
    nets = {-1: "PN", 1: "PP"}
    previous = block.canvas
    block.canvas = canvas
    for sign in (-1, 1):
        for index, net in ((0, "VDD"), (segments - 1, nets[sign])):
            pad = slots[(sign, index)].terminal("bottom")
            column = sign * round(abs(pad.center().x) / PITCH_X)
            x = column * PITCH_X
            canvas.rect("met1", min(pad.left, x - 160), pad.bottom, max(pad.right, x + 160), pad.top)
            j = round(pad.center().y / PITCH_Y)
            block.via_stack(column * PITCH_X, pad.center().y, j * PITCH_Y)
            block.terminal(net, (column, j))
    block.canvas = previous
    dummies = [slots[(-1, segments)], slots[(1, segments)]]
    return row, dummies, length_um


def build(kit, sized):
    """Draw the comparator; returns the layout, its cell and the structure for the layout check."""
    block = Block(kit, sized)
    rules = block.rules
    width = ring_width(kit, 1)
    plan = floorplan(sized)

    # contents of every hole, each in a cell of its own so that its extent can be read
    holes = []
    y = 0
    for kind, stack in plan:
        ladder = []
        for what, plans, sides in stack:
            sub = block.layout.create_cell(f"{CELL}_hole{len(holes)}_{len(ladder)}")
            canvas = Canvas(block.layout, sub, kit)
            clearance = RES_CLEARANCE if what == "resistors" else CLEARANCE
            bottom = y + clearance
            if what == "resistors":
                row, dummies, length_um = draw_resistors(block, canvas, bottom)
                content = {"what": what, "row": row, "dummies": dummies, "length_um": length_um}
            else:
                content = {"what": what, "rows": draw_rows(block, canvas, plans, sides, bottom)}
            extent = db.Box()
            for layer in ("diff", "poly", "li", "met1", "npc", "poly_res"):
                extent += db.Region(sub.begin_shapes_rec(canvas.layer(layer))).bbox()
            top = snap(extent.top + clearance + kit.GRID - 1, kit.GRID)
            content.update({"cell": sub, "bottom": y, "top": top, "extent": extent, "clearance": clearance})
            ladder.append(content)
            y = top + width
        holes.append((kind, ladder))
        y += LADDER_GAP - width

    # one width for every hole, symmetric about the axis
    reach = max(max(abs(content["extent"].left), abs(content["extent"].right)) + content["clearance"]
                for _, ladder in holes for content in ladder)
    reach = snap(reach + kit.GRID - 1, kit.GRID)
    for _, ladder in holes:
        for content in ladder:
            block.cell.insert(db.CellInstArray(content["cell"].cell_index(), db.Trans()))
    block.cell.flatten(True)

    # rings, dummies tied out, rails out to the ring sides, with implant pieces closer than their spacing merged
    canvas = block.canvas
    for layer, space in kit.GAP_LAYERS.items():
        canvas.close_gaps(layer, space)
    structure_rings, structure_rows = [], []
    for kind, ladder in holes:
        boxes = [db.Box(-reach, content["bottom"], reach, content["top"]) for content in ladder]
        ring = block.devices.ladder_ring(canvas, boxes, width, kind, pitch=RING_CONTACT_PITCH)
        net = "VSS" if kind == "ptap" else "VDD"
        for index, (content, hole) in enumerate(zip(ladder, boxes)):
            guards = []
            if content["what"] == "resistors":
                for device in content["dummies"]:
                    for side in ("bottom", "top"):
                        li = device.terminal(f"li_{side}")
                        middle = li.center().y
                        half = rules["li_width"] // 2
                        if li.center().x < 0:
                            canvas.rect("li", hole.left, middle - half, li.right, middle + half)
                        else:
                            canvas.rect("li", li.left, middle - half, hole.right, middle + half)
                canvas.box("psdm", hole)
                guards.append(content["row"])
                structure_rows.append({"order": "D" + "R" * 8 + "D", "kind": "resistor",
                                       "device": kit.RES_HIGH_PO[round(sized["load"]["w_um"] * 1000)],
                                       "w_um": sized["load"]["w_um"], "l_um": content["length_um"],
                                       "dummy_net": "VSS", "box": box_um(content["row"])})
            else:
                sided = any(plan_row.side for plan_row, _ in content["rows"])
                for plan_row, row in content["rows"]:
                    for device in row.dummies:
                        outer = (device.box.center().x < row.box.center().x) == (row.box.center().x < 0)
                        if not sided or (plan_row.side and outer):
                            block.devices.tie_out(canvas, device, hole)
                        else:
                            # a dummy between other rows reaches its rail through the grid
                            pad = device.terminal("g1")
                            column = round(pad.center().x / PITCH_X)
                            block.terminal(net, (column, block.gate_stack(pad, column * PITCH_X)))
                    if plan_row.rail and plan_row.rail_bus:
                        bus = row.sources[0]
                        half = (bus.top - bus.bottom) // 2
                        middle = bus.center().y
                        reach_left = not plan_row.side or row.box.center().x < 0
                        reach_right = not plan_row.side or row.box.center().x > 0
                        left = hole.left - width // 2 - half if reach_left else bus.left
                        right = hole.right + width // 2 + half if reach_right else bus.right
                        canvas.rect("met2", left, bus.bottom, right, bus.top)
                        for x, reached in ((hole.left - width // 2, reach_left), (hole.right + width // 2, reach_right)):
                            if reached:
                                canvas.via1(snap(x, kit.GRID), middle)
                    guards.append(row.box)
                    fingers = sum(unit.fingers for unit in row.units)
                    structure_rows.append({"order": "D" + "U" * fingers + "D", "device": kit.DEVICES[plan_row.kind],
                                           "w_um": plan_row.w, "l_um": plan_row.l, "dummy_net": net,
                                           "box": box_um(row.box.enlarged(10, 10))})
            structure_rings.append({"kind": kind, "net": net, "contact_rows": 1, "hole": box_um(hole),
                                    "outer": box_um(hole.enlarged(width, width)),
                                    "guards": [box_um(box) for box in guards]})

        # rung candidates for the rail
        for name, (layer, band) in ring.terminals.items():
            if not name.startswith("rung"):
                continue
            nodes = [(i, round(band.center().y / PITCH_Y)) for i in range(-(reach // PITCH_X) + 1, reach // PITCH_X)]
            block.candidates.setdefault(net, []).append((band, nodes))
    return finish(block, structure_rings, structure_rows, reach)
# Twins that cross the axis: the common-centroid input pair's nets, and the cross-coupled nodes of the latch and
# the output stage. The twin takes the mirror image of the net's route except where the two cross.
CROSSING = ("LP", "SBN", "OUTN", "INP", "CA")

# Nets whose routing mirrors onto their twin's
MIRRORED = ("PN", "X2", "SN")

# Nets about the axis, routed on the left half and mirrored
AXIS = ("CLK", "S", "CLKI", "CLKB", "TAIL", "IBIAS", "VDD", "VSS")


def finish(block, structure_rings, structure_rows, reach):
    """Pins, routing and the structure file."""
    kit, canvas = block.kit, block.canvas
    extent = block.cell.bbox()
    columns = reach // PITCH_X + 4
    bottom = (extent.bottom - 1400) // PITCH_Y // 2 * 2
    top = -(-(extent.top + 1400) // PITCH_Y) // 2 * 2 + 2
    grid = router.Grid((-columns, columns), (bottom, top), PITCH_X, PITCH_Y)

    # pins at the edges on the fourth metal
    clock_row = (block.clock_y // PITCH_Y) // 2 * 2
    pins = {"INP": (-4, bottom), "INN": (4, bottom), "IBIAS": (0, bottom), "VSS": (-8, bottom),
            "OUTN": (-4, top), "OUTP": (4, top), "VDD": (0, top), "CLK": (-columns, clock_row)}
    for net, node in pins.items():
        if net != "CLK":
            block.terminals.setdefault(net, []).append(router.Terminal(net, [node], router.HORIZONTAL))

    # the clock runs from its pin at the side to the axis first, so that both halves of its tree start together
    clock_pin = router.Terminal("CLK", [pins["CLK"]], router.HORIZONTAL)
    clock_root = router.Terminal("CLK", [(0, clock_row)], router.HORIZONTAL)
    block.terminals["CLK"].append(clock_root)
    block.terminals["VSS"].append(router.Terminal("VSS", [(8, bottom)], router.HORIZONTAL))

    # hold every single terminal before any net is routed
    for net, terminals in block.terminals.items():
        for terminal in terminals:
            if terminal.layer == router.VERTICAL:
                grid.reserve(terminal)
            else:
                grid.claim(net, terminal.nodes[0], router.HORIZONTAL)
    candidates = {net: [router.Terminal(net, nodes) for _, nodes in bands] for net, bands in block.candidates.items()}

    grid.claim("CLK", clock_pin.nodes[0], router.HORIZONTAL)
    router.route(grid, "CLK", [clock_pin, clock_root])
    routed = set()
    for net in MIRRORED:
        router.route_twins(grid, net, twin(net), block.terminals[net])
        routed |= {net, twin(net)}
    for net in CROSSING:
        router.route_crossing(grid, net, twin(net), block.terminals[net], block.terminals[twin(net)])
        routed |= {net, twin(net)}
    chosen = {}
    for net in AXIS:
        terminals = block.terminals.get(net, []) + candidates.get(net, [])
        chosen[net] = router.route(grid, net, terminals, mode="axis")
        routed.add(net)
    missing = set(block.terminals) - routed
    if missing:
        raise router.RouteError(f"nets with terminals but no route: {', '.join(sorted(missing))}")
    anchors = {(node, terminal.layer) for terminals in [*block.terminals.values(), [clock_pin]]
               for terminal in terminals for node in terminal.nodes}
    anchors |= {(state[:2], state[2]) for states in chosen.values() for state in states}
    anchors |= {(router.mirror(state)[:2], state[2]) for states in chosen.values() for state in states}
    router.prune(grid, anchors)
    router.draw(canvas, grid)

    # the rail's landings on the rungs it used, and their mirror images
    for net, states in chosen.items():
        bands = block.candidates.get(net, [])
        for state in states:
            for image in {state, router.mirror(state)}:
                for band, nodes in bands:
                    if (image[0], image[1]) in nodes:
                        block.via_stack(image[0] * PITCH_X, band.center().y, image[1] * PITCH_Y)
                        break

    # pin shapes from each pin's node to the cell edge
    rules = kit.RULES
    half = router.WIRE // 2
    low, high = bottom * PITCH_Y - 400, top * PITCH_Y + 400
    for net, terminals in {**block.terminals, "CLK": [clock_pin]}.items():
        for terminal in terminals:
            if terminal.layer != router.HORIZONTAL or terminal is clock_root:
                continue
            x, y = grid.xy(terminal.nodes[0])
            if terminal.nodes[0][0] == -columns:
                box = db.Box(x - 800, y - half, x + half, y + half)
            elif y == bottom * PITCH_Y:
                box = db.Box(x - half, low - 400, x + half, y + half)
            else:
                box = db.Box(x - half, y - half, x + half, high + 400)
            canvas.box("met4", box)
            canvas.pin("met4", net, box)

    structure = {"cell": CELL, "kit": kit.NAME, "rings": structure_rings, "rows": structure_rows, "ports": list(PORTS)}
    return block.layout, block.cell, structure


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snalt.blocks.comparator", description="draw the comparator")
    parser.add_argument("kit")
    parser.add_argument("--params", required=True)
    parser.add_argument("--out", required=True, help="GDS file")
    parser.add_argument("--structure", required=True, help="structure file for the layout check")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        sized = json.loads(Path(args.params).read_text())
        layout, cell, structure = build(kit, sized)
    except (kits.KitError, SizeError, router.RouteError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    Path(args.structure).parent.mkdir(parents=True, exist_ok=True)
    Path(args.structure).write_text(json.dumps(structure, indent=2) + "\n")
    box = cell.dbbox()
    print(f"comparator: wrote {args.out} ({box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.1f} um2)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
