"""Latch study"""

import argparse
import json
import math
import re
import shutil
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from snalt import kits, measure, pdk, schematics
from snalt.devices import SizeError, for_kit
from snalt.sizing import gmid, spice

SOURCE = spice.ROOT / "xschem"
SHARED = SOURCE / "study"

CORNERS = ("ss", "tt", "ff")

# The slow and cold crossing, which the locked corners don't hold: ss devices, supply and passives at -40 C
CROSSING = "ss_cold"
COLD_C = -40

# The flash quantizer's load on each output: one flip-flop D input of the kit's typical Liberty file and its wiring
FLIP_FLOPS = {"sky130": ("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__dfxtp_1"),
              "sg13g2": ("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_dfrbp_1")}
WIRING_F = 2e-15

# Attempts of each kit, each a schematic under xschem/<kit>/study/, and the form chosen for both
ATTEMPTS = {"sg13g2": ("nmos_latch_nor", "nmos_latch_saff", "strongarm_saff", "strongarm_matched_saff"),
            "sky130": ("strongarm_saff",)}
CHOSEN = "strongarm_saff"
BENCHES = ("delay", "regeneration", "supply", "kickback", "latch_offset")

# Stimulus. Every bench first finds the trip point of the schematic, and its inputs are centred on it.
EDGE_S = 20e-12
MAX_STEP_S = 5e-12
DELAY_V = 1e-3
DELAY_CYCLES = 5
OVERDRIVE_V = 10e-3
OVERDRIVE_FACTOR = math.sqrt(10)
OVERDRIVES = 8
SUPPLY_PERIODS = 20

# The kickback bench holds each input for KICK_CYCLES periods. It reads the inputs from the second period of the first
# hold, and from the clock edge of the period in which the second hold begins, half a period after the 2 kOhm
# source steps, so that the decision that flips is counted and the source's own step has settled
KICK_CYCLES = 4
TRIP_PREVIOUS_V = 5e-3
TRIP_RANGE_V = 2e-3
TRIP_STEPS = 12
TRIP_PERIODS = 3.5
OFFSET_RANGE_V = 0.128
OFFSET_STEPS = 10
OFFSET_SAMPLES = 40
OFFSET_FIRST_SEED = 2001

# The full-scale input of the second review's case S1, and the largest input that a comparator of the flash quantizer
# sees: the quantizer's input of up to 450 mV less the outermost threshold of 350 mV of the other sign
FULL_SCALE_V = 0.2
LARGEST_INPUT_V = 0.8
TAU_TOLERANCE = 0.25

# Devices around LN at the StrongARM's balanced point: the pair that drives LN from LP (gm), the gates on LN and the
# drains on LN (capacitance), each with its role, its instance in the latch attempt and its type
BALANCE_DEVICES = {"drive_n": ("x2.xmn1", "nfet"), "drive_p": ("x2.xmx1", "pfet"), "reset": ("x2.xmr1", "pfet"),
                   "gate_n": ("x2.xmn2", "nfet"), "gate_p": ("x2.xmx2", "pfet"), "inverter_n": ("x3.xmin1", "nfet"),
                   "inverter_p": ("x3.xmip1", "pfet")}
BALANCE_QUANTITIES = ("gm", "cgg", "cgso", "cgdo", "cgbo", "capbd", "cdd")
BALANCED_V = 1e-3

# Mirror unit of the IBIAS reference, which every mirror of the comparator copies
IBIAS_UA = 10.0
UNIT_W_UM = 2.0


class StudyError(RuntimeError):
    pass


class NoDecision(StudyError):
    """The comparator did not decide as the bench asked: a result of the design, not a failure of the tools."""


def corner_of(kit_name, name):
    """A corner of the locked limits by name, or the slow and cold crossing."""
    if name == CROSSING:
        return dict(spice.corner(kit_name, "ss")) | {"name": CROSSING, "temp": COLD_C}
    return spice.corner(kit_name, name)


def flip_flop_capacitance(kit_name, path=None):
    """D-pin capacitance in farads of the kit's flip-flop, read from its Liberty file (in pF there)."""
    relative, cell = FLIP_FLOPS[kits.load(kit_name).NAME]
    path = Path(path) if path else pdk.kit_file(kit_name, relative)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: the Liberty file can't be read ({error.strerror})") from None
    start = re.search(rf'cell\s*\(\s*"?{cell}"?\s*\)', text)
    if not start:
        raise StudyError(f"{path}: no cell {cell}")
    pin = re.compile(r'pin\s*\(\s*"?D"?\s*\)').search(text, start.end())
    following = re.compile(r'\bcell\s*\(').search(text, start.end())
    if not pin or (following and following.start() < pin.start()):
        raise StudyError(f"{path}: cell {cell} has no pin D")
    value = re.compile(r"\bcapacitance\s*:\s*([-+.\deE]+)\s*;").search(text, pin.end())
    if not value or not re.fullmatch(spice.NUMBER, value[1]) or not float(value[1]) > 0:
        raise StudyError(f"{path}: pin D of {cell} has no positive capacitance")
    return float(value[1]) * 1e-12


def load_capacitance(kit_name):
    return flip_flop_capacitance(kit_name) + WIRING_F


def spice_number(value):
    return f"{value:.6g}"


def pwl(levels, clock_period):
    """Points of a source that holds one level for each period, stepping over EDGE_S as CLK falls."""
    points = [(0.0, levels[0])]
    for cycle, level in enumerate(levels[1:], start=1):
        points += [(cycle * clock_period, levels[cycle - 1]), (cycle * clock_period + EDGE_S, level)]
    points.append((len(levels) * clock_period + clock_period, levels[-1]))
    return " ".join(f"{spice_number(moment)} {spice_number(level)}" for moment, level in points)


def alternating(trip, amplitude, cycles):
    """Levels about the trip point of alternating sign, starting below it, and the expected sign of each cycle."""
    signs = [-1 if cycle % 2 == 0 else 1 for cycle in range(cycles)]
    return [trip + sign * amplitude for sign in signs], signs


def overdrives():
    return [OVERDRIVE_V / OVERDRIVE_FACTOR ** index for index in range(OVERDRIVES)]


def regeneration_levels(trip):
    """A warm-up cycle above the trip point, then each overdrive below and above it, largest first."""
    levels, signs = [trip + OVERDRIVE_V], [1]
    for overdrive in overdrives():
        levels += [trip - overdrive, trip + overdrive]
        signs += [-1, 1]
    return levels, signs


def load_model(kit_name, width_um):
    """The kit's model of the load resistor as its xschem symbol names it; on SKY130 the name carries the body width."""
    kit = kits.load(kit_name)
    devices = for_kit(kit)
    width, _ = devices.res_size(kit, width_um, 10.0)
    return devices.res_model(kit, width).removeprefix("sky130_fd_pr__")


def kickback_levels(trip):
    """KICK_CYCLES cycles 1 mV below the trip point, then as many above it."""
    return [trip - DELAY_V] * KICK_CYCLES + [trip + DELAY_V] * KICK_CYCLES


def settling_levels(trip, full_scale):
    """A full-scale input below the trip point, then two cycles 1 mV above it."""
    return [trip - full_scale, trip + DELAY_V, trip + DELAY_V]


def preamplifier_values(sized):
    """Placeholders of the study comparator's schematic, from the sizing code's parameter file."""
    try:
        pair, cascode, load = sized["input_pair"], sized["cascode"], sized["load"]
        units = round(sized["tail_current_ua"] / IBIAS_UA)
        values = {"pair_w": pair["w_um"], "pair_finger_w": pair["finger_w_um"], "pair_fingers": pair["fingers"],
                  "pair_l": pair["l_um"], "cas_w": cascode["w_um"], "cas_finger_w": cascode["finger_w_um"],
                  "cas_fingers": cascode["fingers"], "cas_l": cascode["l_um"], "load_w": load["w_um"],
                  "load_l": load["l_um"], "load_model": load_model(sized["kit"], load["w_um"]), "tail_units": units,
                  "tail_w": UNIT_W_UM * units}
    except (KeyError, TypeError, ValueError, SizeError) as error:
        raise StudyError(f"the comparator's parameter file lacks a preamplifier field ({error})") from None
    return {name: schematics.number_text(value) for name, value in values.items()}


def resized(text, resize, where):
    """A latch schematic with the given size fields of its block instances replaced, as {block: {field: um}}."""
    for block, fields in resize.items():
        pattern = re.compile(rf"^(C \{{{block}\.sym\}} [-\d. ]+\{{name=\w+ )([^}}]*)(\}})", re.MULTILINE)
        found = pattern.findall(text)
        if len(found) != 1:
            raise StudyError(f"{where}: expected one instance of {block} to resize, found {len(found)}")
        pairs = found[0][1].split()
        for field, value in fields.items():
            matches = [index for index, pair in enumerate(pairs) if pair.split("=", 1)[0] == field]
            if len(matches) != 1:
                raise StudyError(f"{where}: {block} has no size {field} to resize")
            pairs[matches[0]] = f"{field}={schematics.number_text(value)}"
        text = pattern.sub(lambda match: match.group(1) + " ".join(pairs) + match.group(3), text)
    return text


class Attempt:
    """One attempt netlisted into a folder of its own: its benches, ready to run at any corner."""

    def __init__(self, kit_name, name, sized, folder, resize=None):
        self.kit = kits.load(kit_name).NAME
        self.name = name
        self.sized = sized
        self.folder = Path(folder)
        try:
            self.period = 1 / float(sized["clock_hz"])
            self.input_cm = float(sized["input_cm_v"])
        except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
            raise StudyError(f"the comparator's parameter file lacks a readable clock or input common mode ({error})") from None
        self.cload = load_capacitance(kit_name)
        library = SOURCE / self.kit / "study"
        source = library / f"{name}.sch"
        if not source.is_file():
            raise StudyError(f"{source}: no schematic for attempt {name} on {self.kit}")

        # gather symbols, blocks and the attempt under one folder, where xschem looks for each symbol's schematic
        work = self.folder / "schematics"
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        for path in [*SHARED.glob("*.sym"), *library.glob("*.sch")]:
            shutil.copy(path, work / path.name)
        (work / "comparator_study.sch").write_text(
            schematics.substitute(library / "comparator_study.sch", preamplifier_values(sized)))
        (work / "latch.sch").write_text(resized(source.read_text(), resize or {}, source))
        self.work = work
        self.netlister = schematics.Netlister(self.kit, str(work), self.folder / "home")
        self.decks = {}
        self.netlist()

    def values(self, title, out, stop):
        clock_period = self.period
        return {"title": title, "period": spice_number(clock_period), "half": spice_number(clock_period / 2),
                "high": spice_number(clock_period / 2 - EDGE_S), "edge": spice_number(EDGE_S),
                "vcm": schematics.number_text(self.input_cm), "cload": spice_number(self.cload),
                "out": out, "stop": spice_number(stop), "max_step": spice_number(MAX_STEP_S)}

    def netlist(self):
        """Netlist every bench once; the trip point and the preamplifier's common mode come from each run's header."""
        clocked = {"delay": (alternating(0.0, DELAY_V, DELAY_CYCLES + 1)[0], "Delay at 1 mV about the trip point"),
                   "regeneration": (regeneration_levels(0.0)[0], "Decision time against overdrive"),
                   "supply": (alternating(0.0, DELAY_V, SUPPLY_PERIODS + 2)[0],
                              "Supply current with the input alternating"),
                   "kickback": (kickback_levels(0.0), "Kickback at the inputs behind 2 kOhm"),
                   "settling": (settling_levels(0.0, FULL_SCALE_V), "Preamplifier settling after a full-scale input"),
                   "settling_largest": (settling_levels(0.0, LARGEST_INPUT_V),
                                        "Preamplifier settling after the largest input of the flash quantizer")}
        for bench, (levels, title) in clocked.items():
            stop = (len(levels) + 1) * self.period
            probes = {"settling": "v(x1.pp) v(x1.pn)", "settling_largest": "v(x1.pp) v(x1.pn)",
                      "delay": "v(x1.x1.lp) v(x1.x1.ln)"}.get(bench, "")
            values = self.values(title, f"{bench}.txt", stop) | {"diff_pwl": pwl(levels, self.period), "probes": probes}
            self.decks[bench] = self.deck(bench, "tb_kickback.sch" if bench == "kickback" else "tb_clocked.sch", values)

        # read the tail current from the tail device's own operating point
        names = gmid.MODELS[self.kit]
        device = names["path"].replace("xm1", "x1.xmt").format(model=kits.load(self.kit).DEVICES["nfet"])
        values = self.values("Bias point in reset", "", self.period) | {"tail_current": f"@{device}[{names['current']}]"}
        self.decks["bias"] = self.deck("bias", "tb_bias.sch", values)

        # the StrongARM's balanced point on SKY130, where the tau cross-check reads its devices
        if self.kit == "sky130" and self.name.startswith("strongarm"):
            saves, prints = [], []
            for role, (device, kind) in BALANCE_DEVICES.items():
                for quantity in BALANCE_QUANTITIES:
                    vector = f"@m.x1.{device}.msky130_fd_pr__{kind}_01v8[{quantity}]"
                    saves.append(vector)
                    prints += [f"let {role}_{quantity} = {vector}", f"echo {role}_{quantity} = $&{role}_{quantity}"]
            values = self.values("Balanced point of the latch", "", self.period) | {
                "devices": ", ".join(BALANCE_DEVICES), "saves": " ".join(saves), "prints": "\n".join(prints)}
            self.decks["balance"] = self.deck("balance", "tb_balance.sch", values)

        stop = TRIP_PERIODS * self.period
        values = self.values("Trip point and hysteresis", "", stop) | {
            "trip_previous": spice_number(TRIP_PREVIOUS_V), "trip_range": spice_number(TRIP_RANGE_V),
            "trip_steps": str(TRIP_STEPS), "trip_periods": schematics.number_text(TRIP_PERIODS),
            "trip_stop": spice_number(stop), "trip_read": spice_number(stop - EDGE_S),
            "switch": spice_number(2 * self.period), "switch_end": spice_number(2 * self.period + EDGE_S)}
        self.decks["trip"] = self.deck("trip", "tb_trip.sch", values)

        stop = 1.5 * self.period
        values = self.values("Latch offset", "", stop) | {
            "offset_range": spice_number(OFFSET_RANGE_V), "offset_steps": str(OFFSET_STEPS),
            "offset_stop": spice_number(stop), "offset_read": spice_number(stop - EDGE_S)}
        self.decks["latch_offset"] = self.deck("latch_offset", "tb_latch_offset.sch", values)

    def deck(self, bench, template, values):
        schematic = self.work / f"tb_{bench}.sch"
        schematic.write_text(schematics.substitute(SHARED / template, values))
        return self.netlister.run(schematic, self.folder / "decks" / f"{bench}.spice", subcircuit=False)

    def header(self, corner, tag, parameters=None, seed=None):
        at = corner_of(self.kit, corner)
        lines = [f"* latch study, {self.kit} {self.name}, {tag}",
                 *spice.header(self.kit, at, mismatch=seed is not None, seed=seed)]
        return lines + [f".param {name}={spice_number(value)}" for name, value in (parameters or {}).items()]

    def run(self, bench, corner, parameters=None):
        folder = self.folder / "runs" / corner / bench
        stdout = spice.run(self.kit, "\n".join([*self.header(corner, bench, parameters), self.decks[bench]]), folder)
        return folder, stdout

    def clocked(self, bench, corner, trip):
        folder, _ = self.run(bench, corner, {"trip": trip})
        return folder / f"{bench}.txt"

    def trip(self, corner):
        """Trip points after a decision of each sign, in volts, with mismatch off."""
        _, stdout = self.run("trip", corner)
        found = dict(spice.figures(stdout))
        after = {sign: found.get(f"trip_after_{sign}_uv", math.nan) for sign in "pn"}
        for sign, value in after.items():
            if not math.isfinite(value):
                raise StudyError(f"{self.kit} {self.name} at {corner}: the trip bench printed no trip_after_{sign}_uv")
            if abs(value) >= TRIP_RANGE_V * 1e6 * (1 - 2 ** (1 - TRIP_STEPS)):
                raise NoDecision(f"the trip point after a {sign} decision lies at the end of its "
                                 f"±{TRIP_RANGE_V * 1e3:g} mV range")
        return after["p"] * 1e-6, after["n"] * 1e-6


CLOCKED = ["clk", "outp", "outn", "ivdd", "ivbias"]


def delay(attempt, corner, trip):
    """Worst delay to the later output, and for the worst cycle the part the latch takes: the time until its
    nodes are VDD/2 apart. What is left is the output stage's."""
    _, signs = alternating(trip, DELAY_V, DELAY_CYCLES + 1)
    path = attempt.clocked("delay", corner, trip)
    time_s, waves = measure.read_wrdata(path, CLOCKED + ["lp", "ln"])
    vdd = corner_of(attempt.kit, corner)["vdd"]
    expected = {cycle: signs[cycle] for cycle in range(1, len(signs))}
    try:
        found = measure.decisions(time_s, waves["clk"], waves["outp"], waves["outn"], vdd, attempt.period, expected)
        worst = measure.worst_delay(found)
    except measure.MeasureError as error:
        raise NoDecision(f"delay bench: {error}") from None
    cycle = max(found, key=lambda decision: decision["later_s"])
    apart = [moment for moment in measure.crossings(time_s, np.abs(waves["lp"] - waves["ln"]), vdd / 2, rising=True)
             if moment > cycle["clock_s"]]
    if not apart:
        raise StudyError(f"{attempt.kit} {attempt.name} at {corner}: the latch nodes never came VDD/2 apart")
    return worst, apart[0] - cycle["clock_s"]


def regeneration_points(time_s, waves, vdd, clock_period, signs):
    """Decision time at each overdrive, the mean of its two signs, for the overdrives decided right from the
    largest down; the first that is not ends the list."""
    times = []
    for index, overdrive in enumerate(overdrives()):
        cycles = {1 + 2 * index: signs[1 + 2 * index], 2 + 2 * index: signs[2 + 2 * index]}
        try:
            found = measure.decisions(time_s, waves["clk"], waves["outp"], waves["outn"], vdd, clock_period, cycles)
        except measure.MeasureError:
            break
        if not all(decision["right"] for decision in found):
            break
        times.append((overdrive, sum(decision["later_s"] for decision in found) / 2))
    return times


def regeneration(attempt, corner, trip):
    _, signs = regeneration_levels(trip)
    path = attempt.clocked("regeneration", corner, trip)
    time_s, waves = measure.read_wrdata(path, CLOCKED)
    points = regeneration_points(time_s, waves, corner_of(attempt.kit, corner)["vdd"], attempt.period, signs)
    if len(points) < 3:
        raise NoDecision(f"regeneration bench: only {len(points)} overdrives decided right")
    try:
        fit = measure.tau_fit([value for value, _ in points], [moment for _, moment in points], TAU_TOLERANCE)
    except measure.MeasureError as error:
        raise NoDecision(f"regeneration bench: {error}") from None
    return fit | {"overdrives_v": [value for value, _ in points], "times_s": [moment for _, moment in points]}


def supply(attempt, corner, trip):
    path = attempt.clocked("supply", corner, trip)
    time_s, waves = measure.read_wrdata(path, CLOCKED)
    start, stop = 2 * attempt.period, (2 + SUPPLY_PERIODS) * attempt.period
    drawn = measure.average_current(time_s, waves["ivdd"] + waves["ivbias"], start, stop)
    return -drawn


def kickback(attempt, corner, trip):
    path = attempt.clocked("kickback", corner, trip)
    time_s, waves = measure.read_wrdata(path, ["clk", "outp", "outn", "inp", "inn", "sp", "sn"])
    found = []
    for start, stop in ((attempt.period, KICK_CYCLES * attempt.period),
                        ((KICK_CYCLES + 0.5) * attempt.period, 2 * KICK_CYCLES * attempt.period)):
        found += [measure.peak_deviation(time_s, waves["inp"] - waves["sp"], start, stop, 0.0),
                  measure.peak_deviation(time_s, waves["inn"] - waves["sn"], start, stop, 0.0)]
    return max(found)


def output_common_mode(attempt, corner):
    """The preamplifier's output common mode that the first sizing step found at a corner; the crossing takes ss's."""
    return attempt.sized["output_cm_v"]["ss" if corner == CROSSING else corner]


def latch_offsets(attempt, corners, samples, workers):
    """The latch's own offset in volts on each fixed seed, for each corner, with the preamplifier's output common mode."""
    deck = attempt.decks["latch_offset"]
    jobs, keys = [], []
    for corner in corners:
        common_mode = {"cm_pre": output_common_mode(attempt, corner)}
        for seed in range(OFFSET_FIRST_SEED, OFFSET_FIRST_SEED + samples):
            lines = attempt.header(corner, f"latch offset, seed {seed}", common_mode, seed)
            jobs.append((attempt.kit, "\n".join([*lines, deck]), attempt.folder / "runs" / corner / f"offset_{seed}"))
            keys.append((corner, seed))
    found = {corner: [] for corner in corners}
    for (corner, seed), stdout in zip(keys, spice.run_many(jobs, workers)):
        figures = dict(spice.figures(stdout))
        value, clipped = figures.get("latch_offset_mv", math.nan), figures.get("latch_clipped", math.nan)
        if not math.isfinite(value) or clipped not in (0.0, 1.0):
            raise StudyError(f"{attempt.kit} {attempt.name} at {corner}, seed {seed}: no latch offset printed")
        found[corner].append({"seed": seed, "offset_v": value * 1e-3, "clipped": bool(clipped)})
    return found


def settling(attempt, corner, bench="settling"):
    """The preamplifier outputs' difference as the latch starts to evaluate, after a full-scale input of the opposite
    sign and after the same 1 mV: the residue left of the 1 mV signal, and the outputs' time constant it implies."""
    path = attempt.clocked(bench, corner, 0.0)
    time_s, waves = measure.read_wrdata(path, CLOCKED + ["pp", "pn"])
    difference = waves["pp"] - waves["pn"]
    start, after, settled = (attempt.period, 1.5 * attempt.period, 2.5 * attempt.period)
    swing, reached, signal = (float(measure.window(time_s, difference, moment - EDGE_S, moment, "settling")[1][-1])
                              for moment in (start, after, settled))
    if not signal > 0 or not signal > reached or not reached > swing:
        raise StudyError(f"{attempt.kit} {attempt.name} at {corner}: the preamplifier outputs did not settle towards "
                         f"the 1 mV signal ({swing * 1e3:.4g}, {reached * 1e3:.4g}, {signal * 1e3:.4g} mV)")
    residue = (signal - reached) / signal
    tau = (0.5 * attempt.period - EDGE_S) / math.log((signal - swing) / (signal - reached))
    return {"residue": residue, "tau_s": tau, "signal_v": signal, "swing_v": swing}


def bias(attempt, corner):
    """Tail node, tail current, output common mode and supply current of the comparator in reset."""
    _, stdout = attempt.run("bias", corner)
    found = dict(spice.figures(stdout))
    names = ("tail_v", "tail_ua", "output_cm_v", "supply_ua")
    missing = [name for name in names if not math.isfinite(found.get(name, math.nan))]
    if missing:
        raise StudyError(f"{attempt.kit} {attempt.name}: the bias bench printed no {missing[0]}")
    return {name: found[name] for name in names}


def printed_values(found, devices, quantities):
    """Each quantity of each device in a balanced-point bench's printed figures, by role and quantity."""
    values = {}
    for role in devices:
        for quantity in quantities:
            value = found.get(f"{role}_{quantity}", math.nan)
            if not math.isfinite(value):
                raise StudyError(f"the balance bench printed no {role}_{quantity}")
            values[role, quantity] = value
    return values


def c_over_gm(found, devices=BALANCE_DEVICES):
    """Regeneration time constant estimated as C/gm at the StrongARM's balanced point, from the printed figures of a
    balanced-point bench: the capacitance on LN (gates on it with their overlaps, drains on it with their junction and
    overlap) over the gm of the NMOS and PMOS that drive LN from LP. Cross-coupled inverters regenerate with
    tau = C / (gm_n + gm_p), a factor of 1."""
    values = printed_values(found, devices, BALANCE_QUANTITIES)
    apart = abs(found.get("balance_lp_v", math.nan) - found.get("balance_ln_v", math.nan))
    if not apart <= BALANCED_V:
        raise StudyError("the latch did not sit at its balanced point, or the bench printed no node voltage")
    gates = sum(values[role, name] for role in ("gate_n", "gate_p", "inverter_n", "inverter_p")
                for name in ("cgg", "cgso", "cgdo", "cgbo"))
    drains = sum(values[role, "capbd"] + values[role, "cgdo"] + abs(values[role, "cdd"])
                 for role in ("drive_n", "drive_p", "reset"))
    gm = values["drive_n", "gm"] + values["drive_p", "gm"]
    if not gm > 0:
        raise StudyError(f"the devices that drive LN have no positive gm ({gm:.3g} S)")
    return {"c_f": gates + drains, "gm_s": gm, "tau_s": (gates + drains) / gm, "balance_v": found["balance_ln_v"]}


def balance(attempt, corner):
    """C/gm at the balanced point of an attempt's latch, from its balanced-point bench."""
    if "balance" not in attempt.decks:
        raise StudyError(f"{attempt.kit} {attempt.name}: no balanced-point bench for this form")
    _, stdout = attempt.run("balance", corner, {"cm_pre": output_common_mode(attempt, corner)})
    try:
        return c_over_gm(dict(spice.figures(stdout)))
    except StudyError as error:
        raise StudyError(f"{attempt.kit} {attempt.name}: {error}") from None


def offset_summary(samples):
    values = [sample["offset_v"] for sample in samples]
    if len(values) < 2:
        raise StudyError(f"a sigma needs at least 2 samples, got {len(values)}")
    return {"sigma_mv": statistics.stdev(values) * 1e3, "mean_mv": statistics.fmean(values) * 1e3,
            "samples": len(values), "clipped": sum(sample["clipped"] for sample in samples)}


def study(attempt, corner, benches):
    """Figures of one attempt at one corner; a bench the design fails records why instead of a figure."""
    result = {"kit": attempt.kit, "attempt": attempt.name, "corner": corner}
    try:
        after_p, after_n = attempt.trip(corner)
    except NoDecision as failure:
        return result | {"trip": f"no decision: {failure}"}
    trip = (after_p + after_n) / 2
    result |= {"trip_uv": trip * 1e6, "hysteresis_uv": (after_n - after_p) * 1e6}
    for bench in benches:
        try:
            if bench == "delay":
                worst, latch = delay(attempt, corner, trip)
                result |= {"delay_ps": worst * 1e12, "latch_ps": latch * 1e12, "output_stage_ps": (worst - latch) * 1e12}
            elif bench == "regeneration":
                fit = regeneration(attempt, corner, trip)
                local = fit["slopes_s"][fit["first"]:fit["last"]]
                result |= {"tau_ps": fit["tau_s"] * 1e12, "tau_points": [fit["first"], fit["last"]],
                           "tau_local_max_ps": max(local) * 1e12,
                           "decision_ps": [moment * 1e12 for moment in fit["times_s"]],
                           "overdrive_mv": [value * 1e3 for value in fit["overdrives_v"]]}
            elif bench == "supply":
                result["current_ua"] = supply(attempt, corner, trip) * 1e6
            elif bench == "kickback":
                result["kickback_mv"] = kickback(attempt, corner, trip) * 1e3
        except NoDecision as failure:
            result[bench] = f"no decision: {failure}"
    return result


def line(result, benches=BENCHES):
    """One printed line of a result: each figure of the benches that ran, 'none' for one the design did not give,
    and the reasons in parentheses."""
    figures = {"delay": ("delay_ps", 1), "regeneration": ("tau_ps", 1), "supply": ("current_ua", 1),
               "kickback": ("kickback_mv", 2), "latch_offset": ("latch_sigma_mv", 2)}
    text = [f"{result['kit']} {result['attempt']} {result['corner']}:"]
    for bench in benches:
        key, digits = figures[bench]
        text.append(f"{key}={result[key]:.{digits}f}" if key in result else f"{key}=none")
    if "tau_local_max_ps" in result:
        text.append(f"tau_local_max_ps={result['tau_local_max_ps']:.1f}")
    if "hysteresis_uv" in result:
        text.append(f"hysteresis_uv={result['hysteresis_uv']:.1f}")
    failures = [f"{key}: {result[key]}" for key in ("trip", *BENCHES) if isinstance(result.get(key), str)]
    return " ".join(text + ([f"({'; '.join(failures)})"] if failures else []))


def load_sized(kit_name, path=None):
    path = Path(path) if path else spice.ROOT / "build" / "params" / f"comparator_{kit_name}.json"
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise StudyError(f"{path}: no comparator parameters, make them with python3 -m snalt.sizing.comparator "
                         f"{kit_name}") from None
    except (OSError, ValueError) as error:
        raise StudyError(f"{path}: not a readable parameter file ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snalt.sizing.latch_study",
                                     description="run the latch study's benches on its attempts at ss, tt and ff")
    parser.add_argument("--kit", action="append", choices=sorted(ATTEMPTS), help="kit (default both)")
    parser.add_argument("--attempt", action="append", help=f"attempt (default {CHOSEN}); 'all' runs every attempt")
    parser.add_argument("--corner", action="append", choices=(*CORNERS, CROSSING),
                        help=f"corner (default ss, tt and ff; {CROSSING} is the slow and cold crossing)")
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="bench (default delay, regeneration and supply)")
    parser.add_argument("--samples", type=int, default=OFFSET_SAMPLES, help="mismatch samples of the latch offset")
    parser.add_argument("--out", help="write every figure to this JSON file")
    args = parser.parse_args(argv)
    start = time.monotonic()
    kit_names = args.kit or sorted(ATTEMPTS)
    corners = args.corner or list(CORNERS)
    benches = args.bench or ["delay", "regeneration", "supply"]
    results = []
    try:
        workers = spice.workers()
        attempts = []
        for kit_name in kit_names:
            names = ATTEMPTS[kit_name] if args.attempt == ["all"] else (args.attempt or [CHOSEN])
            sized = load_sized(kit_name)
            for name in names:
                attempts.append(Attempt(kit_name, name, sized, spice.ROOT / "build" / "study" / kit_name / name))

        # the latch offsets first, every sample a run of its own, then each attempt and corner in a thread of its own
        offsets = {}
        if "latch_offset" in benches:
            for attempt in attempts:
                offsets[attempt.kit, attempt.name] = latch_offsets(attempt, corners, args.samples, workers)
        others = [bench for bench in benches if bench != "latch_offset"]
        pairs = [(attempt, corner) for attempt in attempts for corner in corners]
        with ThreadPoolExecutor(max_workers=workers) as pool:
            found = list(pool.map(lambda pair: study(*pair, others), pairs))
        for (attempt, corner), result in zip(pairs, found):
            if (attempt.kit, attempt.name) in offsets:
                summary = offset_summary(offsets[attempt.kit, attempt.name][corner])
                result |= {"latch_sigma_mv": summary["sigma_mv"], "latch_mean_mv": summary["mean_mv"],
                           "latch_clipped": summary["clipped"], "latch_samples": summary["samples"]}
            results.append(result)
            print(line(result, benches), flush=True)
        if args.out:
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(json.dumps(results, indent=2) + "\n")
            print(f"latch study: wrote {args.out}")
    except (kits.KitError, pdk.PdkError, StudyError, schematics.SchematicError, spice.SpiceError,
            measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"latch study: {len(results)} results in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
