"""Latch study tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from snalt import measure
from snalt.sizing import latch_study

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1e-9


def liberty(tmp_path, text):
    path = tmp_path / "cells.lib"
    path.write_text(text)
    return path


CELL = """library (test) {
  cell (other_cell) { pin (D) { capacitance : 0.009 ; } }
  cell (sky130_fd_sc_hd__dfxtp_1) {
    pin (CLK) { capacitance : 0.0017 ; }
    pin ("D") {
      capacitance : 0.0016780000;
    }
  }
}
"""


# Liberty reader

def test_flip_flop_capacitance_of_the_kits():
    """The D pins of the installed typical libraries, read by hand from the files: 1.678 fF and 1.54954 fF."""
    for kit, expected in (("sky130", 1.678e-15), ("sg13g2", 1.54954e-15)):
        found = latch_study.flip_flop_capacitance(kit)
        print(f"{kit}: D pin {found * 1e15:.5f} fF, load {latch_study.load_capacitance(kit) * 1e15:.5f} fF")
        assert found == pytest.approx(expected, rel=1e-9)
        assert latch_study.load_capacitance(kit) == pytest.approx(expected + 2e-15, rel=1e-9)


def test_flip_flop_capacitance_reads_its_own_cell(tmp_path):
    """The reader takes pin D of the named cell, not of the cell before it nor another pin of its own."""
    assert latch_study.flip_flop_capacitance("sky130", liberty(tmp_path, CELL)) == pytest.approx(1.678e-15)


@pytest.mark.parametrize("case, text, message", [
    ("no cell", CELL.replace("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfxtp_2"), "no cell sky130_fd_sc_hd__dfxtp_1"),
    ("no pin", CELL.replace('pin ("D")', 'pin ("Q")'), "has no pin D"),
    ("no value", CELL.replace("capacitance : 0.0016780000;", "direction : input;"), "no positive capacitance"),
    ("zero", CELL.replace("0.0016780000", "0.0"), "no positive capacitance"),
    ("garbled", CELL.replace("0.0016780000", "0.00x16"), "no positive capacitance"),
])
def test_flip_flop_capacitance_refuses(case, text, message, tmp_path):
    with pytest.raises(latch_study.StudyError, match=message):
        latch_study.flip_flop_capacitance("sky130", liberty(tmp_path, text))
    print(f"{case}: refused")


def test_flip_flop_capacitance_of_a_missing_file(tmp_path):
    with pytest.raises(latch_study.StudyError, match="the Liberty file can't be read"):
        latch_study.flip_flop_capacitance("sky130", tmp_path / "none.lib")


# Stimulus

def test_pwl_steps_as_the_clock_falls():
    text = latch_study.pwl([-1e-3, 1e-3, -2e-3], PERIOD)
    values = [float(value) for value in text.split()]
    points = list(zip(values[0::2], values[1::2]))
    print(f"points: {points}")
    assert points == [(0.0, -1e-3), (1e-9, -1e-3), (1.02e-9, 1e-3), (2e-9, 1e-3), (2.02e-9, -2e-3), (4e-9, -2e-3)]


def test_levels_alternate_about_the_trip_point():
    levels, signs = latch_study.alternating(30e-6, 1e-3, 4)
    assert signs == [-1, 1, -1, 1]
    assert levels == pytest.approx([-0.97e-3, 1.03e-3, -0.97e-3, 1.03e-3])


def test_overdrives_are_evenly_spaced_in_log():
    found = latch_study.overdrives()
    steps = np.diff(np.log(found))
    print(f"overdrives from {found[0] * 1e3:g} mV to {found[-1] * 1e6:.3g} uV")
    assert found[0] == pytest.approx(10e-3) and len(found) == latch_study.OVERDRIVES
    assert np.allclose(steps, -math.log(math.sqrt(10)), rtol=1e-12)
    levels, signs = latch_study.regeneration_levels(-20e-6)
    assert signs[:3] == [1, -1, 1] and levels[1] == pytest.approx(-20e-6 - 10e-3)


# Reading decisions

def clocked_waves(decided, delays, period=PERIOD, vdd=1.2):
    """CLK rising at the middle of each period, and outputs that flip in each cycle listed in decided, after its
    delay; cycle 0 ends with OUTP low. decided maps a cycle to the sign the outputs take."""
    time = np.arange(0, (len(delays) + 1) * period, 1e-12)
    clock = np.where((time % period) >= period / 2, vdd, 0.0)
    outp = np.zeros_like(time)
    state = -1
    for cycle in range(len(delays)):
        edge = cycle * period + period / 2
        if decided.get(cycle, state) != state:
            state = decided[cycle]
        level = vdd if state > 0 else 0.0
        outp = np.where(time >= edge + delays[cycle], level, outp)
    return time, {"clk": clock, "outp": outp, "outn": vdd - outp}


def test_regeneration_points_stop_at_the_first_wrong_overdrive():
    """Overdrives decided right from the largest down are kept; a wrong one ends the list, even if a smaller one
    decides right again."""
    signs = latch_study.regeneration_levels(0.0)[1]
    delays = [100e-12] + [200e-12 + 10e-12 * cycle for cycle in range(1, len(signs))]
    decided = {cycle: sign for cycle, sign in enumerate(signs)}
    decided[7] = 1
    decided[9] = -1
    time, waves = clocked_waves(decided, delays)
    points = latch_study.regeneration_points(time, waves, 1.2, PERIOD, signs)
    print(f"{len(points)} points: {[round(moment * 1e12, 1) for _, moment in points]} ps")
    assert len(points) == 3
    assert points[0][1] == pytest.approx((210e-12 + 220e-12) / 2, abs=2e-12)


def test_regeneration_points_keep_every_right_overdrive():
    signs = latch_study.regeneration_levels(0.0)[1]
    delays = [100e-12] + [300e-12] * (len(signs) - 1)
    time, waves = clocked_waves(dict(enumerate(signs)), delays)
    assert len(latch_study.regeneration_points(time, waves, 1.2, PERIOD, signs)) == latch_study.OVERDRIVES


# Settling

def settling_file(tmp_path, tau, signal=3e-3, swing=-0.3):
    """A wrdata file of the settling bench whose preamplifier difference settles with time constant tau."""
    time = np.arange(0, 4 * PERIOD, 1e-12)
    start = PERIOD + latch_study.EDGE_S
    difference = np.where(time < start, swing, signal + (swing - signal) * np.exp(-(time - start) / tau))
    columns = {"clk": np.zeros_like(time), "outp": np.zeros_like(time), "outn": np.zeros_like(time),
               "ivdd": np.zeros_like(time), "ivbias": np.zeros_like(time), "pp": 0.8 + difference / 2,
               "pn": 0.8 - difference / 2}
    path = tmp_path / "settling.txt"
    np.savetxt(path, np.column_stack([value for column in columns.values() for value in (time, column)]))
    return path


class FakeAttempt:
    kit, name, period = "sg13g2", "fake", PERIOD

    def __init__(self, path):
        self.path = path

    def clocked(self, bench, corner, trip):
        return self.path


def test_settling_recovers_a_known_time_constant(tmp_path):
    """A hand case: 60 ps settling from -0.3 V to 3 mV over 480 ps leaves 3.03 * exp(-8) = 1.02 mV unsettled."""
    found = latch_study.settling(FakeAttempt(settling_file(tmp_path, 60e-12)), "ss")
    expected = 0.303 * math.exp(-480 / 60) / 3e-3
    print(f"tau {found['tau_s'] * 1e12:.2f} ps, residue {found['residue']:.4f} (hand {expected:.4f})")
    assert found["tau_s"] == pytest.approx(60e-12, rel=1e-3)
    assert found["residue"] == pytest.approx(expected, rel=1e-3)


def test_settling_refuses_outputs_that_move_away(tmp_path):
    with pytest.raises(latch_study.StudyError, match="did not settle"):
        latch_study.settling(FakeAttempt(settling_file(tmp_path, 60e-12, signal=-3e-3)), "ss")


def test_settling_of_a_garbled_file(tmp_path):
    path = tmp_path / "settling.txt"
    path.write_text("0 1 0 1\n1e-9 x 1e-9 2\n")
    with pytest.raises(measure.MeasureError):
        latch_study.settling(FakeAttempt(path), "ss")


# Offset summary and parameter files

def test_offset_summary_of_known_samples():
    samples = [{"offset_v": value * 1e-3, "clipped": value > 100} for value in (-2.0, 0.0, 2.0, 4.0, 128.0)]
    found = latch_study.offset_summary(samples)
    expected = np.std([-2.0, 0.0, 2.0, 4.0, 128.0], ddof=1)
    print(f"sigma {found['sigma_mv']:.3f} mV (numpy {expected:.3f}), {found['clipped']} clipped")
    assert found["sigma_mv"] == pytest.approx(expected) and found["mean_mv"] == pytest.approx(26.4)
    assert found["clipped"] == 1 and found["samples"] == 5
    with pytest.raises(latch_study.StudyError, match="at least 2 samples"):
        latch_study.offset_summary(samples[:1])


def test_preamplifier_values_need_every_field():
    with pytest.raises(latch_study.StudyError, match="lacks a preamplifier field"):
        latch_study.preamplifier_values({"kit": "sky130", "input_pair": {}})


def test_missing_parameter_file(tmp_path):
    with pytest.raises(latch_study.StudyError, match="no comparator parameters"):
        latch_study.load_sized("sky130", tmp_path / "none.json")
    path = tmp_path / "garbled.json"
    path.write_text("{not json")
    with pytest.raises(latch_study.StudyError, match="not a readable parameter file"):
        latch_study.load_sized("sky130", path)


# Simulated checks of the chosen form on SKY130

@pytest.fixture(scope="module")
def chosen_sky130(tmp_path_factory):
    """The chosen attempt on SKY130, netlisted behind the preamplifier of the build."""
    sized = latch_study.load_sized("sky130")
    return latch_study.Attempt("sky130", latch_study.CHOSEN, sized, tmp_path_factory.mktemp("chosen_sky130"))


def test_tau_against_c_over_gm(chosen_sky130):
    """The fitted tau at ss against C/gm at the latch's balanced point, with the factor 1 of cross-coupled inverters;
    they must agree within 35 %."""
    after_p, after_n = chosen_sky130.trip("ss")
    fitted = latch_study.regeneration(chosen_sky130, "ss", (after_p + after_n) / 2)["tau_s"]
    estimate = latch_study.balance(chosen_sky130, "ss")
    print(f"fitted tau {fitted * 1e12:.1f} ps; C/gm {estimate['c_f'] * 1e15:.2f} fF / {estimate['gm_s'] * 1e6:.0f} uS "
          f"= {estimate['tau_s'] * 1e12:.1f} ps at {estimate['balance_v']:.3f} V")
    assert abs(fitted / estimate["tau_s"] - 1) <= 0.35


def test_latch_offset_against_direct_decisions(chosen_sky130):
    """A second simulation of one latch offset: at the searched offset plus and minus two steps of the search, the
    latch must decide OUTP and OUTN, which a swapped sense or a wrong input scale would break."""
    samples = latch_study.latch_offsets(chosen_sky130, ["tt"], 1, 1)["tt"]
    offset = samples[0]["offset_v"]
    step = 2 * latch_study.OFFSET_RANGE_V / 2 ** latch_study.OFFSET_STEPS
    deck = chosen_sky130.decks["latch_offset"]
    decided = {}
    for side in (1, -1):
        near = offset + side * 2 * step
        low, high = (near, near + 1e-3) if side > 0 else (near - 1e-3, near)
        text = deck.replace(f"let low = -{latch_study.spice_number(latch_study.OFFSET_RANGE_V)}", f"let low = {low!r}")
        text = text.replace(f"let high = {latch_study.spice_number(latch_study.OFFSET_RANGE_V)}", f"let high = {high!r}")
        assert text != deck
        lines = chosen_sky130.header("tt", "direct decision", {"cm_pre": chosen_sky130.sized["output_cm_v"]["tt"]},
                                     latch_study.OFFSET_FIRST_SEED)
        stdout = latch_study.spice.run("sky130", "\n".join([*lines, text]),
                                       chosen_sky130.folder / "runs" / "direct" / str(side))
        found = dict(latch_study.spice.figures(stdout))["latch_offset_mv"] * 1e-3
        decided[side] = found
        print(f"offset {offset * 1e3:.3f} mV; a search from {low * 1e3:.3f} to {high * 1e3:.3f} mV "
              f"ends at {found * 1e3:.4f} mV")
    # a search in a 1 mV window wholly on one side of the offset decides the same way at every step, so it ends at
    # the window's edge nearest the offset; a swapped sense would end it at the far edge
    assert decided[1] == pytest.approx(offset + 2 * step, abs=2e-6)
    assert decided[-1] == pytest.approx(offset - 2 * step, abs=2e-6)


def test_printed_line_names_what_failed():
    """A bench the design fails prints 'none' with its reason; one that was not asked for prints nothing."""
    result = {"kit": "sg13g2", "attempt": "strongarm_saff", "corner": "ss", "delay_ps": 609.14, "current_ua": 247.2,
              "hysteresis_uv": 393.55, "regeneration": "no decision: only 2 overdrives decided right"}
    text = latch_study.line(result, ["delay", "regeneration", "supply"])
    print(text)
    assert text == ("sg13g2 strongarm_saff ss: delay_ps=609.1 tau_ps=none current_ua=247.2 hysteresis_uv=393.6 "
                    "(regeneration: no decision: only 2 overdrives decided right)")
    assert "kickback" not in text


class FakeTrip:
    """Stands in for an attempt whose trip bench printed the given figures."""
    kit, name = "sky130", "fake"

    def __init__(self, stdout):
        self.stdout = stdout

    def run(self, bench, corner, parameters=None):
        return None, self.stdout


def test_trip_point_at_the_end_of_its_range():
    """A trip point at the end of the search's range is no decision; one just inside it is a figure."""
    end = latch_study.TRIP_RANGE_V * 1e6 * (1 - 2 ** (1 - latch_study.TRIP_STEPS))
    for value, decided in ((end * (1 - 1e-6), True), (end, False), (-end, False)):
        fake = FakeTrip(f"trip_after_p_uv = {value!r}\ntrip_after_n_uv = 1.5\n")
        if decided:
            after_p, after_n = latch_study.Attempt.trip(fake, "ss")
            assert after_p == pytest.approx(value * 1e-6) and after_n == pytest.approx(1.5e-6)
        else:
            with pytest.raises(latch_study.NoDecision, match="end of its"):
                latch_study.Attempt.trip(fake, "ss")
    print(f"trip points refused from {end:.1f} uV")


def test_trip_bench_without_its_figures():
    for stdout in ("trip_after_p_uv = 3.0\n", "trip_after_p_uv = 3.0\ntrip_after_n_uv = x1\n"):
        with pytest.raises(latch_study.StudyError, match="printed no trip_after_n_uv"):
            latch_study.Attempt.trip(FakeTrip(stdout), "ss")


def kickback_file(tmp_path, spikes):
    """A wrdata file of the kickback bench with flat inputs and a spike of INP above SP at each (time, size)."""
    time = np.arange(0, 2 * latch_study.KICK_CYCLES * PERIOD + PERIOD, 1e-12)
    deviation = np.zeros_like(time)
    for moment, size in spikes:
        deviation = np.where(np.abs(time - moment) < 5e-12, size, deviation)
    flat = np.zeros_like(time)
    columns = [flat, flat, flat, 0.6 + deviation, np.full_like(time, 0.6), np.full_like(time, 0.6),
               np.full_like(time, 0.6)]
    path = tmp_path / "kickback.txt"
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))
    return path


def test_kickback_counts_the_flip_and_skips_the_source_step(tmp_path):
    """A kick at the clock edge of the period in which the decision flips is counted; the 2 kOhm source's own step,
    before that edge, is not, and a later kick larger than both is the figure."""
    step = latch_study.KICK_CYCLES * PERIOD
    flip = (latch_study.KICK_CYCLES + 0.5) * PERIOD + 20e-12
    found = latch_study.kickback(FakeAttempt(kickback_file(tmp_path, [(step + 10e-12, 5e-3), (flip, 2e-3)])), "ss", 0.0)
    print(f"kick at the flip 2 mV, source step 5 mV: {found * 1e3:.3f} mV")
    assert found == pytest.approx(2e-3)
    found = latch_study.kickback(FakeAttempt(kickback_file(tmp_path, [(flip, 2e-3), (2 * PERIOD, 3e-3)])), "ss", 0.0)
    assert found == pytest.approx(3e-3)


@pytest.mark.xfail(raises=AssertionError, strict=True,
                   reason="after the 800 mV input that the flash quantizer's outer comparators can see, the SKY130 "
                          "preamplifier is still far from the next 1 mV when the latch evaluates at ss; a 400 mV "
                          "input already leaves 1.73 of the signal, a wrong decision")
def test_settling_after_the_largest_input(chosen_sky130):
    found = latch_study.settling(chosen_sky130, "ss", "settling_largest")
    print(f"residue {found['residue']:.3f} after {latch_study.LARGEST_INPUT_V * 1e3:g} mV, swing "
          f"{found['swing_v'] * 1e3:.0f} mV")
    assert found["residue"] <= 0.5


def test_trip_point_against_direct_decisions(chosen_sky130):
    """A second simulation of the trip points: a search held in a 200 uV window wholly on one side of the searched trip
    point decides the same way at every step and ends at the window's near edge, after a decision of each sign."""
    after_p, after_n = chosen_sky130.trip("tt")
    deck = chosen_sky130.decks["trip"]
    limit = latch_study.spice_number(latch_study.TRIP_RANGE_V)
    assert f"let low = -{limit}" in deck and f"let high = {limit}" in deck
    for side in (1, -1):
        # both searches of the bench in one window, so each trip point is checked against its own history
        centre = (after_p + after_n) / 2
        gap = abs(after_p - after_n) / 2 + 20e-6
        low, high = (centre + gap, centre + gap + 200e-6) if side > 0 else (centre - gap - 200e-6, centre - gap)
        text = deck.replace(f"let low = -{limit}", f"let low = {low!r}").replace(f"let high = {limit}",
                                                                                 f"let high = {high!r}")
        lines = chosen_sky130.header("tt", f"direct trip {side}")
        stdout = latch_study.spice.run("sky130", "\n".join([*lines, text]),
                                       chosen_sky130.folder / "runs" / "direct_trip" / str(side))
        found = dict(latch_study.spice.figures(stdout))
        near = low if side > 0 else high
        print(f"trip points {after_p * 1e6:.1f} and {after_n * 1e6:.1f} uV; window {low * 1e6:.1f} to "
              f"{high * 1e6:.1f} uV ends at {found['trip_after_p_uv']:.2f} and {found['trip_after_n_uv']:.2f} uV")
        assert found["trip_after_p_uv"] == pytest.approx(near * 1e6, abs=0.5)
        assert found["trip_after_n_uv"] == pytest.approx(near * 1e6, abs=0.5)


def test_tail_current_against_the_load_drops(chosen_sky130):
    """A hand check of the bias bench: in reset with equal inputs the tail current flows through both loads, so it
    equals twice the drop across one load over its resistance at tt, within 3 %."""
    found = latch_study.bias(chosen_sky130, "tt")
    ohms = chosen_sky130.sized["load"]["ohms"]["tt"]
    vdd = latch_study.corner_of("sky130", "tt")["vdd"]
    hand = 2 * (vdd - found["output_cm_v"]) / ohms * 1e6
    print(f"tail {found['tail_ua']:.2f} uA from the device, {hand:.2f} uA from the loads ({ohms:.0f} ohm each)")
    assert found["tail_ua"] == pytest.approx(hand, rel=0.03)


class FakeBalance:
    """Stands in for an attempt whose balanced-point bench printed the given figures."""
    kit, name, sized = "sky130", "fake", {"output_cm_v": {"ss": 1.3}}
    decks = {"balance": ""}

    def __init__(self, stdout):
        self.stdout = stdout

    def run(self, bench, corner, parameters=None):
        return None, self.stdout


def balance_text(lp, ln):
    lines = [f"{role}_{quantity} = 1e-15" for role in latch_study.BALANCE_DEVICES
             for quantity in latch_study.BALANCE_QUANTITIES]
    lines += [f"balance_lp_v = {lp}" if lp is not None else "", f"balance_ln_v = {ln}" if ln is not None else ""]
    return "\n".join(lines) + "\n"


def test_balance_refuses_an_unbalanced_or_missing_point():
    """The latch nodes must sit within 1 mV of each other; a node voltage the bench did not print is no balance."""
    found = latch_study.balance(FakeBalance(balance_text(0.7505, 0.7510)), "ss")
    assert found["balance_v"] == pytest.approx(0.7510)
    for lp, ln in ((0.7500, 0.7511), (None, 0.75), (0.75, None), ("x", 0.75)):
        with pytest.raises(latch_study.StudyError, match="balanced point"):
            latch_study.balance(FakeBalance(balance_text(lp, ln)), "ss")
    print("unbalanced and missing node voltages refused")
