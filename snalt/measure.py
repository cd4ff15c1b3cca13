"""Waveform measurements of the comparator benches"""

import math
import re
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Largest spread of the steps in ln(overdrive) of a regeneration sweep, as a fraction of the smallest step
LOG_SPACING = 0.01


class MeasureError(RuntimeError):
    pass


def read_wrdata(path, names):
    """Time and the named vectors of an ngspice wrdata file, which holds a time and a value column per vector."""
    path = Path(path)
    names = list(names)
    if not names:
        raise MeasureError(f"{path}: no vectors named to read")

    # read the rows
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: the waveform file is missing") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: the waveform file is not text") from None
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} columns, expected {2 * len(names)} "
                               f"for {' '.join(names)}")
        garbled = [field for field in fields if not re.fullmatch(NUMBER, field)]
        if garbled:
            raise MeasureError(f"{path}: line {number} holds '{garbled[0]}', which is not a finite number")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path}: {'holds a single time point' if rows else 'is empty'}, at least 2 are needed")

    # check the numbers
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value overflows to infinity")
    time = table[:, 0]
    for index, name in enumerate(names[1:], 1):
        if not np.array_equal(table[:, 2 * index], time):
            raise MeasureError(f"{path}: the time column of {name} differs from that of {names[0]}")
    stalled = np.flatnonzero(np.diff(time) <= 0)
    if stalled.size:
        raise MeasureError(f"{path}: time does not increase after {time[stalled[0]]:.9g} s")

    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def samples(time, **columns):
    """Float arrays of one waveform, checked for equal lengths, finite values and increasing time."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError(f"a waveform needs at least 2 time points, got {time.size}")
    if not np.all(np.isfinite(time)):
        raise MeasureError("the time holds a NaN or an infinite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the time does not increase")

    # check the columns
    found = [time]
    for name, values in columns.items():
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise MeasureError(f"{name} has {values.size} values for {time.size} time points")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} holds a NaN or an infinite value")
        found.append(values)
    return found


def crossings(time, values, level, rising=None):
    """Times at which the values cross the level, interpolated linearly; rising=True or False keeps one direction."""
    time, values = samples(time, values=values)
    if not math.isfinite(level):
        raise MeasureError(f"the crossing level must be finite, got {level}")
    offset = values - level

    # Skip samples exactly at the level, so that a waveform touching the level and turning back makes no crossing
    away = np.flatnonzero(offset != 0)
    sides = np.sign(offset[away])
    before = away[np.flatnonzero(sides[:-1] != sides[1:])]

    # Interpolate back from the sample after each crossing, so that a sample exactly at the level keeps its time
    after = before + 1
    found = time[after] - (time[after] - time[before]) * offset[after] / (offset[after] - offset[before])
    if rising is not None:
        found = found[(offset[before] < 0) == rising]
    return [float(value) for value in found]


def decisions(time, clock, outp, outn, vdd, period, expected):
    """One decision for each cycle of expected ({cycle: +1 or -1}, the sign of the input in that cycle).

    A cycle is read from its clock edge, the rising crossing of vdd/2, up to the next edge or the end of the data.
    An output crossing exactly at the next edge belongs to the next cycle. Times are from the cycle's clock edge,
    and a wrong decision is reported with right set to False.
    """
    time, clock, outp, outn = samples(time, clock=clock, outp=outp, outn=outn)
    if not vdd > 0 or not period > 0:
        raise MeasureError(f"vdd and the clock period must be positive, got {vdd} V and {period} s")
    if not expected:
        raise MeasureError("no cycles to read")

    # find edges and crossings
    half = vdd / 2
    edges = np.array(crossings(time, clock, half, rising=True))
    moves = {name: (np.array(crossings(time, values, half, rising=True)),
                    np.array(crossings(time, values, half, rising=False)))
             for name, values in (("OUTP", outp), ("OUTN", outn))}

    found = []
    for cycle, sign in expected.items():
        if sign not in (1, -1):
            raise MeasureError(f"cycle {cycle}: the expected sign must be +1 or -1, got {sign}")

        # take the clock edge
        start, stop = cycle * period, (cycle + 1) * period
        matching = edges[(edges >= start) & (edges < stop)]
        if matching.size != 1:
            raise MeasureError(f"cycle {cycle}: the clock rises {matching.size} times from {start:.9g} "
                               f"to {stop:.9g} s, expected once")
        edge = matching[0]
        following = edges[edges > edge]
        end = following[0] if following.size else time[-1]

        # read both outputs
        delays, upward = {}, {}
        for name, (rises, falls) in moves.items():
            up = rises[(rises >= edge) & (rises < end)]
            down = falls[(falls >= edge) & (falls < end)]
            if up.size + down.size != 1:
                raise MeasureError(f"cycle {cycle}: {name} crosses vdd/2 {up.size + down.size} times from "
                                   f"{edge:.9g} to {end:.9g} s, expected once")
            delays[name] = float(np.concatenate([up, down])[0] - edge)
            upward[name] = bool(up.size)
        if upward["OUTP"] == upward["OUTN"]:
            direction = "rise" if upward["OUTP"] else "fall"
            raise MeasureError(f"cycle {cycle}: OUTP and OUTN both {direction}, which leaves the cycle undecided")

        found.append({"cycle": cycle, "clock_s": float(edge), "outp_s": delays["OUTP"], "outn_s": delays["OUTN"],
                      "later_s": max(delays.values()), "right": (1 if upward["OUTP"] else -1) == sign})
    return found


def worst_delay(found):
    """Largest decision time of the decisions, each of which must be right."""
    if not found:
        raise MeasureError("no decisions to take the worst delay of")
    for decision in found:
        if not decision["right"]:
            raise MeasureError(f"cycle {decision['cycle']}: the comparator decided wrongly")
    return max(decision["later_s"] for decision in found)


def slope(x, y):
    """Least-squares slope of y against x."""
    centred = x - x.mean()
    return float(np.sum(centred * (y - y.mean())) / np.sum(centred**2))


def tau_fit(overdrives, times, tolerance=0.25, least=3):
    """Regeneration time constant from decision times against the log of the overdrive, t = tau ln(Vf / (A v)).

    The fit spans the longest run of points whose local slopes lie within the relative tolerance of the run's
    fitted slope, the one at larger overdrives where two are equally long.
    """
    overdrives = np.asarray(overdrives, dtype=float)
    times = np.asarray(times, dtype=float)
    if least < 2:
        raise MeasureError(f"a fit needs at least 2 points, got least={least}")
    if overdrives.ndim != 1 or overdrives.shape != times.shape:
        raise MeasureError(f"{overdrives.size} overdrives for {times.size} decision times")
    if overdrives.size < least:
        raise MeasureError(f"{overdrives.size} overdrives, at least {least} are needed")
    if not np.all(np.isfinite(overdrives)) or not np.all(np.isfinite(times)):
        raise MeasureError("the overdrives or decision times hold a NaN or an infinite value")
    if np.any(overdrives <= 0):
        raise MeasureError(f"every overdrive must be positive, got {overdrives.min():.6g} V")
    if np.any(np.diff(overdrives) >= 0):
        raise MeasureError("the overdrives must decrease from each to the next")

    # check the spacing in ln(v)
    x = -np.log(overdrives)
    steps = np.diff(x)
    if steps.max() / steps.min() - 1 > LOG_SPACING:
        raise MeasureError(f"the steps in ln(overdrive) run from {steps.min():.6f} to {steps.max():.6f}, "
                           f"more than {LOG_SPACING:.0%} apart")
    slopes = np.diff(times) / steps

    # search longest runs first
    for size in range(overdrives.size, least - 1, -1):
        for first in range(overdrives.size - size + 1):
            last = first + size - 1
            fitted = slope(x[first:last + 1], times[first:last + 1])
            if np.all(np.abs(slopes[first:last] - fitted) <= tolerance * abs(fitted)):
                if fitted <= 0:
                    raise MeasureError(f"the fit from overdrive {first} to {last} gives tau = {fitted:.6g} s, "
                                       f"which is not positive")
                return {"tau_s": fitted, "first": first, "last": last, "slopes_s": [float(value) for value in slopes]}
    raise MeasureError(f"no {least} neighbouring points have local slopes within {tolerance:.0%} of their fit")


def window(time, values, start, stop, name):
    """The samples from start to stop, with values interpolated at both ends."""
    time, values = samples(time, **{name: values})
    if not start < stop:
        raise MeasureError(f"the window must start before it stops, got {start:.9g} to {stop:.9g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:.9g} to {stop:.9g} s lies outside the data, "
                           f"{time[0]:.9g} to {time[-1]:.9g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"the window {start:.9g} to {stop:.9g} s holds {np.count_nonzero(inside)} samples, "
                           f"at least 3 are needed")

    # add the interpolated ends
    within = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return np.concatenate([[start], time[within], [stop]]), np.concatenate([[ends[0]], values[within], [ends[1]]])


def average_current(time, current, start, stop):
    """Trapezoidal average of the current from start to stop, with the sign it is given."""
    time, current = window(time, current, start, stop, "the current")
    return float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(time)) / (stop - start))


def peak_deviation(time, values, start, stop, reference):
    """Largest distance of the values from the reference between start and stop."""
    if not math.isfinite(reference):
        raise MeasureError(f"the reference must be finite, got {reference}")
    time, values = window(time, values, start, stop, "the waveform")
    return float(np.max(np.abs(values - reference)))
