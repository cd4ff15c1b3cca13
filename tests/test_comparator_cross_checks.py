"""Comparator cross-check tests"""

import math
import time

import numpy as np
import pytest
from decks import ROOT, run_module

from snalt import measure
from snalt.benches import balance, clocked, servo, stimulus
from snalt.sizing import spice

PARAMS = ROOT / "build" / "params" / "comparator_sky130.json"

# At the smallest overdrive that the regeneration bench decides, |LP - LN| grows exponentially from the latch's
# balanced point between these two levels, and its time constant there is the latch's own
GROWTH_FROM_V = 1e-3
GROWTH_TO_V = 0.1
LATCH_AGREEMENT = 0.1


def servo_row(offset_mv, servo_mv, clipped=0.0, swing_uv=40.0):
    return servo.compare({"offset_mv": offset_mv, "offset_clipped": clipped},
                         {"servo_mv": servo_mv, "servo_swing_uv": swing_uv})


def balance_figures(lp=0.7503, ln=0.7503):
    """Printed figures of a balanced point: every capacitance 1 fF, the NMOS that drives LN 400 uS of gm, 80 uS of
    gmbs and 20 uS of gds, the input device below it 4 mS of gds, and the PMOS 150 uS of gm and 15 uS of gds."""
    found = {f"{role}_{quantity}": 1e-15 for role in balance.DEVICES for quantity in balance.QUANTITIES}
    found |= {f"{role}_{quantity}": 1e-5 for role in balance.DEVICES for quantity in ("gm", "gds", "gmbs")}
    found |= {"drive_n_gm": 400e-6, "drive_n_gmbs": 80e-6, "drive_n_gds": 20e-6, "input_gds": 4e-3,
              "drive_p_gm": 150e-6, "drive_p_gds": 15e-6}
    return found | {"balance_lp_v": lp, "balance_ln_v": ln}


# Offset servo comparison

@pytest.mark.parametrize("offset_mv, servo_mv", [(1.0, 1.29), (1.29, 1.0), (-5.0, -4.71), (-4.71, -5.0)])
def test_offsets_just_inside_the_tolerance_agree(offset_mv, servo_mv):
    row = servo_row(offset_mv, servo_mv)
    print(f"bench {offset_mv} mV, servo {servo_mv} mV: {row['failure']}")
    assert row["failure"] is None
    assert row["difference_mv"] == pytest.approx(servo_mv - offset_mv)


@pytest.mark.parametrize("offset_mv, servo_mv", [(1.0, 1.31), (1.31, 1.0), (-5.0, -4.69), (-4.69, -5.0)])
def test_offsets_just_past_the_tolerance_disagree(offset_mv, servo_mv):
    row = servo_row(offset_mv, servo_mv)
    print(f"bench {offset_mv} mV, servo {servo_mv} mV: {row['failure']}")
    assert "apart" in row["failure"]


@pytest.mark.parametrize("offset, found, message", [
    ({"offset_mv": math.nan, "offset_clipped": 0.0}, {"servo_mv": 1.0, "servo_swing_uv": 40.0}, "no offset_mv"),
    ({"offset_clipped": 0.0}, {"servo_mv": 1.0, "servo_swing_uv": 40.0}, "no offset_mv"),
    ({"offset_mv": 1.0}, {"servo_mv": 1.0, "servo_swing_uv": 40.0}, "no offset_clipped"),
    ({"offset_mv": 32.0, "offset_clipped": 1.0}, {"servo_mv": 1.0, "servo_swing_uv": 40.0}, "clipped"),
    ({"offset_mv": 1.0, "offset_clipped": 0.0}, {"servo_mv": math.nan, "servo_swing_uv": 40.0}, "no servo_mv"),
    ({"offset_mv": 1.0, "offset_clipped": 0.0}, {"servo_swing_uv": 40.0}, "no servo_mv"),
    ({"offset_mv": 1.0, "offset_clipped": 0.0}, {"servo_mv": 1.0}, "servo_swing_uv"),
    ({"offset_mv": 1.0, "offset_clipped": 0.0}, {"servo_mv": 1.0, "servo_swing_uv": 800.0}, "did not settle")])
def test_missing_or_garbled_offset_figures_fail(offset, found, message):
    row = servo.compare(offset, found)
    print(f"{offset} against {found}: {row['failure']}")
    assert message in row["failure"]


def test_garbled_printed_offset_fails():
    offset = dict(spice.figures("offset_mv = 1.2.3\noffset_clipped = 0\n"))
    found = dict(spice.figures("servo_mv = 1.2\nservo_swing_uv = 40\n"))
    row = servo.compare(offset, found)
    print(f"garbled offset_mv: {row['failure']}")
    assert "no offset_mv" in row["failure"]


def test_gears_reach_the_largest_offset_and_dither_finely():
    """The first gear covers offsets of 12 mV, each later gear at least twice the largest step before it, and the
    last gear dithers by well under 0.1 mV."""
    steps = [step for step, _ in servo.GEARS]
    print(f"gears {[f'{step * 1e3:g} mV x {count}' for step, count in servo.GEARS]}, {servo.cycles()} cycles")
    assert servo.GEARS[0][0] * servo.GEARS[0][1] >= 12e-3
    for (previous, _), (step, count) in zip(servo.GEARS, servo.GEARS[1:]):
        assert step * count >= 2 * previous
    assert steps[-1] <= 0.25e-4
    assert servo.GEARS[-1][1] - servo.AVERAGED_CYCLES >= 2 * steps[-2] / steps[-1]
    points = servo.rate_points(2e-9)
    assert [moment for moment, _ in points] == sorted(moment for moment, _ in points)
    assert points[0] == (0.0, 0.0)
    assert points[-1] == pytest.approx((servo.cycles() * 2e-9, steps[-1]))


def test_servo_command_fails_on_a_disagreeing_seed(monkeypatch, capsys):
    rows = [{"seed": 1, "offset_mv": 1.0, "servo_mv": 1.01, "difference_mv": 0.01, "failure": None},
            {"seed": 2, "offset_mv": 1.0, "servo_mv": 1.5, "difference_mv": 0.5, "failure": "0.500 mV apart"}]
    timed = [row | {"offset_s": 1.0, "servo_s": 10.0} for row in rows]
    monkeypatch.setattr(servo, "cross_check", lambda *args: iter(timed[:1]))
    assert servo.main(["--seed", "1"]) == 0
    monkeypatch.setattr(servo, "cross_check", lambda *args: iter(timed))
    assert servo.main(["--seed", "1", "--seed", "2"]) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert "seed 2:" in printed and "FAIL" in printed


# Balanced point comparison

@pytest.mark.parametrize("ratio", [1.34, 0.66])
def test_tau_just_inside_the_tolerance_agrees(ratio):
    found = balance.compare(ratio * 25e-12, 25e-12)
    print(f"tau {ratio} times C/gm: {found['failure']}")
    assert found["failure"] is None
    assert found["ratio"] == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [1.36, 0.64])
def test_tau_just_past_the_tolerance_disagrees(ratio):
    found = balance.compare(ratio * 25e-12, 25e-12)
    print(f"tau {ratio} times C/gm: {found['failure']}")
    assert "away" in found["failure"]


@pytest.mark.parametrize("fitted, estimated, message", [(math.nan, 25e-12, "no tau"), (25e-12, math.nan, "no C/gm"),
                                                        (25e-12, 0.0, "no C/gm"), (-25e-12, 25e-12, "no tau")])
def test_missing_tau_or_estimate_fails(fitted, estimated, message):
    found = balance.compare(fitted, estimated)
    print(f"tau {fitted}, C/gm {estimated}: {found['failure']}")
    assert message in found["failure"]


def test_estimate_by_hand():
    """Four gates of four capacitances, three drains of three and the four overlaps between LP and LN once more, 1 fF
    each, over (400 - 20) uS degenerated by 4 / (4 + 0.5) plus (150 - 15) uS."""
    found = balance.estimate(balance_figures())
    print(f"C {found['c_f'] * 1e15:.2f} fF, gm {found['gm_s'] * 1e6:.2f} uS, C/gm {found['tau_s'] * 1e12:.3f} ps")
    assert found["c_f"] == pytest.approx(29e-15)
    assert found["gm_s"] == pytest.approx(380e-6 * 4 / 4.5 + 135e-6)
    assert found["tau_s"] == pytest.approx(29e-15 / 472.778e-6, rel=1e-5)


@pytest.mark.parametrize("input_gds, held", [(1.0, 1 / 1.0005), (0.5e-3, 0.5)])
def test_estimate_degeneration_by_the_input_device(input_gds, held):
    """An input device of 1 S leaves the NMOS all but undegenerated, and one of 0.5 mS halves it."""
    found = balance.estimate(balance_figures() | {"input_gds": input_gds})
    print(f"input gds {input_gds * 1e3:g} mS: gm {found['gm_s'] * 1e6:.2f} uS")
    assert found["gm_s"] == pytest.approx(380e-6 * held + 135e-6, rel=1e-5)


def test_estimate_without_a_regenerating_gm_fails():
    with pytest.raises(balance.BalanceError, match="no positive gm") as error:
        balance.estimate(balance_figures() | {"drive_n_gm": 20e-6, "drive_p_gds": 150e-6})
    print(error.value)


@pytest.mark.parametrize("name", ["drive_n_gm", "drive_n_gmbs", "input_gds", "drive_p_gds", "inverter_p_cgg",
                                  "reset_cdd", "balance_ln_v"])
def test_missing_or_garbled_balance_figures_fail(name):
    for value in (None, math.nan):
        found = balance_figures()
        if value is None:
            del found[name]
        else:
            found[name] = value
        with pytest.raises(balance.BalanceError) as error:
            balance.estimate(found)
        print(f"{name} = {value}: {error.value}")
    text = "\n".join(f"{key} = {value!r}" for key, value in balance_figures().items())
    with pytest.raises(balance.BalanceError):
        balance.estimate(dict(spice.figures(text.replace(f"{name} = ", f"{name} = 1e-3x"))))


def test_unbalanced_latch_fails():
    with pytest.raises(balance.BalanceError, match="balanced point"):
        balance.estimate(balance_figures(0.7500, 0.7511))
    print("LP and LN 1.1 mV apart refused")


def test_balance_command_fails_outside_the_tolerance(monkeypatch, capsys):
    result = {"tau_s": 36e-12, "c_over_gm_s": 25e-12, "c_f": 13e-15, "gm_s": 520e-6, "balance_v": 0.75,
              "regeneration_s": 4.0, "balance_s": 0.5}
    monkeypatch.setattr(balance, "cross_check", lambda *args: result | balance.compare(36e-12, 25e-12))
    assert balance.main([]) == 1
    monkeypatch.setattr(balance, "cross_check", lambda *args: result | balance.compare(30e-12, 25e-12))
    assert balance.main([]) == 0

    def missing(*args):
        raise balance.BalanceError("the balance bench printed no drive_n_gm")

    monkeypatch.setattr(balance, "cross_check", missing)
    assert balance.main([]) == 1
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    assert "FAIL" in printed.out and "no drive_n_gm" in printed.err


# Simulated cross-checks on the comparator netlisted from the build's parameter file

@pytest.fixture(scope="module")
def comparator(tmp_path_factory):
    """The SKY130 comparator and its bench decks, netlisted into a folder of their own."""
    if not PARAMS.is_file():
        pytest.fail(f"{PARAMS} is missing, make it with 'make sizing'")
    folder = tmp_path_factory.mktemp("comparator")
    run_module("snalt.comparator_schematics", "sky130", "--params", PARAMS, "--work", folder / "work",
               "--netlist", folder / "netlist", "--benches", folder / "benches")
    return {"benches": folder / "benches", "netlist": folder / "netlist" / "comparator.spice", "params": PARAMS,
            "folder": folder}


def test_offset_against_servo(comparator):
    """The offset bench against an integrating input servo on seeds 1 to 5 at tt, within 0.3 mV."""
    start = time.monotonic()
    rows = []
    for row in servo.cross_check(servo.SEEDS, comparator["folder"] / "servo", comparator["benches"],
                                 comparator["netlist"], comparator["params"]):
        print(servo.line(row), flush=True)
        rows.append(row)
    print(f"offset servo: {len(rows)} seeds in {time.monotonic() - start:.0f} s")
    assert [row["seed"] for row in rows] == list(servo.SEEDS)
    assert all(row["failure"] is None for row in rows)


def test_tau_against_c_over_gm(comparator):
    """The regeneration bench's tau at ss against C/gm at the latch's balanced point, within 35 %."""
    start = time.monotonic()
    result = balance.cross_check(comparator["folder"] / "balance", comparator["benches"], comparator["netlist"],
                                 comparator["params"])
    print(balance.line(result))
    print(f"balance: {time.monotonic() - start:.0f} s")
    assert result["failure"] is None


def growth_time_constant(time_s, lp, ln, start, stop):
    """Time for |LP - LN| to grow from GROWTH_FROM_V to GROWTH_TO_V between start and stop, over ln of their ratio."""
    apart = np.abs(lp - ln)
    moments = []
    for level in (GROWTH_FROM_V, GROWTH_TO_V):
        found = [moment for moment in measure.crossings(time_s, apart, level, rising=True) if start < moment < stop]
        assert found, f"LP and LN never came {level * 1e3:g} mV apart from {start:.9g} to {stop:.9g} s"
        moments.append(found[0])
    return (moments[1] - moments[0]) / math.log(GROWTH_TO_V / GROWTH_FROM_V)


def latch_regeneration(runs, vdd, overdrive):
    """Mean growth time constant of LP - LN in both runs of one overdrive, each from its clock edge to its end."""
    found = []
    for run, time_s, waves in runs:
        if run["overdrive_v"] == overdrive:
            edge = measure.crossings(time_s, waves["clk"], vdd / 2, rising=True)[0]
            found.append(growth_time_constant(time_s, waves["lp"], waves["ln"], edge, time_s[-1]))
    assert len(found) == 2, f"{len(found)} runs at {overdrive * 1e6:.4g} uV, expected one of each sign"
    return sum(found) / len(found)


def test_tau_is_the_latch_regeneration(comparator):
    """The regeneration bench's tau at ss on the schematic against the growth of LP - LN at the smallest overdrive
    that it decides, within a tenth."""
    at = spice.corner("sky130", "ss")
    benches, folder = comparator["benches"], comparator["folder"] / "regeneration"
    description = stimulus.read_description(benches / "regeneration.json")
    deck = "\n".join(["* regeneration bench", *spice.header("sky130", at), (benches / "regeneration.spice").read_text()])
    spice.run("sky130", deck, folder, "regeneration")

    # compare the reported tau with the latch nodes' own growth
    found = clocked.figures(description, folder, at["vdd"])
    smallest = stimulus.overdrives()[int(found["overdrives_decided"]) - 1]
    own = latch_regeneration(clocked.read(description, folder), at["vdd"], smallest)
    print(f"reported tau {found['tau_ps']:.2f} ps, LP - LN grows with {own * 1e12:.2f} ps at {smallest * 1e6:.3g} uV")
    assert abs(found["tau_ps"] * 1e-12 / own - 1) <= LATCH_AGREEMENT
