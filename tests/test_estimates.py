"""Hand estimate tests"""

import json
import math
import time

import pytest
from decks import ROOT, run_module

from snalt.benches import balance, estimates, stimulus
from snalt.sizing import spice

PARAMS = ROOT / "build" / "params" / "comparator_sky130.json"
VDD = 1.8
CLOCK_HZ = 500e6
CLOAD = 3e-15
FS = 1e-15
PS = 1e-12

# Devices whose gates sit on CLK, PP, PN or IBIAS, which the supply count leaves out
UNCOUNTED_GATES = {"xmt", "xbias.xmd", "x1.xmp1", "x1.xmn1", "x2.xmi1", "x2.xmi2"}


def synthetic_points(lp=0.0, ln=VDD):
    """Operating points in which every capacitance quantity of every device is 1 fF, the preamplifier's tail carries
    70 uA and the IBIAS branch 10 uA, S resets to 1.3 V, the balanced point is 0.8 V and |V_TP| 0.6 V."""
    points = {}
    for phase in estimates.PHASES:
        for device in estimates.KINDS:
            for quantity in estimates.QUANTITIES:
                points[phase, device, quantity] = 1 * FS
            points[phase, device, "id"] = 0.0
        points |= {(phase, "lp"): VDD, (phase, "ln"): VDD, (phase, "s"): 0.0, (phase, "pp"): 1.5, (phase, "pn"): 1.5}
    points |= {("reset", "xmt", "id"): 70e-6, ("reset", "xbias.xmd", "id"): 10e-6, ("reset", "s"): 1.3,
               ("balance", "ln"): 0.8, ("balance", "lp"): 0.8, ("balance", "x2.xmx1", "vth"): -0.6,
               ("decided", "lp"): lp, ("decided", "ln"): ln}
    return points


def printed(points):
    """The points as the operating-point deck prints them."""
    found = {}
    for key, value in points.items():
        if len(key) == 3:
            found[f"{key[0]}_{estimates.label(key[1])}_{key[2]}"] = value
        else:
            found[f"{key[0]}_{key[1]}_v"] = value
    return found


def balance_figures():
    """Printed figures of a balanced point: every device 10 fF of each capacitance, 10 mS of gm and neither gds nor
    gmbs, but for the input device's gds of 10 mS, so that C/gm is 290 fF over 10 mS x 0.5 + 10 mS."""
    found = {f"{role}_{quantity}": {"gm": 1e-2, "gds": 0.0, "gmbs": 0.0}.get(quantity, 10 * FS)
             for role in balance.DEVICES for quantity in balance.QUANTITIES}
    return found | {"input_gds": 1e-2, "balance_lp_v": 0.8, "balance_ln_v": 0.8}


def replica_figures():
    found = {"stack_start_id": 1e-3, "stack_middle_id": 0.5e-3, "stack_end_id": 0.25e-3,
             "stack_middle_gm_over_id": 2.0, "buffer_s": 50 * PS}
    return found | {f"on_{name.lower()}": 200e-6 for name, _ in estimates.OUTPUT_GATES}


def synthetic_result(supply_ua, delay_ps):
    supply = estimates.supply_estimate(synthetic_points(), VDD, CLOCK_HZ, CLOAD)
    delay = estimates.delay_estimate(synthetic_points(), balance_figures(), replica_figures(), VDD, 4.5, CLOAD)
    supply |= {"measured_ua": supply_ua, "bench_s": 5.0}
    supply |= estimates.compare(supply_ua, supply["estimate_ua"], estimates.SUPPLY_TOLERANCE)
    delay |= {"measured_ps": delay_ps, "bench_s": 4.0}
    delay |= estimates.compare(delay_ps, delay["estimate_ps"], estimates.DELAY_TOLERANCE)
    return {"corner": "tt", "estimate_s": 2.0, "supply": supply, "delay": delay}


# Comparison

@pytest.mark.parametrize("tolerance", [estimates.SUPPLY_TOLERANCE, estimates.DELAY_TOLERANCE])
@pytest.mark.parametrize("side", [1, -1])
def test_estimate_just_inside_the_tolerance_agrees(tolerance, side):
    ratio = 1 + side * (tolerance - 0.01)
    found = estimates.compare(200.0, ratio * 200.0, tolerance)
    print(f"estimate {ratio:.2f} times the bench within {tolerance:.0%}: {found['failure']}")
    assert found["failure"] is None
    assert found["ratio"] == pytest.approx(ratio)


@pytest.mark.parametrize("tolerance", [estimates.SUPPLY_TOLERANCE, estimates.DELAY_TOLERANCE])
@pytest.mark.parametrize("side", [1, -1])
def test_estimate_just_past_the_tolerance_disagrees(tolerance, side):
    ratio = 1 + side * (tolerance + 0.01)
    found = estimates.compare(200.0, ratio * 200.0, tolerance)
    print(f"estimate {ratio:.2f} times the bench within {tolerance:.0%}: {found['failure']}")
    assert "away" in found["failure"]


@pytest.mark.parametrize("measured, estimated, message", [
    (math.nan, 200.0, "bench gave no figure"), (None, 200.0, "bench gave no figure"),
    (0.0, 200.0, "bench gave no figure"), (-200.0, 200.0, "bench gave no figure"),
    (200.0, math.nan, "estimate gave no figure"), (200.0, 0.0, "estimate gave no figure"),
    (200.0, -200.0, "estimate gave no figure")])
def test_missing_or_garbled_figure_fails(measured, estimated, message):
    found = estimates.compare(measured, estimated, estimates.DELAY_TOLERANCE)
    print(f"bench {measured}, estimate {estimated}: {found['failure']}")
    assert message in found["failure"]


def test_garbled_bench_figure_fails():
    measured = dict(spice.figures("delay_ps = 254.7.1\n")).get("delay_ps")
    found = estimates.compare(measured, 200.0, estimates.DELAY_TOLERANCE)
    print(f"garbled delay_ps: {found['failure']}")
    assert "bench gave no figure" in found["failure"]


# Operating points and the node count

@pytest.mark.parametrize("name", ["reset_xmt_id", "decided_x3_xmdp1_capbd", "balance_x2_xmx1_vth", "reset_s_v"])
def test_missing_or_garbled_operating_point_fails(name):
    for value in (None, math.nan):
        found = printed(synthetic_points())
        if value is None:
            del found[name]
        else:
            found[name] = value
        with pytest.raises(estimates.EstimateError, match=name) as error:
            estimates.read_points(found, VDD)
        print(f"{name} = {value}: {error.value}")


def test_undecided_copy_fails():
    with pytest.raises(estimates.EstimateError, match="no decision"):
        estimates.read_points(printed(synthetic_points(lp=0.80, ln=0.81)), VDD)
    print("latch nodes 10 mV apart at the decided point refused")


def test_every_drain_and_gate_is_counted_once():
    """Every device of the clock buffer, latch and output stage has its drain on exactly one counted node, and every
    gate is counted once except those on CLK, PP, PN and IBIAS."""
    drains, gates = [], []
    for row in estimates.SWITCHED:
        for net in row.nets:
            drains += net.drains
            gates += net.gates
    devices = [device for device in estimates.KINDS if device not in ("xmt", "xbias.xmd")]
    print(f"{len(drains)} drains and {len(gates)} gates on {len(estimates.SWITCHED)} rows")
    assert sorted(drains) == sorted(devices)
    assert sorted(gates) == sorted(set(estimates.KINDS) - UNCOUNTED_GATES)


def test_supply_is_static_plus_f_c_v_of_each_node():
    """With 1 fF of each capacitance, a gate counts 4 fF and a drain or source 2 fF. CLKB 12 fF, CLKI 24, SBP 16,
    SP 8 and OUTP 16 plus 3 fF of load swing VDD once, X1 and X2 6 fF each swing VDD, S 6 fF swings its reset 1.3 V,
    and LN and LP 22 fF swing VDD and 1.0 V: 233.2 fC a cycle, 116.6 uA at 500 MHz, over 80 uA of static current."""
    found = estimates.supply_estimate(synthetic_points(), VDD, CLOCK_HZ, CLOAD)
    shown = found | {"measured_ua": 200.0} | estimates.compare(200.0, found["estimate_ua"], estimates.SUPPLY_TOLERANCE)
    for line in estimates.supply_lines("synthetic", shown):
        print(line)
    assert sum(found["static_a"].values()) == pytest.approx(80e-6)
    assert found["dynamic_a"] == pytest.approx(233.2 * FS * CLOCK_HZ)
    assert found["estimate_ua"] == pytest.approx(196.6)


def test_delay_terms_follow_the_hand_formulas():
    """C_X 6 fF, C_L 22 fF and |V_TP| 0.6 V give 24 fC, at 1, 0.5 and 0.25 mA through the fall 52 ps. gm/Id 2 /V
    gives an integration gain of 2 x 24 / 22, so the latch starts from 9.82 mV and takes tau ln(0.9 V / 9.82 mV) with
    tau 290 fF / 15 mS. Each output gate is C x 0.9 V / 200 uA for 16, 8 and 19 fF."""
    found = estimates.delay_estimate(synthetic_points(), balance_figures(), replica_figures(), VDD, 4.5, CLOAD)
    shown = found | {"measured_ps": 300.0} | estimates.compare(300.0, found["estimate_ps"], estimates.DELAY_TOLERANCE)
    for line in estimates.delay_lines("synthetic", shown):
        print(line)
    terms = found["terms"]
    assert found["charge_c"] == pytest.approx(24 * FS)
    assert terms["fall_s"] == pytest.approx(52 * PS)
    assert found["initial_v"] == pytest.approx(4.5e-3 * 2 * 24 / 22)
    assert found["tau_s"] == pytest.approx(290 * FS / 15e-3)
    assert terms["regeneration_s"] == pytest.approx(290 * FS / 15e-3 * math.log(0.9 / (4.5e-3 * 2 * 24 / 22)))
    assert terms["output_s"] == pytest.approx((16 + 8 + 19) * FS * 0.9 / 200e-6)
    assert found["estimate_ps"] == pytest.approx(sum(terms.values()) / PS)


def test_missing_replica_figure_fails():
    for name in ("stack_end_id", "buffer_s", "on_sp"):
        replica = replica_figures()
        del replica[name]
        with pytest.raises(estimates.EstimateError, match=name) as error:
            estimates.delay_estimate(synthetic_points(), balance_figures(), replica, VDD, 4.5, CLOAD)
        print(f"without {name}: {error.value}")


def test_command_fails_outside_the_tolerance_or_on_a_missing_figure(monkeypatch, capsys):
    inside = synthetic_result(200.0, 300.0)
    assert inside["supply"]["failure"] is None and inside["delay"]["failure"] is None
    monkeypatch.setattr(estimates, "cross_check", lambda *args: iter([inside]))
    assert estimates.main([]) == 0
    monkeypatch.setattr(estimates, "cross_check", lambda *args: iter([synthetic_result(200.0, 700.0)]))
    assert estimates.main([]) == 1
    monkeypatch.setattr(estimates, "cross_check", lambda *args: iter([synthetic_result(math.nan, 300.0)]))
    assert estimates.main([]) == 1

    def missing(*args):
        raise estimates.EstimateError("the run printed no reset_xmt_id")

    monkeypatch.setattr(estimates, "cross_check", missing)
    assert estimates.main([]) == 1
    output = capsys.readouterr()
    print(output.out + output.err)
    assert "FAIL" in output.out and "bench gave no figure" in output.out and "no reset_xmt_id" in output.err


# Simulated estimates on the comparator netlisted from the build's parameter file

@pytest.fixture(scope="module")
def comparator(tmp_path_factory):
    """The SKY130 comparator and its bench decks, netlisted into a folder of their own."""
    if not PARAMS.is_file():
        pytest.fail(f"{PARAMS} is missing, make it with 'make sizing'")
    folder = tmp_path_factory.mktemp("estimates")
    run_module("snalt.comparator_schematics", "sky130", "--params", PARAMS, "--work", folder / "work",
               "--netlist", folder / "netlist", "--benches", folder / "benches")
    cload = float(stimulus.read_description(folder / "benches" / "delay.json")["cload_f"])
    return {"benches": folder / "benches", "netlist": folder / "netlist" / "comparator.spice",
            "sized": json.loads(PARAMS.read_text()), "cload": cload, "folder": folder}


@pytest.mark.simulation
def test_supply_current_against_its_estimate_at_tt(comparator):
    start = time.monotonic()
    found = estimates.estimate("tt", comparator["folder"] / "supply", comparator["netlist"], comparator["sized"],
                               comparator["cload"])["supply"]
    print(f"estimate in {time.monotonic() - start:.1f} s", flush=True)
    measured, missing = estimates.bench("tt", "supply", comparator["folder"] / "supply", comparator["benches"])
    found |= {"measured_ua": measured.get("current_ua", math.nan)}
    found |= estimates.compare(found["measured_ua"], found["estimate_ua"], estimates.SUPPLY_TOLERANCE)
    for line in estimates.supply_lines("tt", found):
        print(line)
    print(f"supply: {time.monotonic() - start:.1f} s")
    assert missing is None
    assert found["failure"] is None


@pytest.mark.simulation
def test_delay_against_its_estimate_at_tt(comparator):
    start = time.monotonic()
    found = estimates.estimate("tt", comparator["folder"] / "delay", comparator["netlist"], comparator["sized"],
                               comparator["cload"])["delay"]
    print(f"estimate in {time.monotonic() - start:.1f} s", flush=True)
    measured, missing = estimates.bench("tt", "delay", comparator["folder"] / "delay", comparator["benches"])
    found |= {"measured_ps": measured.get("delay_ps", math.nan)}
    found |= estimates.compare(found["measured_ps"], found["estimate_ps"], estimates.DELAY_TOLERANCE)
    for line in estimates.delay_lines("tt", found):
        print(line)
    print(f"delay: {time.monotonic() - start:.1f} s")
    assert missing is None
    assert found["failure"] is None
