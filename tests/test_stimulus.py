"""Bench stimulus tests"""

import json
import math
import re

import numpy as np
import pytest

from snalt.benches import stimulus
from snalt.benches.stimulus import StimulusError

# Benches that start with a search in their one run
SEARCHED = ("offset", *stimulus.PATTERNED)
PERIOD = 2e-9
CLOAD = 10e-15
VCM = 0.9
PS = 1e-12


def search_result(trip, search_range, steps):
    """The held input after the search, for a comparator that decides +1 exactly when the input lies above trip."""
    held = 0.0
    for weight in stimulus.weights(search_range, steps):
        held += weight * (1 if held > trip else -1)
    return held


def points(text):
    numbers = [float(field) for field in text.split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


# build patterns

@pytest.mark.parametrize("bench", stimulus.PATTERNED)
def test_measured_cycles_decide_the_sign_of_their_level(bench):
    levels, measured = stimulus.pattern(bench)
    print(f"{bench}: {len(levels)} levels, cycles {sorted(measured)} measured")
    assert 0 not in measured
    assert all(0 < index < len(levels) for index in measured)
    for index, sign in measured.items():
        assert sign == (1 if levels[index] > 0 else -1), f"cycle {index} of {bench}"


def test_delay_pattern_histories():
    levels, measured = stimulus.pattern("delay")
    print(f"levels {[round(level * 1e3, 3) for level in levels]} mV, measured {measured}")

    # alternate 1 mV, every cycle after the first measured
    alternating = levels[:stimulus.DELAY_ALTERNATING]
    assert [abs(level) for level in alternating] == [stimulus.DELAY_V] * stimulus.DELAY_ALTERNATING
    assert all(first * second < 0 for first, second in zip(alternating, alternating[1:]))
    assert [index for index in measured if index < stimulus.DELAY_ALTERNATING] == list(range(1, 6))

    # follow each full-scale input with 1 mV of the opposite sign
    after = [index for index in measured if index >= stimulus.DELAY_ALTERNATING]
    assert after == [stimulus.DELAY_ALTERNATING + 1, stimulus.DELAY_ALTERNATING + 3]
    for index in after:
        assert abs(levels[index - 1]) == stimulus.FULL_SCALE_V
        assert abs(levels[index]) == stimulus.DELAY_V
        assert levels[index - 1] * levels[index] < 0

    # flip the decision in every measured cycle, so that a latch holding its outputs still moves both
    assert all(levels[index - 1] * levels[index] < 0 for index in measured)


def test_regeneration_runs_by_hand():
    runs = stimulus.regeneration_runs()
    by_hand = [10e-3, 3.16228e-3, 1e-3, 0.316228e-3, 0.1e-3, 31.6228e-6, 10e-6, 3.16228e-6]
    print(f"overdrives {[f'{value * 1e6:.4g}' for value in stimulus.overdrives()]} uV")
    assert stimulus.overdrives() == pytest.approx(by_hand, rel=1e-5)
    assert [run["overdrive_v"] for run in runs] == pytest.approx([value for value in by_hand for _ in range(2)],
                                                                 rel=1e-5)
    assert [run["sign"] for run in runs] == [-1, 1] * 8
    assert len({run["file"] for run in runs}) == 16


def test_regeneration_deck_lines_by_hand():
    """Each measured run sets the input about the trip point, runs one evaluation from reset and writes its file."""
    about = stimulus.description("regeneration", PERIOD, CLOAD)
    lines = stimulus.regeneration_lines(about["runs"][2:4], about["stop_s"])
    print("\n".join(lines))
    assert lines == ["let level = trip - 0.00316228", "alter vd dc = level", "tran 1p 1.02e-09 0 2e-12",
                     "wrdata regeneration_2.txt v(clk) v(outp) v(outn) v(xdut.lp) v(xdut.ln) v(d)", "destroy all",
                     "let level = trip + 0.00316228", "alter vd dc = level", "tran 1p 1.02e-09 0 2e-12",
                     "wrdata regeneration_3.txt v(clk) v(outp) v(outn) v(xdut.lp) v(xdut.ln) v(d)", "destroy all"]


def test_regeneration_description_and_values():
    """The clock rises one edge into each run, and the run ends as CLK would start to fall."""
    about = stimulus.description("regeneration", PERIOD, CLOAD)
    found = stimulus.values("regeneration", PERIOD, VCM, CLOAD)
    delay, high, edge = float(found["delay"]), float(found["high"]), float(found["edge"])
    print(f"clock rises at {delay / PS:g} ps, falls at {(delay + edge + high) / PS:g} ps, run ends at "
          f"{float(found['stop']) / PS:g} ps")
    assert delay == about["clock_delay_s"] == stimulus.EDGE_S
    assert float(found["stop"]) == pytest.approx(delay + edge + high, rel=1e-6) == about["stop_s"]
    assert (int(found["steps"]), float(found["first_step"])) == (stimulus.TRIP_STEPS, stimulus.TRIP_RANGE_V / 2)
    assert found["runs"].count("wrdata") == 2 * stimulus.OVERDRIVES
    assert about["runs"] == stimulus.regeneration_runs()


@pytest.mark.parametrize("runs", [None, [], [{"file": "regeneration_0.txt", "sign": -1}], ["regeneration_0.txt"]])
def test_read_regeneration_description_without_runs(runs, tmp_path):
    found = stimulus.description("regeneration", PERIOD, CLOAD)
    if runs is None:
        del found["runs"]
    else:
        found["runs"] = runs
    path = tmp_path / "regeneration.json"
    path.write_text(json.dumps(found))
    with pytest.raises(StimulusError, match="lists no runs") as error:
        stimulus.read_description(path)
    print(error.value)


def test_kickback_and_supply_patterns():
    levels, measured = stimulus.pattern("kickback")
    print(f"kickback: {[round(level * 1e3, 3) for level in levels]} mV")
    assert levels == [-1e-3] * 4 + [1e-3] * 4
    assert sorted(measured) == list(range(1, 8))

    levels, measured = stimulus.pattern("supply")
    print(f"supply: {len(levels)} levels, {len(measured)} measured")
    assert len(levels) == stimulus.SUPPLY_WARM_UP + stimulus.SUPPLY_PERIODS == 22
    assert all(abs(level) == 1e-3 for level in levels)
    assert all(first * second < 0 for first, second in zip(levels, levels[1:]))


@pytest.mark.parametrize("bench", ["offset", "delays", ""])
def test_pattern_of_a_bench_without_one(bench):
    with pytest.raises(StimulusError, match="no pattern for bench") as error:
        stimulus.pattern(bench)
    print(error.value)


# weigh the search

def test_weights_by_hand():
    found = stimulus.weights(32e-3, 10)
    print(f"weights {[f'{value * 1e6:.3f}' for value in found]} uV")
    assert found[0] == pytest.approx(-16e-3, rel=1e-12)
    assert found[-1] == pytest.approx(-31.25e-6, rel=1e-12)
    assert all(second == pytest.approx(first / 2, rel=1e-12) for first, second in zip(found, found[1:]))
    assert sum(found) == pytest.approx(-32e-3 * (1 - 2 ** -10), rel=1e-12)


@pytest.mark.parametrize("bench", SEARCHED)
@pytest.mark.parametrize("fraction", [0.0, 0.3071, -0.5513, 0.9985, -0.9985])
def test_search_settles_within_its_last_step(bench, fraction):
    search_range, steps = stimulus.search(bench)
    trip = fraction * search_range
    held = search_result(trip, search_range, steps)
    step = search_range / 2 ** steps
    print(f"{bench}: trip {trip * 1e6:.3f} uV, held {held * 1e6:.3f} uV, last step {step * 1e6:.4f} uV")
    assert abs(held - trip) <= step * (1 + 1e-9)


# Held levels of the offset search, in units of its last step: the odd multiples up to TOP
TOP = 2 ** stimulus.OFFSET_STEPS - 1


@pytest.mark.parametrize("end, clipped", [(TOP - 2.5, False), (TOP - 0.5, True), (1.5 * TOP, True), (-TOP + 2.5, False),
                                          (-TOP + 0.5, True), (-1.5 * TOP, True)])
def test_offset_search_clipped_end(end, clipped):
    search_range, steps = stimulus.search("offset")
    step = search_range / 2 ** steps
    held = search_result(end * step, search_range, steps)
    clip = float(stimulus.values("offset", PERIOD, VCM, CLOAD)["offset_clip"])
    print(f"trip {end} steps: held {held / step:.3f} steps, clip at {clip / step:.3f} steps")
    assert (abs(held) >= clip) == clipped
    if clipped:
        assert abs(held) == pytest.approx(search_range * (1 - 2 ** -steps), rel=1e-12)


def test_trip_search_resolves_the_smallest_overdrive():
    search_range, steps = stimulus.search("delay")
    step = search_range / 2 ** steps
    smallest = min(stimulus.overdrives())
    print(f"trip search step {step * 1e6:.4f} uV, smallest overdrive {smallest * 1e6:.4f} uV")
    assert (search_range, steps) == (stimulus.TRIP_RANGE_V, stimulus.TRIP_STEPS)
    assert smallest > 5 * step


def test_search_lines_sample_while_the_clock_is_high():
    search_range, steps = stimulus.search("offset")
    lines = stimulus.search_lines(search_range, steps, PERIOD)
    pulses = [line for line in lines if line.startswith("VS")]
    assert len(pulses) == steps

    # hold each decision inside the high phase of its own cycle
    for step, line in enumerate(pulses):
        start, rise, fall, width = [float(value.replace("p", "e-12")) for value in
                                    re.search(r"PULSE\(0 1 (\S+) (\S+) (\S+) (\S+) 1\)", line).groups()]
        high = step * PERIOD + PERIOD / 2 + stimulus.EDGE_S
        stop = start + rise + width + fall
        print(f"step {step}: sample {start / PS:.1f} to {stop / PS:.1f} ps, CLK high {high / PS:.1f} to "
              f"{(step + 1) * PERIOD / PS:.1f} ps")
        assert high < start and stop < (step + 1) * PERIOD

    # sum the held decisions with the search weights
    terms = re.findall(r"(\S+) \* V\(h(\d+)\)", next(line for line in lines if line.startswith("BX")))
    assert [int(step) for _, step in terms] == list(range(steps))
    assert [float(weight) for weight, _ in terms] == pytest.approx(stimulus.weights(search_range, steps), rel=1e-6)


# place source points

@pytest.mark.parametrize("bench", stimulus.PATTERNED)
def test_pwl_points_by_hand(bench):
    about = stimulus.description(bench, PERIOD, CLOAD)
    levels, start = about["levels_v"], about["start_cycle"]
    moments, values = points(stimulus.pwl(levels, start, PERIOD))
    print(f"{bench}: {moments.size} points, from {moments[1] * 1e9:.3f} to {moments[-1] * 1e9:.3f} ns")
    assert np.all(np.diff(moments) > 0)
    assert (moments[0], values[0]) == (0.0, 0.0)
    assert moments[-1] == pytest.approx(about["stop_s"], rel=1e-6)

    # hold 0 V through the search
    assert np.interp(start * PERIOD, moments, values) == 0.0

    # step to each level over one edge as its period begins
    for index, level in enumerate(levels):
        begin = (start + index) * PERIOD
        previous = levels[index - 1] if index else 0.0
        assert np.interp(begin, moments, values) == pytest.approx(previous, rel=1e-5)
        assert np.interp(begin + stimulus.EDGE_S, moments, values) == pytest.approx(level, rel=1e-5)
        assert np.interp(begin + PERIOD - PS, moments, values) == pytest.approx(level, rel=1e-5)


# write descriptions

@pytest.mark.parametrize("bench", SEARCHED)
def test_description_round_trip(bench, tmp_path):
    path = stimulus.write_description(bench, PERIOD, CLOAD, tmp_path / "benches" / f"{bench}.json")
    found = stimulus.read_description(path)
    print(f"{bench}: {', '.join(sorted(found))}")
    assert found == json.loads(json.dumps(stimulus.description(bench, PERIOD, CLOAD)))
    assert found["bench"] == bench and found["period_s"] == PERIOD and found["cload_f"] == CLOAD
    steps = found["search_steps"]
    if bench in stimulus.PATTERNED:
        levels, measured = stimulus.pattern(bench)
        assert found["start_cycle"] == steps
        assert found["measured"] == {str(index): sign for index, sign in measured.items()}
        assert found["stop_s"] == pytest.approx((steps + len(levels)) * PERIOD, rel=1e-12)
    else:
        assert "measured" not in found
        assert found["stop_s"] == pytest.approx(steps * PERIOD, rel=1e-12)


def test_read_description_of_a_missing_file(tmp_path):
    with pytest.raises(StimulusError, match="the bench description is missing") as error:
        stimulus.read_description(tmp_path / "never_written.json")
    print(error.value)


@pytest.mark.parametrize("text", ["", "{\"bench\": \"delay\",", "bench = delay\n"])
def test_read_description_of_garbled_json(text, tmp_path):
    path = tmp_path / "delay.json"
    path.write_text(text)
    with pytest.raises(StimulusError, match="not a readable bench description") as error:
        stimulus.read_description(path)
    print(error.value)


@pytest.mark.parametrize("key", ["bench", "period_s", "search_range_v", "search_steps", "stop_s"])
def test_read_description_without_a_key(key, tmp_path):
    found = stimulus.description("delay", PERIOD, CLOAD)
    del found[key]
    path = tmp_path / "delay.json"
    path.write_text(json.dumps(found))
    with pytest.raises(StimulusError, match=f"has no {key}") as error:
        stimulus.read_description(path)
    print(error.value)


@pytest.mark.parametrize("text", ["null", "3", "\"bench period_s search_range_v search_steps stop_s\""])
def test_read_description_of_json_that_is_not_an_object(text, tmp_path):
    path = tmp_path / "delay.json"
    path.write_text(text)
    with pytest.raises(StimulusError) as error:
        stimulus.read_description(path)
    print(error.value)


@pytest.mark.parametrize("bench", ["delays", "Offset"])
def test_description_of_an_unknown_bench(bench):
    with pytest.raises(StimulusError) as error:
        stimulus.description(bench, PERIOD, CLOAD)
    print(error.value)


# fill schematic values

@pytest.mark.parametrize("bench", SEARCHED)
def test_values_clock_and_reads(bench):
    found = stimulus.values(bench, PERIOD, VCM, CLOAD)
    about = stimulus.description(bench, PERIOD, CLOAD)
    print(f"{bench}: " + ", ".join(f"{name} {found[name]}" for name in ("half", "high", "edge", "stop", "steps")))
    assert float(found["half"]) == PERIOD / 2
    assert float(found["high"]) == pytest.approx(PERIOD / 2 - stimulus.EDGE_S, rel=1e-6)
    assert float(found["stop"]) == pytest.approx(about["stop_s"] + 2 * stimulus.EDGE_S, rel=1e-6)
    assert found["out"] == f"{bench}.txt"
    assert int(found["steps"]) == about["search_steps"]

    # read after the last search sample has closed
    last_sample = about["search_steps"] * PERIOD - stimulus.SAMPLE_BEFORE_S + stimulus.SAMPLE_WIDTH_S + 20 * PS
    read = float(found["trip_read"] if bench in stimulus.PATTERNED else found["offset_read"])
    print(f"{bench}: last sample closes at {last_sample * 1e9:.4f} ns, read at {read * 1e9:.4f} ns")
    assert last_sample < read <= about["search_steps"] * PERIOD
    if bench in stimulus.PATTERNED:
        assert points(found["diff_pwl"])[0][-1] == pytest.approx(about["stop_s"], rel=1e-6)
    else:
        assert float(found["offset_range"]) == stimulus.OFFSET_RANGE_V
        expected = stimulus.OFFSET_RANGE_V * (1 - 2 ** (1 - stimulus.OFFSET_STEPS))
        assert math.isclose(float(found["offset_clip"]), expected, rel_tol=1e-5)


# noise bench

def test_noise_decisions_by_hand():
    """About 1000 decisions over two sigmas either side give a fitted sigma 5 % of error (release 0.2 review, D4);
    a quarter of the error needs sixteen times as many."""
    found = stimulus.noise_decisions()
    print(f"decisions for 5 % over +-2 sigma: {found}")
    assert 1000 <= found <= 1200
    assert stimulus.noise_decisions(0.0125) == pytest.approx(16 * found, rel=0.01)


@pytest.mark.parametrize("error, span", [(0.0, 2.0), (1.0, 2.0), (0.05, 0.0), (0.05, -1.0)])
def test_noise_decisions_refuse(error, span):
    with pytest.raises(stimulus.StimulusError):
        stimulus.noise_decisions(error, span)
    print(f"error {error}, span {span}: refused")


@pytest.mark.parametrize("bench", ["noise", "noise_density"])
def test_noise_descriptions(bench, tmp_path):
    path = stimulus.write_description(bench, PERIOD, CLOAD, tmp_path / f"{bench}.json", {"kit": "sky130"})
    found = stimulus.read_description(path)
    values = stimulus.values(bench, PERIOD, VCM, CLOAD)
    print(f"{bench}: {found['decisions']} decisions, stop {found['stop_s']:.4g} s")
    assert found["kit"] == "sky130"
    assert found["stop_s"] == pytest.approx((found["decisions"] + 1) * PERIOD, rel=1e-12)
    if bench == "noise":
        assert float(values["ramp_time"]) == pytest.approx(found["stop_s"], rel=1e-6)
    else:
        assert values["saves"].count("@m.xdut.") == len(stimulus.BALANCE_DEVICES) * len(stimulus.BALANCE_QUANTITIES)
