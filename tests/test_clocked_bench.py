"""Clocked bench measurement tests"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from snalt.benches import clocked, stimulus
from snalt.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
VCM = 0.9
PERIOD = 2e-9
CLOAD = 10e-15
PS = 1e-12
FS = 1e-15
EDGE = stimulus.EDGE_S

# Outputs take OUT_EDGE from rail to rail, and samples lie GRID apart besides those at every corner
OUT_EDGE = 10 * PS
GRID = 50 * PS

# OUTP and OUTN cross VDD/2 this long after the clock edge, unless a test says otherwise
DELAYS = (100 * PS, 110 * PS)
TRIP = -0.8e-3

# Currents of the deck's wrdata line, by the names that clocked reads
CURRENTS = {"i(vdd)": "ivdd", "i(vibias)": "ivbias"}


def clock_edge(cycle):
    """Moment at which CLK rises through VDD/2 in a cycle."""
    return cycle * PERIOD + PERIOD / 2 + EDGE / 2


def clock(cycles):
    corners = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise, fall = cycle * PERIOD + PERIOD / 2, (cycle + 1) * PERIOD
        corners += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    return corners


def signs(about, changes=None):
    """Decision of every cycle, the first level's through the search and then each level's own."""
    levels, start = about["levels_v"], about["start_cycle"]
    found = [1 if levels[0] > 0 else -1] * start + [1 if level > 0 else -1 for level in levels]
    for cycle, sign in (changes or {}).items():
        found[cycle] = sign
    return found


def outputs(decided, delays):
    """Corners of OUTP and OUTN, which hold each decision until a cycle decides the other way.

    A sign of 0 leaves the outputs where they are. delays gives the (OUTP, OUTN) crossings after a cycle's clock edge.
    """
    state = decided[0]
    outp, outn = [(0.0, VDD if state > 0 else 0.0)], [(0.0, 0.0 if state > 0 else VDD)]
    for cycle, sign in enumerate(decided):
        if sign in (0, state):
            continue
        outp_delay, outn_delay = delays.get(cycle, DELAYS)
        for corners, moment, rising in ((outp, clock_edge(cycle) + outp_delay, sign > 0),
                                        (outn, clock_edge(cycle) + outn_delay, sign < 0)):
            corners += [(moment - OUT_EDGE / 2, 0.0 if rising else VDD),
                        (moment + OUT_EDGE / 2, VDD if rising else 0.0)]
        state = sign
    return outp, outn


def triangles(*kicks):
    """Corners of kicks 20 ps wide, each given as (peak moment, height)."""
    corners = [(0.0, 0.0)]
    for moment, height in sorted(kicks):
        corners += [(moment - 10 * PS, 0.0), (moment, height), (moment + 10 * PS, 0.0)]
    return corners


def sample(stop, corners):
    """Every vector through its corners, on one grid in whole femtoseconds that holds each corner."""
    last = round(stop / FS)
    grid = [np.arange(0, last + 1, round(GRID / FS))]
    grid += [np.array([round(moment / FS) for moment, _ in points]) for points in corners.values()]
    grid = np.unique(np.concatenate(grid))
    grid = grid[grid <= last]
    return grid / 1e15, {name: np.interp(grid, [round(moment / FS) for moment, _ in points],
                                         [level for _, level in points])
                         for name, points in corners.items()}


def run(bench, changes=None, delays=None, **corners):
    """Description, time and every vector of a synthetic run of the bench, with corners that replace a vector's
    defaults."""
    about = stimulus.description(bench, PERIOD, CLOAD)
    outp, outn = outputs(signs(about, changes), delays or {})
    moments = [float(field) for field in stimulus.pwl(about["levels_v"], about["start_cycle"], PERIOD).split()]
    drive = list(zip(moments[0::2], moments[1::2]))
    found = {"clk": clock(about["start_cycle"] + len(about["levels_v"])), "outp": outp, "outn": outn,
             "x": [(0.0, TRIP)], "ivdd": [(0.0, -50e-6)], "ivbias": [(0.0, -10e-6)], "lp": [(0.0, 0.3)],
             "ln": [(0.0, 1.5)], "sp": [(moment, VCM + level / 2) for moment, level in drive],
             "sn": [(moment, VCM - level / 2) for moment, level in drive], "kick_p": [(0.0, 0.0)],
             "kick_n": [(0.0, 0.0)]}
    time, waves = sample(about["stop_s"] + 2 * EDGE, found | corners)
    waves["inp"] = waves["sp"] + waves.pop("kick_p")
    waves["inn"] = waves["sn"] + waves.pop("kick_n")
    return about, time, waves


def write(folder, bench, time, waves, names=None):
    """Write the vectors as ngspice's wrdata does: a time and a value column for each, no header."""
    names = names or clocked.WAVES + clocked.EXTRA.get(bench, [])
    table = np.column_stack([column for name in names for column in (time, waves[name])])
    path = Path(folder) / f"{bench}.txt"
    np.savetxt(path, table, fmt=" %.10e", delimiter=" ")
    return path


def figures(tmp_path, about, time, waves):
    write(tmp_path, about["bench"], time, waves)
    found = clocked.figures(about, tmp_path, VDD)
    print(", ".join(f"{name} {value:.6g}" for name, value in found.items()))
    return found


def swapped(waves):
    return waves | {"outp": waves["outn"], "outn": waves["outp"]}


# match the decks

def vectors(line):
    return [CURRENTS.get(vector, vector[2:-1].split(".")[-1]) for vector in line.split()[2:]]


@pytest.mark.parametrize("bench", stimulus.PATTERNED)
def test_deck_vectors_in_the_read_order(bench):
    # read the decks of each kit with a comparator schematic, as the build does
    decks = [schematic.with_name(f"tb_{bench}.sch") for schematic in sorted(ROOT.glob("xschem/*/comparator.sch"))]
    assert decks
    for deck in decks:
        line = next(line for line in deck.read_text().splitlines() if line.startswith("wrdata"))
        print(f"{deck.relative_to(ROOT)}: {' '.join(vectors(line))}")
        assert vectors(line) == clocked.WAVES + clocked.EXTRA.get(bench, [])


def test_regeneration_runs_write_the_read_order():
    about = stimulus.description("regeneration", PERIOD, CLOAD)
    lines = [line for line in stimulus.regeneration_lines(about["runs"], about["stop_s"]) if line.startswith("wrdata")]
    print(lines[0])
    assert [line.split()[1] for line in lines] == [run["file"] for run in about["runs"]]
    assert all(vectors(line) == clocked.RUN_WAVES for line in lines)


# read held decisions

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("apart, decided", [(VDD / 2 - 1e-3, False), (VDD / 2 + 1e-3, True)])
def test_held_at_half_the_supply(sign, apart, decided):
    time = np.array([0.0, 1e-9])
    outp = np.full(2, VCM + sign * apart / 2)
    outn = np.full(2, VCM - sign * apart / 2)
    if decided:
        found = clocked.held(time, outp, outn, VDD, [0.5e-9])
        print(f"outputs {sign * apart:+.4f} V apart: {found}")
        assert found == [sign]
    else:
        with pytest.raises(MeasureError, match="which holds no decision") as error:
            clocked.held(time, outp, outn, VDD, [0.5e-9])
        print(f"outputs {sign * apart:+.4f} V apart: {error.value}")


# measure delay

START = stimulus.TRIP_STEPS


@pytest.mark.parametrize("delays, expected", [
    # worst in the first alternating cycle, on OUTP
    ({START + 1: (180 * PS, 120 * PS), START + 7: (100 * PS, 150 * PS)}, (180, 180, 150, 180, 150)),
    # worst in the last cycle, after full scale, on OUTN
    ({START + 3: (150 * PS, 120 * PS), START + 9: (100 * PS, 180 * PS)}, (180, 150, 180, 150, 180)),
])
def test_delay_worst_first_and_last(delays, expected, tmp_path):
    found = figures(tmp_path, *run("delay", delays=delays))
    names = ("delay_ps", "delay_alternating_ps", "delay_after_full_scale_ps", "delay_outp_ps", "delay_outn_ps")
    assert [found[name] for name in names] == pytest.approx(expected, abs=1e-3)
    assert found["trip_uv"] == pytest.approx(TRIP * 1e6, abs=1e-6)


@pytest.mark.parametrize("cycle, delays, inside", [
    (START + 5, (100 * PS, PERIOD - PS), True),
    (START + 5, (100 * PS, PERIOD + PS), False),
    (START + 7, (PS, 110 * PS), True),
    (START + 7, (-PS, 110 * PS), False),
])
def test_delay_crossing_at_the_cycle_ends(cycle, delays, inside, tmp_path):
    """A crossing just inside its cycle counts; one just outside leaves the cycle undecided, which counts as the whole
    period and fails the row."""
    found = figures(tmp_path, *run("delay", delays={cycle: delays}))
    print(f"cycle {cycle}, crossings {delays[0] / PS:.0f} and {delays[1] / PS:.0f} ps: delay {found['delay_ps']:.1f} ps, "
          f"{found['delay_wrong']} wrong")
    if inside:
        assert found["delay_ps"] == pytest.approx(max(DELAYS + delays) / PS, abs=1e-3)
        assert found["delay_wrong"] == 0
    else:
        assert found["delay_ps"] == pytest.approx(PERIOD / PS, abs=1e-3)
        assert found["delay_wrong"] >= 1


def test_delay_sense(tmp_path):
    # OUTP goes high in a cycle whose level is positive, so swapped outputs decide every cycle wrongly
    about, time, waves = run("delay")
    found = figures(tmp_path, about, time, waves)
    assert found["delay_ps"] == pytest.approx(110, abs=1e-3)
    write(tmp_path, "delay", time, swapped(waves))
    found = clocked.figures(about, tmp_path, VDD)
    print(f"outputs swapped: delay {found['delay_ps']:.1f} ps, {found['delay_wrong']} wrong")
    assert found["delay_ps"] == pytest.approx(PERIOD / PS, abs=1e-3)
    assert found["delay_wrong"] == len(about["measured"])


def test_delay_of_an_undecided_cycle(tmp_path):
    """A cycle whose outputs never move is a decision not made, which counts as the whole period."""
    write(tmp_path, "delay", *run("delay", changes={START + 7: 0})[1:])
    found = clocked.figures(stimulus.description("delay", PERIOD, CLOAD), tmp_path, VDD)
    print(f"delay {found['delay_ps']:.1f} ps, {found['delay_wrong']} wrong")
    assert found["delay_ps"] == pytest.approx(PERIOD / PS, abs=1e-3)
    assert found["delay_wrong"] >= 1


def test_delay_without_a_clock_edge(tmp_path):
    """A waveform whose clock does not rise in a measured cycle is no comparator's decision, and fails the run."""
    about, time, waves = run("delay")
    cut = time < (START + 4) * PERIOD
    write(tmp_path, "delay", time, {name: np.where(cut, values, 0.0) if name == "clk" else values
                                    for name, values in waves.items()})
    with pytest.raises(MeasureError, match="clock rises 0 times"):
        clocked.figures(about, tmp_path, VDD)
    print("missing clock edge refused")


# fit regeneration

BASE = 30 * PS
LOG_STEP = math.log(stimulus.OVERDRIVE_FACTOR)
RUN_STEP = 5 * PS
RUN_TRIP = 0.4e-6


def latch_run(run, delay, trip=RUN_TRIP, peak=VDD, outputs=1, level_shift=0.0, moving=0.0):
    """Vectors of one run from reset: CLK rises once, LP - LN reaches VDD/2 in the run's sense delay after CLK's
    VDD/2 and then peak, and the outputs follow 20 ps later, in the sense of the run's sign times outputs, or stay
    where they start for outputs 0."""
    about = stimulus.description("regeneration", PERIOD, CLOAD)
    start, stop = about["clock_delay_s"], about["stop_s"]
    edge = start + EDGE / 2
    sign = run["sign"]
    corners = {"clk": [(0.0, 0.0), (start, 0.0), (start + EDGE, VDD)],
               "difference": [(0.0, 0.0), (edge, 0.0)],
               "outp": [(0.0, VDD / 2)], "outn": [(0.0, VDD / 2)],
               "d": [(0.0, trip + sign * run["overdrive_v"] + level_shift), (stop, trip + sign * run["overdrive_v"]
                                                                             + level_shift + moving)]}
    if delay is not None:
        corners["difference"] += [(edge + delay, sign * min(VDD / 2, peak)), (edge + delay + 10 * PS, sign * peak)]
        if outputs:
            moment = edge + delay + 20 * PS
            corners["outp"] += [(moment, VDD / 2), (moment + OUT_EDGE, VDD if sign * outputs > 0 else 0.0)]
            corners["outn"] += [(moment, VDD / 2), (moment + OUT_EDGE, 0.0 if sign * outputs > 0 else VDD)]
    grid = np.unique(np.concatenate([np.arange(0.0, stop, RUN_STEP), [stop],
                                     [moment for points in corners.values() for moment, _ in points]]))
    grid = grid[grid <= stop]
    waves = {name: np.interp(grid, [moment for moment, _ in points], [value for _, value in points])
             for name, points in corners.items()}
    difference = waves.pop("difference")
    waves["lp"], waves["ln"] = VCM + difference / 2, VCM - difference / 2
    return grid, waves


def write_runs(folder, delays, about=None, changes=None):
    """Write every run of the regeneration bench; delays gives the (below, above) decision times of each overdrive,
    and changes maps a run's index to the keywords of latch_run."""
    about = about or stimulus.description("regeneration", PERIOD, CLOAD)
    for index, run in enumerate(about["runs"]):
        delay = delays[index // 2][index % 2]
        time, waves = latch_run(run, delay, **(changes or {}).get(index, {}))
        table = np.column_stack([column for name in clocked.RUN_WAVES for column in (time, waves[name])])
        np.savetxt(Path(folder) / run["file"], table, fmt=" %.10e", delimiter=" ")
    return about


def regeneration_figures(folder, delays, about=None, changes=None):
    about = write_runs(folder, delays, about, changes)
    found = clocked.figures(about, folder, VDD)
    print(", ".join(f"{name} {value:.6g}" for name, value in found.items()))
    return found


def logarithmic(slopes):
    """Decision times of the overdrives from the local slopes against ln(1/overdrive)."""
    overdrives = np.array(stimulus.overdrives())
    return BASE + slopes[0] * math.log(1 / overdrives[0]) + np.concatenate([[0.0], np.cumsum(slopes) * LOG_STEP])


def even(tau=20 * PS):
    return [(moment, moment) for moment in logarithmic(np.full(stimulus.OVERDRIVES - 1, tau))]


def test_regeneration_tau_by_hand(tmp_path):
    # give the signs time constants of 16 and 24 ps, whose mean decision time follows 20 ps
    overdrives = np.array(stimulus.overdrives())
    delays = list(zip(BASE + 16 * PS * np.log(1 / overdrives), BASE + 24 * PS * np.log(1 / overdrives)))
    found = regeneration_figures(tmp_path, delays)
    assert found["tau_ps"] == pytest.approx(20, rel=1e-3)
    assert found["tau_local_max_ps"] == pytest.approx(20, rel=1e-3)
    assert found["overdrives_decided"] == 8
    assert found["tau_first_mv"] == pytest.approx(10, rel=1e-9)
    assert found["tau_last_mv"] == pytest.approx(10 / math.sqrt(10) ** 7, rel=1e-9)
    assert found["trip_uv"] == pytest.approx(RUN_TRIP * 1e6, abs=1e-6)


def test_regeneration_slewing_large_overdrives(tmp_path):
    times = logarithmic(np.array([4, 8, 20, 20, 20, 20, 20]) * PS)
    found = regeneration_figures(tmp_path, list(zip(times, times)))
    assert found["tau_ps"] == pytest.approx(20, rel=1e-3)
    assert found["tau_first_mv"] == pytest.approx(1, rel=1e-9)
    assert found["tau_last_mv"] == pytest.approx(10 / math.sqrt(10) ** 7, rel=1e-9)


@pytest.mark.parametrize("slopes", [[23, 20, 20, 20, 20, 20, 20], [20, 20, 20, 20, 20, 20, 23]])
def test_regeneration_largest_local_slope_first_and_last(slopes, tmp_path):
    times = logarithmic(np.array(slopes) * PS)
    found = regeneration_figures(tmp_path, list(zip(times, times)))
    assert found["tau_local_max_ps"] == pytest.approx(23, rel=1e-3)
    assert (found["tau_first_mv"], found["overdrives_decided"]) == (pytest.approx(10, rel=1e-9), 8)


def test_regeneration_runs_in_either_order(tmp_path):
    """The points follow the overdrives, not the order in which the description lists the runs."""
    about = stimulus.description("regeneration", PERIOD, CLOAD)
    about["runs"] = about["runs"][::-1]
    times = logarithmic(np.array([20, 20, 20, 20, 20, 20, 23]) * PS)
    found = regeneration_figures(tmp_path, list(zip(times, times))[::-1], about)
    assert found["tau_local_max_ps"] == pytest.approx(23, rel=1e-3)
    assert found["tau_first_mv"] == pytest.approx(10, rel=1e-9)


@pytest.mark.parametrize("pair, decided", [(3, 3), (2, None), (0, None)])
@pytest.mark.parametrize("side", [0, 1])
def test_regeneration_stops_at_an_undecided_pair(pair, decided, side, tmp_path):
    delays = even()
    delays[pair] = (None, delays[pair][1]) if side == 0 else (delays[pair][0], None)
    if decided:
        found = regeneration_figures(tmp_path, delays)
        assert found["overdrives_decided"] == decided
        assert found["tau_ps"] == pytest.approx(20, rel=1e-3)
        assert found["tau_last_mv"] == pytest.approx(1, rel=1e-9)
    else:
        about = write_runs(tmp_path, delays)
        with pytest.raises(MeasureError, match=f"only {pair} overdrives were decided right") as error:
            clocked.figures(about, tmp_path, VDD)
        print(f"pair {pair} undecided: {error.value}")


@pytest.mark.parametrize("peak, decided", [(VDD / 2 - 1e-3, 7), (VDD / 2 + 1e-3, 8)])
def test_regeneration_latch_nodes_half_the_supply_apart(peak, decided, tmp_path):
    """The smallest overdrive's runs part LP and LN just short of VDD/2, and then just past it."""
    last = 2 * stimulus.OVERDRIVES - 2
    found = regeneration_figures(tmp_path, even(), changes={last: {"peak": peak}, last + 1: {"peak": peak}})
    assert found["overdrives_decided"] == decided


@pytest.mark.parametrize("outputs", [0, -1])
@pytest.mark.parametrize("index", [6, 7])
def test_regeneration_outputs_must_hold_the_decision(outputs, index, tmp_path):
    """A latch that parts right but leaves the outputs where they started, or sets them the other way, decides
    nothing."""
    found = regeneration_figures(tmp_path, even(), changes={index: {"outputs": outputs}})
    assert found["overdrives_decided"] == 3


def test_regeneration_sense(tmp_path):
    about = write_runs(tmp_path, even())
    for run in about["runs"]:
        path = tmp_path / run["file"]
        table = np.loadtxt(path)
        lp, ln = 2 * clocked.RUN_WAVES.index("lp") + 1, 2 * clocked.RUN_WAVES.index("ln") + 1
        table[:, [lp, ln]] = table[:, [ln, lp]]
        np.savetxt(path, table, fmt=" %.10e")
    with pytest.raises(MeasureError, match="only 0 overdrives were decided right") as error:
        clocked.figures(about, tmp_path, VDD)
    print(f"latch nodes swapped: {error.value}")


@pytest.mark.parametrize("shift, passes", [(0.9e-9, True), (1.1e-9, False), (-1.1e-9, False)])
def test_regeneration_runs_about_one_trip_point(shift, passes, tmp_path):
    """Both runs of one overdrive moved by the shift lie about a trip point that far from the others'."""
    about = write_runs(tmp_path, even(), changes={4: {"level_shift": shift}, 5: {"level_shift": shift}})
    if passes:
        found = clocked.figures(about, tmp_path, VDD)
        assert found["overdrives_decided"] == 8
    else:
        with pytest.raises(MeasureError, match="trip points from") as error:
            clocked.figures(about, tmp_path, VDD)
        print(f"shifted by {shift * 1e9:.1f} nV: {error.value}")


@pytest.mark.parametrize("stretch, passes", [(0.9e-3, True), (1.1e-3, False), (-1.1e-3, False)])
def test_regeneration_runs_at_the_described_overdrive(stretch, passes, tmp_path):
    """The 1 mV pair's levels lie that fraction further about the trip point than the description gives."""
    shift = stretch * stimulus.overdrives()[2]
    about = write_runs(tmp_path, even(), changes={4: {"level_shift": -shift}, 5: {"level_shift": shift}})
    if passes:
        assert clocked.figures(about, tmp_path, VDD)["overdrives_decided"] == 8
    else:
        with pytest.raises(MeasureError, match="where the description gives") as error:
            clocked.figures(about, tmp_path, VDD)
        print(f"stretched by {stretch:.2%}: {error.value}")


def test_regeneration_input_that_moves_is_refused(tmp_path):
    about = write_runs(tmp_path, even(), changes={3: {"moving": 2e-9}})
    with pytest.raises(MeasureError, match="the input moves") as error:
        clocked.figures(about, tmp_path, VDD)
    print(error.value)


@pytest.mark.parametrize("steps_in, passes", [(0, False), (1, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_regeneration_trip_search_clipped(steps_in, passes, sign, tmp_path):
    """A search that decided one way at every step ends at the end of its range; one step in from it is a trip."""
    about = stimulus.description("regeneration", PERIOD, CLOAD)
    search_range, steps = about["search_range_v"], about["search_steps"]
    trip = sign * search_range * (1 - 2 ** -steps - steps_in * 2 ** (1 - steps))
    write_runs(tmp_path, even(), about, changes={index: {"trip": trip} for index in range(2 * stimulus.OVERDRIVES)})
    if passes:
        found = clocked.figures(about, tmp_path, VDD)
        assert found["trip_uv"] == pytest.approx(trip * 1e6, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match="the end of its range") as error:
            clocked.figures(about, tmp_path, VDD)
        print(f"trip {trip * 1e3:.6f} mV: {error.value}")


def test_regeneration_clock_rising_twice_fails(tmp_path):
    about = write_runs(tmp_path, even())
    path = tmp_path / about["runs"][0]["file"]
    table = np.loadtxt(path)
    table[table[:, 0] > 0.8e-9, 1] = 0.0
    table[table[:, 0] > 0.9e-9, 1] = VDD
    np.savetxt(path, table, fmt=" %.10e")
    with pytest.raises(MeasureError, match="the clock rises 2 times") as error:
        clocked.figures(about, tmp_path, VDD)
    print(error.value)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short"])
def test_regeneration_run_file_unreadable(damage, tmp_path):
    about = write_runs(tmp_path, even())
    path = tmp_path / about["runs"][5]["file"]
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text().replace("e-", "x-", 1))
    else:
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:10] + [" ".join(lines[10].split()[:4])]) + "\n")
    with pytest.raises(MeasureError) as error:
        clocked.figures(about, tmp_path, VDD)
    print(f"{damage}: {error.value}")


# measure kickback

SECOND_HOLD = START + stimulus.KICK_CYCLES


@pytest.mark.parametrize("largest", range(4))
def test_kickback_largest_of_both_inputs_and_holds(largest, tmp_path):
    # kick INP upward and INN downward in each hold, after a clock edge
    places = [("kick_p", START + 2), ("kick_n", START + 3), ("kick_p", SECOND_HOLD + 1), ("kick_n", SECOND_HOLD + 2)]
    heights = [3e-3, 4e-3, 5e-3, 6e-3]
    heights[largest] = 7e-3
    kicks = {"kick_p": [], "kick_n": []}
    for (name, cycle), height in zip(places, heights):
        kicks[name].append((clock_edge(cycle) + 40 * PS, height if name == "kick_p" else -height))
    found = figures(tmp_path, *run("kickback", kick_p=triangles(*kicks["kick_p"]),
                                   kick_n=triangles(*kicks["kick_n"])))
    print(f"largest kick at {places[largest]}")
    assert found["kickback_mv"] == pytest.approx(7, rel=1e-6)


BOUNDS = [("first hold opens", (START + 1) * PERIOD, 1), ("first hold closes", SECOND_HOLD * PERIOD, -1),
          ("second hold opens", (SECOND_HOLD + 0.5) * PERIOD, 1),
          ("second hold closes", (SECOND_HOLD + stimulus.KICK_CYCLES) * PERIOD, -1)]


@pytest.mark.parametrize("inside", [True, False])
@pytest.mark.parametrize("bound, moment, sense", BOUNDS)
def test_kickback_windows(bound, moment, sense, inside, tmp_path):
    # place a 50 mV kick 11 ps to either side of the bound, beside a 2 mV kick in the middle of each hold
    kick = moment + (11 * PS if inside else -11 * PS) * sense
    kicks = [(kick, 50e-3), (clock_edge(START + 2), 2e-3), (clock_edge(SECOND_HOLD + 2), -2e-3)]
    found = figures(tmp_path, *run("kickback", kick_p=triangles(*kicks)))
    print(f"{bound}, kick {'inside' if inside else 'outside'} at {kick * 1e9:.4f} ns")
    assert found["kickback_mv"] == pytest.approx(50 if inside else 2, rel=1e-6)


def test_kickback_sense_and_undecided_outputs(tmp_path):
    about, time, waves = run("kickback")
    found = figures(tmp_path, about, time, waves)
    assert found["kickback_mv"] == pytest.approx(0, abs=1e-9)

    # swap the outputs
    write(tmp_path, "kickback", time, swapped(waves))
    with pytest.raises(MeasureError, match=f"cycle {START + 1}: the comparator decided wrongly") as error:
        clocked.figures(about, tmp_path, VDD)
    print(f"outputs swapped: {error.value}")

    # keep the last decision from moving the outputs
    write(tmp_path, "kickback", *run("kickback", changes={SECOND_HOLD: 0})[1:])
    with pytest.raises(MeasureError, match=f"cycle {SECOND_HOLD}: the comparator decided wrongly") as error:
        clocked.figures(about, tmp_path, VDD)
    print(f"no flip: {error.value}")

    # leave the outputs 0.8 V apart
    write(tmp_path, "kickback", *run("kickback", outp=[(0.0, 1.3)], outn=[(0.0, 0.5)])[1:])
    with pytest.raises(MeasureError, match="0.8 V apart, which holds no decision") as error:
        clocked.figures(about, tmp_path, VDD)
    print(f"outputs close together: {error.value}")


# average the supply current

def square_wave():
    """VDD current of 200 uA for 30 % of every measured period and 20 uA for the rest, and 5 mA outside them."""
    first = START + stimulus.SUPPLY_WARM_UP
    last = first + stimulus.SUPPLY_PERIODS
    corners = [(0.0, -5e-3), (first * PERIOD - 60 * PS, -5e-3), (first * PERIOD - 50 * PS, -20e-6)]
    for cycle in range(first, last):
        rise = cycle * PERIOD + PERIOD / 2
        fall = rise + 0.3 * PERIOD
        corners += [(rise, -20e-6), (rise + 10 * PS, -200e-6), (fall, -200e-6), (fall + 10 * PS, -20e-6)]
    return corners + [(last * PERIOD + 5 * PS, -20e-6), (last * PERIOD + 15 * PS, -5e-3)]


def test_supply_current_by_hand(tmp_path):
    found = figures(tmp_path, *run("supply", ivdd=square_wave(), ivbias=[(0.0, -10e-6)]))
    by_hand = 0.3 * 200 + 0.7 * 20 + 10
    print(f"by hand {by_hand} uA")
    assert found["current_ua"] == pytest.approx(by_hand, rel=1e-6)


def test_supply_needs_every_decision(tmp_path):
    about, time, waves = run("supply")
    write(tmp_path, "supply", time, swapped(waves))
    with pytest.raises(MeasureError, match=f"cycle {START + 1}: the comparator decided wrongly") as error:
        clocked.figures(about, tmp_path, VDD)
    print(f"outputs swapped: {error.value}")

    # keep a warm-up cycle from deciding
    write(tmp_path, "supply", *run("supply", changes={START + 1: 0})[1:])
    with pytest.raises(MeasureError, match=f"cycle {START + 1}: OUTP crosses vdd/2 0 times") as error:
        clocked.figures(about, tmp_path, VDD)
    print(f"undecided: {error.value}")


# read the trip point

def test_trip_reads_where_the_pattern_starts(tmp_path):
    # step X as the search's samples do, towards a trip point below zero
    search_range, steps = stimulus.search("supply")
    target = -1.2345e-3
    held, corners = 0.0, [(0.0, 0.0)]
    for step, weight in enumerate(stimulus.weights(search_range, steps)):
        moment = (step + 1) * PERIOD - stimulus.SAMPLE_BEFORE_S + 40 * PS
        new = held + weight * (1 if held > target else -1)
        corners += [(moment, held), (moment + 20 * PS, new)]
        held = new
    before = corners[-2][1]
    found = figures(tmp_path, *run("supply", x=corners))
    print(f"search ends at {held * 1e6:.4f} uV, from {before * 1e6:.4f} uV")
    assert found["trip_uv"] == pytest.approx(held * 1e6, abs=1e-3)
    assert abs(held - before) > 1e-7
    assert abs(found["trip_uv"] - target * 1e6) < search_range / 2 ** steps * 1e6


# refuse garbled output

def test_figures_of_missing_or_garbled_waveforms(tmp_path):
    about, time, waves = run("delay")

    # leave the file out
    with pytest.raises(MeasureError, match="the waveform file is missing") as error:
        clocked.figures(about, tmp_path, VDD)
    print(error.value)

    # drop the vectors of the internal nodes
    write(tmp_path, "delay", time, waves, clocked.WAVES)
    with pytest.raises(MeasureError, match="columns, expected 16") as error:
        clocked.figures(about, tmp_path, VDD)
    print(error.value)

    # garble one field
    path = write(tmp_path, "delay", time, waves)
    lines = path.read_text().splitlines()
    lines[100] = re.sub(r"\S+$", "-nan", lines[100])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 101 holds '-nan'") as error:
        clocked.figures(about, tmp_path, VDD)
    print(error.value)


@pytest.mark.parametrize("bench, vdd, message", [
    ("offset", VDD, "no measurement for bench 'offset'"),
    ("delays", VDD, "no measurement for bench 'delays'"),
    ("delay", 0.0, "the supply must be positive"),
    ("delay", -VDD, "the supply must be positive"),
    ("delay", math.nan, "the supply must be positive"),
])
def test_figures_refuse_a_bench_or_supply(bench, vdd, message, tmp_path):
    about, time, waves = run("delay")
    write(tmp_path, "delay", time, waves)
    with pytest.raises(MeasureError, match=re.escape(message)) as error:
        clocked.figures(about | {"bench": bench}, tmp_path, vdd)
    print(error.value)


# run the command line

@pytest.fixture
def written(tmp_path, monkeypatch):
    """A delay run's description and waveforms, with signoff's variables unset."""
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    about, time, waves = run("delay", delays={START + 9: (100 * PS, 173 * PS)})
    write(tmp_path, "delay", time, waves)
    return stimulus.write_description("delay", PERIOD, CLOAD, tmp_path / "delay.json"), tmp_path


def printed(capsys):
    out, err = capsys.readouterr()
    print(f"stdout:\n{out}stderr:\n{err}")
    return out, err


def test_main_prints_the_figures(written, capsys, monkeypatch):
    description, folder = written
    assert clocked.main([str(description), "--folder", str(folder), "--vdd", str(VDD)]) == 0
    out, err = printed(capsys)
    found = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in out.splitlines())
    assert err == ""
    assert list(found) == ["trip_uv", "delay_ps", "delay_alternating_ps", "delay_after_full_scale_ps",
                           "delay_outp_ps", "delay_outn_ps", "delay_wrong"]
    assert float(found["delay_ps"]) == pytest.approx(173, abs=1e-3)
    assert float(found["delay_alternating_ps"]) == pytest.approx(110, abs=1e-3)
    assert float(found["trip_uv"]) == pytest.approx(TRIP * 1e6, abs=1e-3)

    # take the folder and supply from signoff
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert clocked.main([str(description)]) == 0
    assert printed(capsys)[0].endswith(out)


@pytest.mark.parametrize("case, message", [
    ("no folder", "the run's folder and supply are needed"),
    ("no supply", "the run's folder and supply are needed"),
    ("missing folder", "the waveform file is missing"),
    ("zero supply", "the supply must be positive"),
    ("garbled data", "which is not a finite number"),
    ("wrong decision", "the comparator decided wrongly"),
    ("missing description", "the bench description is missing"),
    ("description without its period", "the bench description has no period_s"),
    ("description without its pattern", "'start_cycle'"),
])
def test_main_fails(case, message, written, capsys):
    description, folder = written
    options = {"folder": str(folder), "vdd": str(VDD)}
    if case == "no folder":
        del options["folder"]
    elif case == "no supply":
        del options["vdd"]
    elif case == "missing folder":
        options["folder"] = str(folder / "never_run")
    elif case == "zero supply":
        options["vdd"] = "0"
    elif case == "garbled data":
        path = folder / "delay.txt"
        path.write_text(path.read_text().replace("e", "x", 1))
    elif case == "wrong decision":
        about, time, waves = run("supply")
        write(folder, "supply", time, swapped(waves))
        description = stimulus.write_description("supply", PERIOD, CLOAD, folder / "supply.json")
    elif case == "missing description":
        description.unlink()
    else:
        key = "period_s" if case.endswith("period") else "start_cycle"
        description.write_text(re.sub(rf'\n  "{key}": [^\n]*', "", description.read_text()))
    arguments = [str(description)] + [f"--{name}={value}" for name, value in options.items()]
    assert clocked.main(arguments) == 1
    out, err = printed(capsys)
    assert out == ""
    assert err.startswith("error: ") and message in err
