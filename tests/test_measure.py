"""Waveform measurement tests"""

import math
import re

import numpy as np
import pytest

from snalt import measure
from snalt.measure import MeasureError

VDD = 1.8
PERIOD = 1e-9
PS = 1e-12
FS = 1e-15

# Clock edges start this far into each period and take EDGE from rail to rail, as do the outputs
CLOCK_AT = 100 * PS
EDGE = 10 * PS


def waveforms(stop, *corners):
    """Piecewise-linear waveforms through the given (time, level) corners, sampled every 5 ps and at each corner.

    Time is kept in whole femtoseconds, so that equal corners of two waveforms give equal samples.
    """
    grid = [np.arange(0, round(stop / FS) + 1, 5000)]
    grid += [[round(time / FS) for time, _ in points] for points in corners]
    grid = np.unique(np.concatenate(grid))
    return [grid / 1e15] + [np.interp(grid, [round(time / FS) for time, _ in points], [level for _, level in points])
                          for points in corners]


def edge(start, rising):
    """Corners of one edge from rail to rail, crossing vdd/2 at start + EDGE/2."""
    return [(start, 0.0 if rising else VDD), (start + EDGE, VDD if rising else 0.0)]


def bench(delays):
    """Clock and outputs of one cycle for each (OUTP, OUTN) delay pair; OUTP rises in even cycles."""
    clock, outp, outn = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, VDD)]
    for cycle, (outp_delay, outn_delay) in enumerate(delays):
        rise = cycle * PERIOD + CLOCK_AT
        clock += edge(rise, True) + edge(rise + PERIOD / 2, False)
        outp += edge(rise + outp_delay, cycle % 2 == 0)
        outn += edge(rise + outn_delay, cycle % 2 == 1)
    return waveforms(len(delays) * PERIOD, clock, outp, outn)


def write_wrdata(path, time, *columns):
    """Write the columns as ngspice's wrdata does: a time and a value column for each vector, no header."""
    lines = ["".join(f" {number:.10e}" for value in row for number in (moment, value)) + " "
             for moment, *row in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def show(found):
    for decision in found:
        print(f"cycle {decision['cycle']}: clock {decision['clock_s'] / PS:.3f} ps, "
              f"OUTP +{decision['outp_s'] / PS:.6f} ps, OUTN +{decision['outn_s'] / PS:.6f} ps, "
              f"later {decision['later_s'] / PS:.6f} ps, right {decision['right']}")


# read wrdata files

def test_read_wrdata_round_trip(tmp_path):
    time = np.linspace(0, 2e-9, 201)
    clock = VDD * (np.sin(2 * np.pi * time / PERIOD) > 0)
    ramp = time / 2e-9 * VDD
    path = write_wrdata(tmp_path / "bench.txt", time, clock, ramp)
    print(f"first line: {path.read_text().splitlines()[0]!r}")

    found_time, found = measure.read_wrdata(path, ["clk", "ramp"])
    print(f"read {found_time.size} points of {', '.join(found)}")
    assert sorted(found) == ["clk", "ramp"]
    assert np.allclose(found_time, time, rtol=1e-10, atol=0)
    assert np.allclose(found["clk"], clock, rtol=1e-10, atol=0)
    assert np.allclose(found["ramp"], ramp, rtol=1e-10, atol=0)


GARBLED = {
    "empty": ("", "is empty"),
    "blank lines only": ("\n  \n", "is empty"),
    "one row": ("0.0e+00 1.0e+00\n", "holds a single time point"),
    "text field": ("0.0e+00 1.0e+00\n1.0e-12 high\n", "line 2 holds 'high'"),
    "wrong column count": ("0.0e+00 1.0e+00\n1.0e-12 1.0e+00 5.0e-01\n", "line 2 has 3 columns, expected 2"),
    "NaN": ("0.0e+00 1.0e+00\n1.0e-12 nan\n", "line 2 holds 'nan'"),
    "overflow": ("0.0e+00 1.0e+00\n1.0e-12 1e999\n", "overflows to infinity"),
    "equal times": ("0.0e+00 1.0e+00\n1.0e-12 1.0e+00\n1.0e-12 1.1e+00\n", "does not increase after 1e-12 s"),
    "falling time": ("0.0e+00 1.0e+00\n2.0e-12 1.0e+00\n1.0e-12 1.1e+00\n", "does not increase after 2e-12 s"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_read_wrdata_refuses_garbled_files(tmp_path, case):
    text, message = GARBLED[case]
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=re.escape(message)) as error:
        measure.read_wrdata(path, ["out"])
    print(f"{case}: {error.value}")
    assert str(path) in str(error.value)


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    path = tmp_path / "never_written.txt"
    with pytest.raises(MeasureError, match="the waveform file is missing") as error:
        measure.read_wrdata(path, ["out"])
    print(error.value)
    assert str(path) in str(error.value)


def test_read_wrdata_refuses_a_binary_file(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(b"\xff\xfe\x00binary")
    with pytest.raises(MeasureError, match="not text") as error:
        measure.read_wrdata(path, ["out"])
    print(error.value)


def test_read_wrdata_time_columns_must_agree(tmp_path):
    path = tmp_path / "two.txt"

    # differ by the last digit written
    path.write_text("0.0e+00 1.0e+00 0.0e+00 0.0e+00\n1.0000000000e-12 1.0 1.0000000001e-12 0.5\n")
    with pytest.raises(MeasureError, match="the time column of b differs from that of a") as error:
        measure.read_wrdata(path, ["a", "b"])
    print(error.value)

    # agree exactly
    path.write_text("0.0e+00 1.0e+00 0.0e+00 0.0e+00\n1.0000000001e-12 1.0 1.0000000001e-12 0.5\n")
    time, found = measure.read_wrdata(path, ["a", "b"])
    print(f"agreeing columns: time {time}, b {found['b']}")
    assert found["b"][1] == 0.5


def test_read_wrdata_time_rising_by_the_last_digit(tmp_path):
    path = tmp_path / "close.txt"
    path.write_text("1.0000000000e-12 1.0\n1.0000000001e-12 1.1\n")
    time, found = measure.read_wrdata(path, ["out"])
    print(f"step of {np.diff(time)[0]:.3g} s is accepted")
    assert np.diff(time)[0] > 0


# find crossings

def test_crossings_by_hand():
    # cross 0.25 V on a ramp of 1 V/ns, up and back down
    time = np.array([0.0, 1e-9, 2e-9])
    values = np.array([0.0, 1.0, 0.0])
    both = measure.crossings(time, values, 0.25)
    rising = measure.crossings(time, values, 0.25, rising=True)
    falling = measure.crossings(time, values, 0.25, rising=False)
    print(f"both {both}, rising {rising}, falling {falling}")
    assert both == pytest.approx([0.25e-9, 1.75e-9], abs=1e-24)
    assert rising == pytest.approx([0.25e-9], abs=1e-24)
    assert falling == pytest.approx([1.75e-9], abs=1e-24)


def test_crossings_of_a_touch_and_a_graze():
    time = np.arange(5) * 1e-12

    # touch the level and turn back
    touch = measure.crossings(time, [0.0, 0.5, 0.9, 0.5, 0.0], 0.9)
    print(f"touching 0.9 V: {touch}")
    assert touch == []

    # pass the level by a microvolt
    graze = measure.crossings(time, [0.0, 0.5, 0.900001, 0.5, 0.0], 0.9)
    print(f"grazing 0.9 V: {graze}")
    assert len(graze) == 2 and graze[0] < 2e-12 < graze[1]


def test_crossing_on_a_sample_and_a_flat_level():
    time = np.arange(6) * 1e-12

    # cross on a sample
    found = measure.crossings(time, [0.0, 0.9, 1.8, 1.8, 1.8, 1.8], 0.9)
    print(f"through 0.9 V on a sample: {found}")
    assert found == [1e-12]

    # cross after resting on the level
    found = measure.crossings(time, [0.0, 0.9, 0.9, 0.9, 1.8, 1.8], 0.9, rising=True)
    print(f"resting on 0.9 V, then up: {found}")
    assert found == [1e-12]


def test_crossings_none_is_an_empty_list():
    found = measure.crossings([0.0, 1e-12], [0.0, 0.1], 0.9)
    print(f"no crossing: {found}")
    assert found == []


@pytest.mark.parametrize("time, values, message", [
    ([0.0, 1e-12, 2e-12], [0.0, math.nan, 1.8], "values holds a NaN"),
    ([0.0, 1e-12, 2e-12], [0.0, 1.8], "values has 2 values for 3 time points"),
    ([0.0, 1e-12, 1e-12], [0.0, 0.9, 1.8], "the time does not increase"),
    ([0.0], [0.0], "at least 2 time points"),
])
def test_crossings_refuse_bad_waveforms(time, values, message):
    with pytest.raises(MeasureError, match=message) as error:
        measure.crossings(time, values, 0.9)
    print(error.value)


# read decisions

@pytest.mark.parametrize("outp_delay, outn_delay", [(100 * PS, 137 * PS), (137 * PS, 100 * PS)])
def test_decision_later_output_by_hand(outp_delay, outn_delay):
    time, clock, outp, outn = bench([(outp_delay, outn_delay)])
    found = measure.decisions(time, clock, outp, outn, VDD, PERIOD, {0: 1})
    show(found)
    decision, = found
    assert decision["clock_s"] == pytest.approx(CLOCK_AT + EDGE / 2, abs=1e-21)
    assert decision["outp_s"] == pytest.approx(outp_delay, abs=1e-21)
    assert decision["outn_s"] == pytest.approx(outn_delay, abs=1e-21)
    assert decision["later_s"] == pytest.approx(137 * PS, abs=1e-21)
    assert abs(decision["outn_s"] - decision["outp_s"]) == pytest.approx(37 * PS, abs=1e-21)
    assert decision["right"] is True


def test_decisions_sense_of_each_cycle():
    time, clock, outp, outn = bench([(80 * PS, 90 * PS), (70 * PS, 60 * PS), (50 * PS, 55 * PS)])

    # OUTP rises, falls and rises again
    found = measure.decisions(time, clock, outp, outn, VDD, PERIOD, {0: 1, 1: -1, 2: 1})
    show(found)
    assert [decision["right"] for decision in found] == [True, True, True]
    assert [decision["later_s"] / PS for decision in found] == pytest.approx([90, 70, 55], abs=1e-9)

    # expect the opposite sense in the middle
    found = measure.decisions(time, clock, outp, outn, VDD, PERIOD, {0: 1, 1: 1, 2: 1})
    show(found)
    assert [decision["right"] for decision in found] == [True, False, True]

    # read the cycles in the order asked
    found = measure.decisions(time, clock, outp, outn, VDD, PERIOD, {2: 1, 0: 1})
    assert [decision["cycle"] for decision in found] == [2, 0]


def test_decisions_from_a_wrdata_file(tmp_path):
    time, clock, outp, outn = bench([(120 * PS, 157 * PS), (140 * PS, 103 * PS)])
    path = write_wrdata(tmp_path / "comparator.txt", time, clock, outp, outn)
    time, found = measure.read_wrdata(path, ["clk", "outp", "outn"])
    found = measure.decisions(time, found["clk"], found["outp"], found["outn"], VDD, PERIOD, {0: 1, 1: -1})
    show(found)
    assert [decision["later_s"] / PS for decision in found] == pytest.approx([157, 140], abs=1e-3)
    assert [decision["outn_s"] - decision["outp_s"] for decision in found] == pytest.approx([37 * PS, -37 * PS],
                                                                                            abs=1e-15)


def test_decision_crossing_at_the_next_clock_edge():
    next_edge = PERIOD + CLOCK_AT
    clock = [(0.0, 0.0)] + edge(CLOCK_AT, True) + edge(CLOCK_AT + PERIOD / 2, False) + edge(next_edge, True)
    outn = [(0.0, VDD)] + edge(CLOCK_AT + 50 * PS, False)

    # cross together with the next clock edge, so in the next cycle
    time, clock_values, outp, outn_values = waveforms(2 * PERIOD, clock, [(0.0, 0.0)] + edge(next_edge, True), outn)
    with pytest.raises(MeasureError, match="cycle 0: OUTP crosses vdd/2 0 times") as error:
        measure.decisions(time, clock_values, outp, outn_values, VDD, PERIOD, {0: 1})
    print(f"at the next edge: {error.value}")

    # cross a femtosecond before it
    time, clock_values, outp, outn_values = waveforms(2 * PERIOD, clock, [(0.0, 0.0)] + edge(next_edge - FS, True),
                                                      outn)
    found = measure.decisions(time, clock_values, outp, outn_values, VDD, PERIOD, {0: 1})
    show(found)
    assert found[0]["outp_s"] == pytest.approx(PERIOD - FS, abs=1e-21)
    assert found[0]["later_s"] == found[0]["outp_s"]


def test_decision_crossing_at_its_clock_edge():
    clock = [(0.0, 0.0)] + edge(CLOCK_AT, True) + edge(CLOCK_AT + PERIOD / 2, False)
    outn = [(0.0, VDD)] + edge(CLOCK_AT + 50 * PS, False)

    # cross together with the clock edge
    time, clock_values, outp, outn_values = waveforms(PERIOD, clock, [(0.0, 0.0)] + edge(CLOCK_AT, True), outn)
    found = measure.decisions(time, clock_values, outp, outn_values, VDD, PERIOD, {0: 1})
    show(found)
    assert found[0]["outp_s"] == 0.0

    # cross a femtosecond before it
    time, clock_values, outp, outn_values = waveforms(PERIOD, clock, [(0.0, 0.0)] + edge(CLOCK_AT - FS, True), outn)
    with pytest.raises(MeasureError, match="cycle 0: OUTP crosses vdd/2 0 times") as error:
        measure.decisions(time, clock_values, outp, outn_values, VDD, PERIOD, {0: 1})
    print(f"before the edge: {error.value}")


@pytest.mark.parametrize("shift, fails", [(0.0, False), (-FS, True)])
def test_decision_clock_edge_at_the_period_boundary(shift, fails):
    # place the middle of cycle 1's clock edge on a sample at the boundary, then a femtosecond before it
    middle = PERIOD + shift
    clock = ([(0.0, 0.0)] + edge(CLOCK_AT, True) + edge(CLOCK_AT + PERIOD / 2, False)
             + [(middle - EDGE / 2, 0.0), (middle, VDD / 2), (middle + EDGE / 2, VDD)])
    outp = [(0.0, 0.0)] + edge(CLOCK_AT + 60 * PS, True) + edge(middle + 60 * PS, False)
    outn = [(0.0, VDD)] + edge(CLOCK_AT + 70 * PS, False) + edge(middle + 70 * PS, True)
    time, clock, outp, outn = waveforms(2 * PERIOD, clock, outp, outn)
    if fails:
        with pytest.raises(MeasureError, match="cycle 0: the clock rises 2 times") as error:
            measure.decisions(time, clock, outp, outn, VDD, PERIOD, {0: 1, 1: -1})
        print(f"edge {shift / FS:+.0f} fs from the boundary: {error.value}")
    else:
        found = measure.decisions(time, clock, outp, outn, VDD, PERIOD, {0: 1, 1: -1})
        show(found)
        assert found[1]["clock_s"] == PERIOD


def test_decision_missing_clock_edge():
    time, clock, outp, outn = bench([(80 * PS, 90 * PS), (70 * PS, 60 * PS)])
    with pytest.raises(MeasureError, match="cycle 2: the clock rises 0 times") as error:
        measure.decisions(time, clock, outp, outn, VDD, PERIOD, {0: 1, 1: -1, 2: 1})
    print(error.value)


def test_decision_output_that_never_moves():
    time, clock, outp, outn = bench([(80 * PS, 90 * PS), (70 * PS, 60 * PS)])
    with pytest.raises(MeasureError, match="cycle 0: OUTN crosses vdd/2 0 times") as error:
        measure.decisions(time, clock, outp, np.full_like(outn, VDD), VDD, PERIOD, {0: 1, 1: -1})
    print(error.value)


def test_decision_output_that_glitches():
    clock = [(0.0, 0.0)] + edge(CLOCK_AT, True) + edge(CLOCK_AT + PERIOD / 2, False)
    outp = [(0.0, 0.0)] + edge(CLOCK_AT + 50 * PS, True) + edge(CLOCK_AT + 200 * PS, False) + edge(
        CLOCK_AT + 300 * PS, True)
    outn = [(0.0, VDD)] + edge(CLOCK_AT + 60 * PS, False)
    time, clock, outp, outn = waveforms(PERIOD, clock, outp, outn)
    with pytest.raises(MeasureError, match="cycle 0: OUTP crosses vdd/2 3 times") as error:
        measure.decisions(time, clock, outp, outn, VDD, PERIOD, {0: 1})
    print(error.value)


def test_decision_both_outputs_the_same_way():
    clock = [(0.0, 0.0)] + edge(CLOCK_AT, True) + edge(CLOCK_AT + PERIOD / 2, False)
    outp = [(0.0, 0.0)] + edge(CLOCK_AT + 50 * PS, True)
    outn = [(0.0, 0.0)] + edge(CLOCK_AT + 60 * PS, True)
    time, clock, outp, outn = waveforms(PERIOD, clock, outp, outn)
    with pytest.raises(MeasureError, match="cycle 0: OUTP and OUTN both rise") as error:
        measure.decisions(time, clock, outp, outn, VDD, PERIOD, {0: 1})
    print(error.value)


def test_decisions_refuse_bad_arguments():
    time, clock, outp, outn = bench([(80 * PS, 90 * PS)])
    cases = [((time, clock, outp, outn, VDD, PERIOD, {0: 0}), "cycle 0: the expected sign must be"),
             ((time, clock, outp, outn, VDD, PERIOD, {}), "no cycles to read"),
             ((time, clock, outp, outn, VDD, 0.0, {0: 1}), "must be positive"),
             ((time, clock, np.where(time > 0.5e-9, math.nan, outp), outn, VDD, PERIOD, {0: 1}), "outp holds a NaN"),
             ((time, clock[:-1], outp, outn, VDD, PERIOD, {0: 1}), "clock has")]
    for arguments, message in cases:
        with pytest.raises(MeasureError, match=message) as error:
            measure.decisions(*arguments)
        print(error.value)


# take the worst delay

@pytest.mark.parametrize("delays, worst", [([157, 90, 103], 0), ([90, 103, 157], 2)])
def test_worst_delay_first_and_last(delays, worst):
    found = [{"cycle": cycle, "later_s": delay * PS, "right": True} for cycle, delay in enumerate(delays)]
    delay = measure.worst_delay(found)
    print(f"delays {delays} ps: worst {delay / PS:.3f} ps")
    assert delay == delays[worst] * PS


def test_worst_delay_of_a_wrong_decision():
    found = [{"cycle": 4, "later_s": 90 * PS, "right": True}, {"cycle": 5, "later_s": 80 * PS, "right": False}]
    with pytest.raises(MeasureError, match="cycle 5: the comparator decided wrongly") as error:
        measure.worst_delay(found)
    print(error.value)


def test_worst_delay_of_nothing():
    with pytest.raises(MeasureError, match="no decisions") as error:
        measure.worst_delay([])
    print(error.value)


def test_worst_delay_of_a_bench():
    time, clock, outp, outn = bench([(80 * PS, 90 * PS), (70 * PS, 160 * PS), (50 * PS, 55 * PS)])
    delay = measure.worst_delay(measure.decisions(time, clock, outp, outn, VDD, PERIOD, {0: 1, 1: -1, 2: 1}))
    print(f"worst of three cycles: {delay / PS:.6f} ps")
    assert delay == pytest.approx(160 * PS, abs=1e-21)


# fit the regeneration time constant

def regeneration(tau, points, bent_slopes, bent_at_start=True):
    """Overdrives halving from 100 mV, with decision times that follow tau ln(1/v) apart from the bent slopes."""
    overdrives = 0.1 / 2.0 ** np.arange(points)
    slopes = [tau] * (points - 1 - len(bent_slopes))
    slopes = list(bent_slopes) + slopes if bent_at_start else slopes + list(bent_slopes)
    times = 150 * PS + np.concatenate([[0.0], np.cumsum(np.array(slopes) * math.log(2))])
    return overdrives, times


def test_tau_fit_by_hand():
    # flatten the large-overdrive end, where the inputs slew before the latch regenerates
    overdrives, times = regeneration(20 * PS, 12, [4 * PS, 8 * PS, 12 * PS])
    fit = measure.tau_fit(overdrives, times)
    print(f"tau {fit['tau_s'] / PS:.6f} ps from overdrive {fit['first']} to {fit['last']}, "
          f"local slopes {[round(value / PS, 3) for value in fit['slopes_s']]} ps")
    assert fit["tau_s"] == pytest.approx(20 * PS, rel=0.01)
    assert (fit["first"], fit["last"]) == (3, 11)
    assert fit["slopes_s"] == pytest.approx([4 * PS, 8 * PS, 12 * PS] + [20 * PS] * 8, rel=1e-9)


def test_tau_fit_bent_small_end():
    overdrives, times = regeneration(20 * PS, 12, [35 * PS, 50 * PS], bent_at_start=False)
    fit = measure.tau_fit(overdrives, times)
    print(f"tau {fit['tau_s'] / PS:.6f} ps from overdrive {fit['first']} to {fit['last']}")
    assert fit["tau_s"] == pytest.approx(20 * PS, rel=1e-9)
    assert (fit["first"], fit["last"]) == (0, 9)


@pytest.mark.parametrize("slopes, tau", [([20, 20, 60, 30, 30], 20), ([30, 30, 60, 20, 20], 30)])
def test_tau_fit_equal_runs_take_the_larger_overdrives(slopes, tau):
    overdrives = 0.1 / 2.0 ** np.arange(6)
    times = np.concatenate([[0.0], np.cumsum(np.array(slopes) * PS * math.log(2))])
    fit = measure.tau_fit(overdrives, times)
    print(f"local slopes {slopes} ps: tau {fit['tau_s'] / PS:.6f} ps from {fit['first']} to {fit['last']}")
    assert (fit["first"], fit["last"]) == (0, 2)
    assert fit["tau_s"] == pytest.approx(tau * PS, rel=1e-9)


@pytest.mark.parametrize("deviation, straight", [(0.249, True), (0.251, False)])
def test_tau_fit_tolerance(deviation, straight):
    # Three equally spaced points fit the mean of their two slopes, so slopes a and b lie (a - b)/(a + b) from it
    first = 20 * PS
    second = first * (1 - deviation) / (1 + deviation)
    overdrives = np.array([0.1, 0.05, 0.025])
    times = np.array([0.0, first, first + second]) * math.log(2)
    if straight:
        fit = measure.tau_fit(overdrives, times)
        print(f"slopes 20 and {second / PS:.4f} ps, {deviation:.1%} off: tau {fit['tau_s'] / PS:.4f} ps")
        assert fit["tau_s"] == pytest.approx((first + second) / 2, rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="no 3 neighbouring points") as error:
            measure.tau_fit(overdrives, times)
        print(f"slopes 20 and {second / PS:.4f} ps, {deviation:.1%} off: {error.value}")


@pytest.mark.parametrize("stretch, passes", [(1.009, True), (1.011, False), (1 / 1.009, True), (1 / 1.011, False)])
def test_tau_fit_log_spacing(stretch, passes):
    steps = np.array([1.0, 1.0, stretch, 1.0]) * math.log(2)
    overdrives = 0.1 * np.exp(-np.concatenate([[0.0], np.cumsum(steps)]))
    times = 20 * PS * -np.log(overdrives)
    if passes:
        fit = measure.tau_fit(overdrives, times)
        print(f"one step stretched by {stretch:.4f}: tau {fit['tau_s'] / PS:.6f} ps")
        assert fit["tau_s"] == pytest.approx(20 * PS, rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="more than 1% apart") as error:
            measure.tau_fit(overdrives, times)
        print(f"one step stretched by {stretch:.4f}: {error.value}")


@pytest.mark.parametrize("overdrives, times, message", [
    ([0.1, 0.05], [0.0, 14 * PS], "2 overdrives, at least 3 are needed"),
    ([0.1, 0.05, 0.025], [0.0, 14 * PS], "3 overdrives for 2 decision times"),
    ([0.1, 0.05, 0.025], [0.0, math.nan, 28 * PS], "hold a NaN"),
    ([0.1, 0.05, 0.0], [0.0, 14 * PS, 28 * PS], "must be positive"),
    ([0.1, -0.05, -0.025], [0.0, 14 * PS, 28 * PS], "must be positive"),
    ([0.025, 0.05, 0.1], [28 * PS, 14 * PS, 0.0], "must decrease"),
    ([0.1, 0.1, 0.05], [0.0, 14 * PS, 28 * PS], "must decrease"),
    ([0.1, 0.05, 0.025], [28 * PS, 14 * PS, 0.0], "is not positive"),
])
def test_tau_fit_refuses(overdrives, times, message):
    with pytest.raises(MeasureError, match=message) as error:
        measure.tau_fit(overdrives, times)
    print(error.value)


# average the supply current

def test_average_current_of_a_square_wave():
    # run 2 mA for 30 % of each 1 ns period and 0.1 mA for the rest, with 10 ps edges centred on the switching points
    corners = []
    for cycle in range(4):
        start = cycle * PERIOD
        corners += [(start, 0.1e-3), (start + 0.1e-9 - 5 * PS, 0.1e-3), (start + 0.1e-9 + 5 * PS, 2e-3),
                    (start + 0.4e-9 - 5 * PS, 2e-3), (start + 0.4e-9 + 5 * PS, 0.1e-3)]
    time, current = waveforms(4 * PERIOD, corners)
    average = measure.average_current(time, current, 0.0, 4 * PERIOD)
    expected = 0.3 * 2e-3 + 0.7 * 0.1e-3
    print(f"average {average * 1e3:.9f} mA, by hand {expected * 1e3:.9f} mA")
    assert average == pytest.approx(expected, rel=1e-9)

    # take one period from the middle of a high phase
    average = measure.average_current(time, current, 1.25e-9, 2.25e-9)
    print(f"one period off the grid: {average * 1e3:.9f} mA")
    assert average == pytest.approx(expected, rel=1e-9)


def test_average_current_interpolates_the_ends():
    # average a ramp of 1 mA/ns between two points off the samples, which is its value at the middle
    time = np.linspace(0, 1e-9, 11)
    current = -time * 1e6
    average = measure.average_current(time, current, 0.237e-9, 0.781e-9)
    print(f"ramp from 0.237 to 0.781 ns: {average * 1e3:.9f} mA")
    assert average == pytest.approx(-(0.237 + 0.781) / 2 * 1e-3, rel=1e-12)


# check the windows

SAMPLES = np.arange(11) * 100 * PS
WINDOWS = [
    (SAMPLES[0], SAMPLES[10], None),
    (SAMPLES[0] - FS, SAMPLES[10], "lies outside the data"),
    (SAMPLES[0], SAMPLES[10] + FS, "lies outside the data"),
    (SAMPLES[3], SAMPLES[3], "must start before it stops"),
    (SAMPLES[4], SAMPLES[3], "must start before it stops"),
    (SAMPLES[3], SAMPLES[5], None),
    (SAMPLES[3], SAMPLES[5] - FS, "holds 2 samples"),
    (SAMPLES[3] + FS, SAMPLES[5], "holds 2 samples"),
    (SAMPLES[3] + 10 * PS, SAMPLES[4] - 10 * PS, "holds 0 samples"),
]


@pytest.mark.parametrize("figure", ["average_current", "peak_deviation"])
@pytest.mark.parametrize("start, stop, message", WINDOWS)
def test_window_limits(figure, start, stop, message):
    values = 0.9 + 0.01 * np.sin(SAMPLES / 1e-10)
    arguments = (SAMPLES, values, start, stop) + ((0.9,) if figure == "peak_deviation" else ())
    if message is None:
        found = getattr(measure, figure)(*arguments)
        print(f"{figure} from {start / PS:.3f} to {stop / PS:.3f} ps: {found:.9g}")
        assert math.isfinite(found)
    else:
        with pytest.raises(MeasureError, match=message) as error:
            getattr(measure, figure)(*arguments)
        print(f"{figure}: {error.value}")


@pytest.mark.parametrize("figure", ["average_current", "peak_deviation"])
def test_figures_refuse_a_nan(figure):
    time = np.linspace(0, 1e-9, 11)
    values = np.where(time == time[4], math.nan, 0.9)
    arguments = (time, values, 0.0, 1e-9) + ((0.9,) if figure == "peak_deviation" else ())
    with pytest.raises(MeasureError, match="the (current|waveform) holds a NaN") as error:
        getattr(measure, figure)(*arguments)
    print(f"{figure}: {error.value}")


# measure kickback

@pytest.mark.parametrize("upward, downward", [(45e-3, 30e-3), (30e-3, 45e-3)])
def test_peak_deviation_takes_the_larger_kick(upward, downward):
    # kick up on the clock's rising edge, down on its falling edge
    time = np.arange(0, 101) * 10 * PS
    values = np.full(time.size, 0.9)
    values[20] += upward
    values[70] -= downward
    found = measure.peak_deviation(time, values, 0.0, 1e-9, 0.9)
    print(f"kicks +{upward * 1e3:.0f} and -{downward * 1e3:.0f} mV: peak {found * 1e3:.6f} mV")
    assert found == pytest.approx(45e-3, rel=1e-9)


def test_peak_deviation_at_the_window_ends():
    time = np.arange(0, 101) * 10 * PS
    values = np.full(time.size, 0.9)
    values[20] += 45e-3
    values[50] -= 12e-3

    # stop on the kick's sample, then a quarter of the way up to it
    at_kick = measure.peak_deviation(time, values, time[10], time[20], 0.9)
    partway = measure.peak_deviation(time, values, time[10], time[19] + 2.5 * PS, 0.9)
    print(f"window ending on the kick: {at_kick * 1e3:.6f} mV, a quarter of a sample before: {partway * 1e3:.6f} mV")
    assert at_kick == pytest.approx(45e-3, rel=1e-9)
    assert partway == pytest.approx(45e-3 * 0.25, rel=1e-9)

    # leave the kick just outside
    beside = measure.peak_deviation(time, values, time[21], time[60], 0.9)
    print(f"window starting past the kick: {beside * 1e3:.6f} mV")
    assert beside == pytest.approx(12e-3, rel=1e-9)
