"""Delay and supply current against hand estimates"""

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from snalt import measure
from snalt.benches import runs, balance, clocked, stimulus
from snalt.sizing import latch_study, spice

KIT = "sky130"
CORNERS = ("tt", "ss")
JOBS = runs.JOBS

# Each estimate runs under its bench, because it leaves out what a hand count can't see. The supply estimate misses
# short-circuit current and the keepers' fight, about 11 to 13 % at ss, tt and ff. The delay estimate leaves out the
# large-signal end of regeneration and the slow inputs of the output gates, and takes its tau from the C/gm of the
# tau row's check, so it has that check's tolerance. Both still fail a factor of 2 either way, and a delay taken from
# the falling clock edge, half a period late.
SUPPLY_TOLERANCE = 0.25
DELAY_TOLERANCE = 0.35

BENCHES, NETLIST, PARAMS = runs.BENCHES, runs.NETLIST, runs.PARAMS
FOLDER = runs.CHECKS / "estimates"

# Input of the decided operating point, far past any offset, and its clock edge and the time after it at which every
# node of the comparator has settled at a rail
DECIDED_V = 0.1
DECIDED_EDGE_S = 100e-12
DECIDED_AFTER_S = 600e-12

PHASES = ("reset", "balance", "decided")
INSTANCES = {"reset": "xdut", "balance": "xdut", "decided": "xdec"}
QUANTITIES = ("cgg", "cgso", "cgdo", "cgbo", "capbd", "capbs", "id", "gm", "vth", "w", "l")
NODES = {"lp": "lp", "ln": "ln", "s": "x2.s", "pp": "pp", "pn": "pn"}

KINDS = {"xmt": "nfet", "xbias.xmd": "nfet",
         "x1.xmp1": "pfet", "x1.xmn1": "nfet", "x1.xmp2": "pfet", "x1.xmn2": "nfet",
         "x2.xmt": "nfet", "x2.xmi1": "nfet", "x2.xmi2": "nfet", "x2.xmn1": "nfet", "x2.xmn2": "nfet",
         "x2.xmx1": "pfet", "x2.xmx2": "pfet", "x2.xmr1": "pfet", "x2.xmr2": "pfet", "x2.xmr3": "pfet",
         "x2.xmr4": "pfet",
         "x3.xmip1": "pfet", "x3.xmin1": "nfet", "x3.xmip2": "pfet", "x3.xmin2": "nfet",
         "x3.xmsp1": "pfet", "x3.xmsn1": "nfet", "x3.xmsp2": "pfet", "x3.xmsn2": "nfet",
         "x3.xmdp1": "pfet", "x3.xmdn1": "nfet", "x3.xmdp2": "pfet", "x3.xmdn2": "nfet",
         "x3.xmkp1": "pfet", "x3.xmkn1": "nfet", "x3.xmkp2": "pfet", "x3.xmkn2": "nfet"}


class EstimateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Net:
    name: str
    gates: tuple = ()
    drains: tuple = ()
    sources: tuple = ()
    load: bool = False


@dataclass(frozen=True)
class Row:
    nets: tuple
    swings: tuple
    how: str


# Nodes that VDD recharges in every cycle. Each row holds a node or a pair with the devices whose gates, drains and
# sources sit on each node, and one swing for each node of the row that moves in a cycle: "full" is VDD, "balance"
# is VDD less the latch's balanced point, and "reset" is the voltage that S is recharged to. A pair's capacitance is
# the mean of both nodes at both operating points (CLK low, and CLK high with the decision made), so each node counts
# at both ends of its swing. CLK itself is charged by the clock source, and IBIAS, PP, PN, CA, CB and TAIL hardly
# move, so none of them is counted.
SWITCHED = (
    Row((Net("CLKB", gates=("x1.xmp2", "x1.xmn2"), drains=("x1.xmp1", "x1.xmn1")),), ("full",),
        "rail to rail"),
    Row((Net("CLKI", gates=("x2.xmt", "x2.xmr1", "x2.xmr2", "x2.xmr3", "x2.xmr4"), drains=("x1.xmp2", "x1.xmn2")),),
        ("full",), "rail to rail"),
    Row((Net("S", drains=("x2.xmt",), sources=("x2.xmi1", "x2.xmi2")),), ("reset",),
        "to ground, and back through the input pair"),
    Row((Net("X1", drains=("x2.xmr3", "x2.xmi1"), sources=("x2.xmn1",)),
         Net("X2", drains=("x2.xmr4", "x2.xmi2"), sources=("x2.xmn2",))), ("full", "full"),
        "both rail to rail, the input pair holds both low after the decision"),
    Row((Net("LN", gates=("x2.xmx2", "x2.xmn2", "x3.xmip1", "x3.xmin1"), drains=("x2.xmr1", "x2.xmx1", "x2.xmn1")),
         Net("LP", gates=("x2.xmx1", "x2.xmn1", "x3.xmip2", "x3.xmin2"), drains=("x2.xmr2", "x2.xmx2", "x2.xmn2"))),
        ("full", "balance"), "one rail to rail, the other down to the balanced point"),
    Row((Net("SBP", gates=("x3.xmsp1", "x3.xmsn1", "x3.xmdn2"), drains=("x3.xmip1", "x3.xmin1")),
         Net("SBN", gates=("x3.xmsp2", "x3.xmsn2", "x3.xmdn1"), drains=("x3.xmip2", "x3.xmin2"))), ("full",),
        "one rail to rail"),
    Row((Net("SP", gates=("x3.xmdp1",), drains=("x3.xmsp1", "x3.xmsn1")),
         Net("SN", gates=("x3.xmdp2",), drains=("x3.xmsp2", "x3.xmsn2"))), ("full",), "one rail to rail"),
    Row((Net("OUTP", gates=("x3.xmkp2", "x3.xmkn2"), drains=("x3.xmdp1", "x3.xmdn1", "x3.xmkp1", "x3.xmkn1"),
             load=True),
         Net("OUTN", gates=("x3.xmkp1", "x3.xmkn1"), drains=("x3.xmdp2", "x3.xmdn2", "x3.xmkp2", "x3.xmkn2"),
             load=True)),
        ("full",), "one rail to rail when the decision changes, every cycle with the input alternating"),
)

# The later output's gates after the latch when LN falls, each with the device that switches its node
OUTPUT_GATES = (("SBP", "x3.xmip1"), ("SP", "x3.xmsn1"), ("OUTP", "x3.xmdp1"))

# Devices of the replica stack: the latch's clocked tail, its input device and its NMOS cross device
STACK = {"tail": "x2.xmt", "input": "x2.xmi1", "cross": "x2.xmn1"}


def vector(path, kind, quantity):
    return f"@m.{path}.msky130_fd_pr__{kind}_01v8[{quantity}]"


def label(device):
    return device.replace(".", "_")


def echo(name, expression):
    return [f"let {name} = {expression}", f"echo {name} = $&{name}"]


def point_deck(netlist, at, cload, vcm):
    """The comparator at three operating points: reset with CLK low, then the latch's balanced point with CLK high
    and equal inputs, both on XDUT, and a decision on a second copy, XDEC, read at the end of a short transient in
    which its clock rises with DECIDED_V of input."""
    number = stimulus.spice_number
    vdd = at["vdd"]
    saves = [vector(f"{instance}.{device}", kind, quantity) for instance in ("xdut", "xdec")
             for device, kind in KINDS.items() for quantity in QUANTITIES]
    balance_saves, balance_prints = stimulus.balance_vectors()
    edge = number(stimulus.EDGE_S)
    lines = ["* operating points of the comparator", *spice.header(KIT, at), f".include {Path(netlist).resolve()}",
             "",
             "xdut inp inn clk ibias outp outn vdd 0 comparator",
             f"cp outp 0 {number(cload)}",
             f"cn outn 0 {number(cload)}",
             "vdd vdd 0 {vdd}",
             "vibias vib 0 {vdd}",
             f"ibias vib ibias {number(latch_study.IBIAS_UA * 1e-6)}",
             "vclk clk 0 0",
             f"vinp inp 0 {number(vcm)}",
             f"vinn inn 0 {number(vcm)}",
             "",
             "* a copy that decides",
             "xdec dinp dinn dclk dibias doutp doutn vdd 0 comparator",
             f"cdp doutp 0 {number(cload)}",
             f"cdn doutn 0 {number(cload)}",
             f"idbias vib dibias {number(latch_study.IBIAS_UA * 1e-6)}",
             f"vdclk dclk 0 PULSE(0 {number(vdd)} {number(DECIDED_EDGE_S)} {edge} {edge} 1 2)",
             f"vdinp dinp 0 {number(vcm + DECIDED_V / 2)}",
             f"vdinn dinn 0 {number(vcm - DECIDED_V / 2)}",
             "",
             ".control",
             f"save all {' '.join(saves + balance_saves)}"]

    # Read the decision at the last point of a transient, because a DC solution with CLK high can sit at the
    # balanced point whatever the input
    steps = {"reset": ["op"], "balance": [f"alter vclk dc = {number(vdd)}", "op"],
             "decided": [f"tran 1p {number(DECIDED_EDGE_S + DECIDED_AFTER_S)} 0 {number(stimulus.MAX_STEP_S)}",
                         "let last = length(time) - 1"]}
    for phase in PHASES:
        lines += steps[phase]
        instance = INSTANCES[phase]
        values = [(f"{phase}_{label(device)}_{quantity}", vector(f"{instance}.{device}", kind, quantity))
                  for device, kind in KINDS.items() for quantity in QUANTITIES]
        values += [(f"{phase}_{node}_v", f"v({instance}.{net})") for node, net in NODES.items()]
        for name, expression in values:
            if phase == "decided":
                lines += [f"let wave = {expression}", *echo(name, "wave[last]")]
            else:
                lines += echo(name, expression)
        if phase == "balance":
            lines += balance_prints
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_points(found, vdd):
    """Device quantities and node voltages of the operating points, by (phase, device, quantity) and (phase, node)."""
    points = {}
    for phase in PHASES:
        for device in KINDS:
            for quantity in QUANTITIES:
                points[phase, device, quantity] = figure(found, f"{phase}_{label(device)}_{quantity}")
        for node in NODES:
            points[phase, node] = figure(found, f"{phase}_{node}_v")
    apart = abs(points["decided", "lp"] - points["decided", "ln"])
    if not apart > vdd / 2:
        raise EstimateError(f"the latch is {apart:.3g} V apart at the decided operating point, which holds no decision")
    return points


def figure(found, name):
    value = found.get(name, math.nan)
    if not math.isfinite(value):
        raise EstimateError(f"the run printed no {name}")
    return value


def terminals(points, phase, net):
    """Capacitance on one net at one operating point: each gate with its overlaps, each drain and source with its
    junction and overlap."""
    total = 0.0
    for device in net.gates:
        total += sum(points[phase, device, quantity] for quantity in ("cgg", "cgso", "cgdo", "cgbo"))
    for device in net.drains:
        total += points[phase, device, "capbd"] + points[phase, device, "cgdo"]
    for device in net.sources:
        total += points[phase, device, "capbs"] + points[phase, device, "cgso"]
    return total


def capacitance(points, nets, cload):
    """Mean capacitance of the nets at both ends of their swing, with CLK low and with the decision made."""
    values = [terminals(points, phase, net) + (cload if net.load else 0.0)
              for phase in ("reset", "decided") for net in nets]
    return sum(values) / len(values)


def find_row(name):
    for row in SWITCHED:
        if any(net.name == name for net in row.nets):
            return row
    raise EstimateError(f"no switched node {name}")


def replica_deck(netlist, at, points, sizes, cload_clki):
    """Replicas built from the operating points: each output gate's switching device at |VGS| = |VDS| = VDD, the
    latch's stack with its nodes held at the start, middle and end of the common-mode fall, and the clock buffer
    loaded with the latch's clocked gates."""
    number = stimulus.spice_number
    vdd = at["vdd"]

    def size(device):
        return (f"W={number(points['reset', device, 'w'] * 1e6)} L={number(points['reset', device, 'l'] * 1e6)} "
                f"nf=1")

    def model(device):
        return f"sky130_fd_pr__{KINDS[device]}_01v8"

    preamplifier = (points["reset", "pp"] + points["reset", "pn"]) / 2
    buffer = " ".join(f"{field}={number(value)}" for field, value in sizes["clock_buffer"].items())
    lines = ["* replicas of the comparator's devices", *spice.header(KIT, at), f".include {Path(netlist).resolve()}",
             "", "vdd vdd 0 {vdd}", "",
             "* switching device of each output gate"]
    saves = []
    for name, device in OUTPUT_GATES:
        if KINDS[device] == "nfet":
            lines.append(f"xon_{name.lower()} vdd vdd 0 0 {model(device)} {size(device)}")
        else:
            lines.append(f"xon_{name.lower()} 0 0 vdd vdd {model(device)} {size(device)}")
        saves.append(vector(f"xon_{name.lower()}", KINDS[device], "id"))
    lines += ["", "* latch stack with both latch nodes held at RL",
              f"xrtail rs vdd 0 0 {model(STACK['tail'])} {size(STACK['tail'])}",
              f"xrinput1 rx1 rg rs 0 {model(STACK['input'])} {size(STACK['input'])}",
              f"xrinput2 rx2 rg rs 0 {model(STACK['input'])} {size(STACK['input'])}",
              f"xrcross1 rl rl rx1 0 {model(STACK['cross'])} {size(STACK['cross'])}",
              f"xrcross2 rl rl rx2 0 {model(STACK['cross'])} {size(STACK['cross'])}",
              f"vrg rg 0 {number(preamplifier)}",
              f"vrl rl 0 {number(vdd)}",
              "", "* clock buffer and the latch's clocked gates",
              f"xbuffer bclk bclki vdd 0 clock_buffer {buffer}",
              f"cbuffer bclki 0 {number(cload_clki)}",
              f"vbclk bclk 0 PULSE(0 {number(vdd)} 100p {number(stimulus.EDGE_S)} {number(stimulus.EDGE_S)} 1n 2n)"]
    saves += [vector("xrinput1", KINDS[STACK["input"]], quantity) for quantity in ("id", "gm")]
    saves.append(vector("xrcross1", KINDS[STACK["cross"]], "id"))
    lines += ["", ".control", f"save all {' '.join(saves)}"]

    # hold the stack at each point of the fall
    for point, level in fall_levels(vdd, points).items():
        lines += [f"alter vrl dc = {number(level)}", "op",
                  *echo(f"stack_{point}_id", f"abs({vector('xrcross1', KINDS[STACK['cross']], 'id')})"),
                  *echo(f"stack_{point}_gm_over_id", f"{vector('xrinput1', KINDS[STACK['input']], 'gm')} / "
                                                     f"abs({vector('xrinput1', KINDS[STACK['input']], 'id')})")]

    # read the on-currents, then time the clock buffer's own edge
    for name, device in OUTPUT_GATES:
        lines += echo(f"on_{name.lower()}", f"abs({vector(f'xon_{name.lower()}', KINDS[device], 'id')})")
    lines += [f"tran 0.5p 600p 0 {number(1e-12)}",
              f"meas tran buffer_delay trig v(bclk) val={number(vdd / 2)} rise=1 targ v(bclki) val={number(vdd / 2)} "
              "rise=1",
              "echo buffer_s = $&buffer_delay",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fall_levels(vdd, points):
    """Latch node voltages at the start, middle and end of the common-mode fall, which ends when the PMOS cross pair
    turns on."""
    threshold = abs(points["balance", "x2.xmx1", "vth"])
    return {"start": vdd, "middle": vdd - threshold / 2, "end": vdd - threshold}


def supply_estimate(points, vdd, clock_hz, cload):
    """Static current of the preamplifier's tail and the IBIAS branch with CLK low, and f C V of every node in
    SWITCHED."""
    swing = {"full": vdd, "balance": vdd - points["balance", "ln"], "reset": points["reset", "s"]}
    static = {"tail": points["reset", "xmt", "id"], "ibias": points["reset", "xbias.xmd", "id"]}
    rows = []
    for row in SWITCHED:
        c = capacitance(points, row.nets, cload)
        charge = sum(c * swing[kind] for kind in row.swings)
        rows.append({"node": ", ".join(net.name for net in row.nets), "c_f": c, "swings": row.swings,
                     "current_a": charge * clock_hz, "how": row.how})
    dynamic = sum(row["current_a"] for row in rows)
    return {"static_a": static, "rows": rows, "dynamic_a": dynamic,
            "estimate_ua": (sum(static.values()) + dynamic) * 1e6}


def delay_estimate(points, found, replica, vdd, gain, cload):
    """Clock buffer, the latch's common-mode fall, regeneration to VDD/2 apart and three output gates.

    Each side of the latch loses C_X VDD from X and C_L |V_TP| from its latch node before the PMOS cross pair turns
    on and regeneration starts. The stack's current falls with the latch node, so the charge is divided by it in the
    mean of 1/I over the fall (Simpson's rule on the replica's three points). The input pair steers (gm/Id) times
    its input of that current, and X ends near ground on both sides, so the difference lands on the latch nodes: an
    integration gain of (gm/Id) Q / C_L, with gm/Id halfway down.
    """
    # sum the charge of the common-mode fall and its current
    c_x = capacitance(points, find_row("X1").nets, cload)
    c_l = capacitance(points, find_row("LN").nets, cload)
    threshold = abs(points["balance", "x2.xmx1", "vth"])
    charge = c_x * vdd + c_l * threshold
    currents = {point: figure(replica, f"stack_{point}_id") for point in ("start", "middle", "end")}
    if not all(current > 0 for current in currents.values()):
        raise EstimateError(f"the replica stack carries no current at some point of the fall ({currents})")
    inverse_current = (1 / currents["start"] + 4 / currents["middle"] + 1 / currents["end"]) / 6

    # grow the difference from the start of regeneration to VDD/2
    gm_over_id = figure(replica, "stack_middle_gm_over_id")
    integration = gm_over_id * charge / c_l
    initial = gain * stimulus.DELAY_V * integration
    if not initial > 0:
        raise EstimateError(f"the latch starts regeneration from {initial:.3g} V, which is no difference")
    try:
        tau = balance.estimate(found)["tau_s"]
    except balance.BalanceError as error:
        raise EstimateError(str(error)) from None

    # add the output gates, each C VDD / 2 I_on
    gates = []
    for name, device in OUTPUT_GATES:
        c = capacitance(points, find_row(name).nets, cload)
        on = figure(replica, f"on_{name.lower()}")
        gates.append({"node": name, "device": device, "c_f": c, "on_a": on, "delay_s": c * vdd / (2 * on)})
    terms = {"buffer_s": figure(replica, "buffer_s"), "fall_s": charge * inverse_current,
             "regeneration_s": tau * max(0.0, math.log(vdd / 2 / initial)),
             "output_s": sum(gate["delay_s"] for gate in gates)}
    return {"terms": terms, "gates": gates, "c_x_f": c_x, "c_l_f": c_l, "threshold_v": threshold, "charge_c": charge,
            "currents_a": currents, "gm_over_id": gm_over_id, "gain": gain, "integration": integration,
            "initial_v": initial, "tau_s": tau, "estimate_ps": sum(terms.values()) * 1e12}


def compare(measured, estimated, tolerance):
    """Ratio of the estimate to the bench's figure; 'failure' says why they don't agree, or is None."""
    valid = isinstance(measured, (int, float)) and math.isfinite(measured) and measured > 0
    ratio = estimated / measured if valid and math.isfinite(estimated) else math.nan
    if not valid:
        failure = "the bench gave no figure"
    elif not math.isfinite(estimated) or not estimated > 0:
        failure = "the hand estimate gave no figure"
    elif not abs(ratio - 1) <= tolerance:
        failure = f"the estimate is {ratio:.3f} times the bench's figure, more than {tolerance:.0%} away"
    else:
        failure = None
    return {"ratio": ratio, "failure": failure}


def estimate(corner, folder, netlist, sized, cload):
    """Both hand estimates at one corner, from the comparator's operating points and the replicas built on them."""
    at = spice.corner(KIT, corner)
    folder = Path(folder)
    try:
        vcm, clock_hz = float(sized["input_cm_v"]), float(sized["clock_hz"])
        gain, sizes = float(sized["gain"][corner]), sized["latch_sizes"]
    except (KeyError, TypeError, ValueError) as error:
        raise EstimateError(f"the comparator's parameters lack a readable field ({error!r})") from None

    # run the operating points, then the replicas sized and biased from them
    found = dict(spice.figures(spice.run(KIT, point_deck(netlist, at, cload, vcm), folder / "points", "points")))
    points = read_points(found, at["vdd"])
    clocked_gates = Net("CLKI", gates=find_row("CLKI").nets[0].gates)
    deck = replica_deck(netlist, at, points, sizes, capacitance(points, (clocked_gates,), 0.0))
    replica = dict(spice.figures(spice.run(KIT, deck, folder / "replicas", "replicas")))
    return {"supply": supply_estimate(points, at["vdd"], clock_hz, cload),
            "delay": delay_estimate(points, found, replica, at["vdd"], gain, cload)}


def bench(corner, name, folder, benches):
    """One bench's figures at a corner; a failed measurement gives none."""
    at = spice.corner(KIT, corner)
    description = stimulus.read_description(Path(benches) / f"{name}.json")
    deck = "\n".join([f"* {name} bench", *spice.header(KIT, at), (Path(benches) / f"{name}.spice").read_text()])
    spice.run(KIT, deck, Path(folder) / name, name)

    # read the figures from the waveforms
    try:
        return clocked.figures(description, Path(folder) / name, at["vdd"]), None
    except measure.MeasureError as error:
        return {}, f"{name} bench: {error}"


def timed(function, *args):
    start = time.monotonic()
    return function(*args), time.monotonic() - start


def cross_check(corners=CORNERS, folder=FOLDER, benches=BENCHES, netlist=NETLIST, params=PARAMS, workers=JOBS):
    """Hand estimates against the delay and supply benches at each corner, at most `workers` runs at once."""
    try:
        sized = json.loads(Path(params).read_text())
    except FileNotFoundError:
        raise EstimateError(f"{params}: no comparator parameters") from None
    except (OSError, ValueError) as error:
        raise EstimateError(f"{params}: not a readable parameter file ({error})") from None
    try:
        cload = float(stimulus.read_description(Path(benches) / "delay.json")["cload_f"])
    except (KeyError, TypeError, ValueError) as error:
        raise EstimateError(f"the delay bench's description has no readable load ({error!r})") from None
    folder = Path(folder)

    # start every run, then collect each corner's as its runs end
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {corner: {"estimate": pool.submit(timed, estimate, corner, folder / corner, netlist, sized, cload),
                         "delay": pool.submit(timed, bench, corner, "delay", folder / corner, benches),
                         "supply": pool.submit(timed, bench, corner, "supply", folder / corner, benches)}
                for corner in corners}
        for corner, job in jobs.items():
            found, estimate_s = job["estimate"].result()
            (delay, delay_missing), delay_s = job["delay"].result()
            (supply, supply_missing), supply_s = job["supply"].result()
            found["delay"] |= {"measured_ps": delay.get("delay_ps", math.nan), "bench_s": delay_s}
            found["delay"] |= compare(found["delay"]["measured_ps"], found["delay"]["estimate_ps"], DELAY_TOLERANCE)
            found["supply"] |= {"measured_ua": supply.get("current_ua", math.nan), "bench_s": supply_s}
            found["supply"] |= compare(found["supply"]["measured_ua"], found["supply"]["estimate_ua"],
                                      SUPPLY_TOLERANCE)
            for name, missing in (("delay", delay_missing), ("supply", supply_missing)):
                if missing:
                    found[name]["failure"] = missing
            yield {"corner": corner, "estimate_s": estimate_s} | found


def verdict(found):
    return f"FAIL: {found['failure']}" if found["failure"] else "within the tolerance"


def supply_lines(corner, found):
    static = found["static_a"]
    lines = [f"{corner} supply: static {sum(static.values()) * 1e6:.1f} uA (preamplifier tail "
             f"{static['tail'] * 1e6:.1f}, IBIAS {static['ibias'] * 1e6:.1f})"]
    for row in found["rows"]:
        lines.append(f"  {row['node']:<10} {row['c_f'] * 1e15:6.2f} fF, {' + '.join(row['swings']):<13} "
                     f"{row['current_a'] * 1e6:6.1f} uA  {row['how']}")
    lines.append(f"  estimate {found['estimate_ua']:.1f} uA ({found['dynamic_a'] * 1e6:.1f} uA switched), bench "
                 f"{found['measured_ua']:.1f} uA, ratio {found['ratio']:.3f}, {verdict(found)}")
    return lines


def delay_lines(corner, found):
    terms = found["terms"]
    gates = ", ".join(f"{gate['node']} {gate['c_f'] * 1e15:.2f} fF at {gate['on_a'] * 1e6:.0f} uA "
                      f"{gate['delay_s'] * 1e12:.1f} ps" for gate in found["gates"])
    currents = " / ".join(f"{current * 1e3:.3f}" for current in found["currents_a"].values())
    return [f"{corner} delay: clock buffer {terms['buffer_s'] * 1e12:.1f} ps",
            f"  common-mode fall {terms['fall_s'] * 1e12:.1f} ps: {found['charge_c'] * 1e15:.1f} fC "
            f"(C_X {found['c_x_f'] * 1e15:.2f} fF, C_L {found['c_l_f'] * 1e15:.2f} fF, |V_TP| "
            f"{found['threshold_v']:.3f} V) at {currents} mA through the fall",
            f"  regeneration {terms['regeneration_s'] * 1e12:.1f} ps: tau {found['tau_s'] * 1e12:.2f} ps from "
            f"{found['initial_v'] * 1e3:.2f} mV (A_pre {found['gain']:.2f} x 1 mV x integration "
            f"{found['integration']:.2f}, gm/Id {found['gm_over_id']:.2f} /V)",
            f"  output stage {terms['output_s'] * 1e12:.1f} ps: {gates}",
            f"  estimate {found['estimate_ps']:.1f} ps, bench {found['measured_ps']:.1f} ps, ratio "
            f"{found['ratio']:.3f}, {verdict(found)}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snalt.benches.estimates",
                                     description="check the delay and supply benches against the hand estimates "
                                                 f"of the budget table, within {DELAY_TOLERANCE:.0%} and "
                                                 f"{SUPPLY_TOLERANCE:.0%}")
    parser.add_argument("--corner", action="append", help=f"corner to check, repeatable (default {', '.join(CORNERS)})")
    runs.add_options(parser, FOLDER)
    args = runs.parse(parser, argv)
    failed = False
    try:
        for result in cross_check(args.corner or CORNERS, args.folder, args.benches, args.netlist, args.params,
                                  args.jobs):
            corner = result["corner"]
            for line in supply_lines(corner, result["supply"]) + delay_lines(corner, result["delay"]):
                print(line, flush=True)
            print(f"{corner}: estimates in {result['estimate_s']:.0f} s, benches in {result['delay']['bench_s']:.0f} s "
                  f"and {result['supply']['bench_s']:.0f} s", flush=True)
            failed |= bool(result["supply"]["failure"] or result["delay"]["failure"])
    except (EstimateError, stimulus.StimulusError, spice.SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
