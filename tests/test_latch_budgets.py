"""Tests of the comparator sizing's second step, the budgets that depend on the latch"""

import copy
import json
import math
from pathlib import Path

import pytest

from snalt.sizing import comparator, latch_study, spice
from snalt.sizing.comparator import SizingError

ROOT = Path(__file__).resolve().parents[1]
NUDGE = 1e-6

# Kits whose build runs the second step; SG13G2's stops after the first (test_sg13g2_second_step_closes)
KITS = ("sky130",)


@pytest.fixture(scope="module")
def built():
    """The sizing code's output of each kit from the build, with the figures its second step closed on."""
    found = {}
    for kit in KITS:
        path = ROOT / "build" / "params" / f"comparator_{kit}.json"
        assert path.is_file(), f"{path} is missing; make all writes it"
        found[kit] = json.loads(path.read_text())
        assert found[kit]["step"] == "latch", f"{path} holds only the first step"
    return found


def first_step(sized):
    """The first step's output: its budgets alone."""
    names = {entry["budget"] for entry in sized["budgets"]}
    second = {name for name in names if name.startswith(("latch sigma", "total sigma", "residue",
                                                          "supply current", "output common mode at ss, simulated",
                                                          "tail node at the slow", "tail current at the slow"))}
    return sized | {"budgets": [entry for entry in sized["budgets"] if entry["budget"] not in second]}


def figures_of(sized):
    """Latch figures that reproduce the ones the build closed on."""
    latch = sized["latch"]
    return {"attempt": latch["attempt"], "offset": copy.deepcopy(latch["offsets"]),
            "settling": {"residue": latch["settling_residue"], "tau_s": latch["load_tau_ps"] * 1e-12},
            "supply_ua": dict(latch["supply_ua"]),
            "bias_ss": {"output_cm_v": latch["output_cm_ss_v"]},
            "bias_tt": {"tail_ua": latch["tail_tt_ua"]},
            "bias_cold": {"tail_v": latch["tail_cold_v"], "tail_ua": latch["tail_cold_ua"]}}


def limit_of(sized, name):
    entry = next(entry for entry in sized["budgets"] if entry["budget"].startswith(name))
    return entry["max"] if entry["max"] is not None else entry["min"], entry["max"] is not None


@pytest.mark.parametrize("kit", KITS)
def test_build_closes_again(kit, built):
    """The figures the build recorded close every budget when given back, and each is printed."""
    sized = comparator.latch_budgets(kit, first_step(built[kit]), figures_of(built[kit]))
    for entry in sized["budgets"]:
        print(f"{kit}: {entry['budget']}: {entry['value']:.4g} (min {entry['min']}, max {entry['max']})")
    assert [entry["budget"] for entry in sized["budgets"]] == [entry["budget"] for entry in built[kit]["budgets"]]


# each budget with the figure that sets it, and how to set that figure to a given budget value
SETTERS = {
    "latch sigma referred to the input": lambda figures, sized, value: [
        offset.update(sigma_mv=value * sized["gain"][corner]) for corner, offset in figures["offset"].items()],
    "residue of the 1 mV signal": lambda figures, sized, value: figures["settling"].update(residue=value),
    "supply current": lambda figures, sized, value: figures["supply_ua"].update(tt=value),
    "output common mode at ss, simulated": lambda figures, sized, value: figures["bias_ss"].update(output_cm_v=value),
    "tail node at the slow and cold crossing": lambda figures, sized, value: figures["bias_cold"].update(tail_v=value),
    "tail current at the slow and cold crossing": lambda figures, sized, value: figures["bias_cold"].update(
        tail_ua=value * figures["bias_tt"]["tail_ua"]),
}


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", SETTERS)
def test_just_past_each_budget(kit, name, built):
    """Each budget closes just inside its limit and fails, naming itself, just past it."""
    limit, upper = limit_of(built[kit], name)
    for side, value in (("inside", limit * (1 - NUDGE if upper else 1 + NUDGE)),
                        ("past", limit * (1 + NUDGE if upper else 1 - NUDGE))):
        figures = copy.deepcopy(figures_of(built[kit]))
        SETTERS[name](figures, built[kit], value)
        if side == "inside":
            comparator.latch_budgets(kit, first_step(built[kit]), figures)
        else:
            with pytest.raises(SizingError, match=f"^budget '{name}") as caught:
                comparator.latch_budgets(kit, first_step(built[kit]), figures)
            print(f"{kit}: {caught.value}")


def test_total_sigma_past_its_limit(built):
    """With the latch's share at its limit the total lands on 3.7 mV; a larger pair sigma takes it past."""
    sized = first_step(built["sky130"])
    left = next(entry["value"] for entry in sized["budgets"] if entry["budget"].startswith("sigma left"))
    figures = figures_of(built["sky130"])
    SETTERS["latch sigma referred to the input"](figures, sized, left * (1 - NUDGE))
    comparator.latch_budgets("sky130", sized, figures)
    bigger = sized | {"input_pair": sized["input_pair"] | {"sigma_mv": sized["input_pair"]["sigma_mv"] * 1.01}}
    with pytest.raises(SizingError, match="^budget 'total sigma' does not close"):
        comparator.latch_budgets("sky130", bigger, figures)


def test_worst_supply_corner_in_either_order(built):
    """The supply budget takes the largest current whichever corner carries it."""
    sized = first_step(built["sky130"])
    budget = comparator.PLAN["sky130"]["supply_budget_ua"]
    for corners in (("ss", "ff"), ("ff", "ss")):
        figures = figures_of(built["sky130"])
        figures["supply_ua"] = {corners[0]: budget * (1 + NUDGE), corners[1]: budget * 0.5, "tt": budget * 0.6}
        with pytest.raises(SizingError, match=rf"^budget 'supply current, worst corner \({corners[0]}\)'"):
            comparator.latch_budgets("sky130", sized, figures)


def test_referral_takes_the_worst_corner_in_either_order(built):
    """Each corner's latch sigma is referred through that corner's gain, and the largest result is held to the split,
    whichever corner carries it."""
    sized = first_step(built["sky130"])
    left = next(entry["value"] for entry in sized["budgets"] if entry["budget"].startswith("sigma left"))
    for worst, other in (("ss", "ff"), ("ff", "ss")):
        figures = figures_of(built["sky130"])
        SETTERS["latch sigma referred to the input"](figures, sized, left * 0.5)
        figures["offset"][worst]["sigma_mv"] = left * (1 + NUDGE) * sized["gain"][worst]
        with pytest.raises(SizingError, match=rf"^budget 'latch sigma referred to the input, worst corner \({worst}\)'"):
            comparator.latch_budgets("sky130", sized, figures)
        figures["offset"][worst]["sigma_mv"] = left * (1 - NUDGE) * sized["gain"][worst]
        closed = comparator.latch_budgets("sky130", sized, figures)
        assert closed["latch"]["worst_offset_corner"] == worst
        print(f"worst corner {worst}, other {other}: referred {closed['latch']['referred_sigma_mv']:.4f} mV")


@pytest.mark.parametrize("damage", ["no offset", "nan residue", "no tail"])
def test_garbled_figures_fail(damage, built):
    figures = copy.deepcopy(figures_of(built["sky130"]))
    if damage == "no offset":
        figures["offset"] = {}
        message = "no offset of any corner"
    elif damage == "nan residue":
        figures["settling"]["residue"] = math.nan
        message = "its value is nan"
    else:
        del figures["bias_cold"]["tail_v"]
        message = "lack a field"
    with pytest.raises(SizingError, match=message):
        comparator.latch_budgets("sky130", first_step(built["sky130"]), figures)


def test_crossing_is_slow_and_cold():
    at = latch_study.corner_of("sg13g2", latch_study.CROSSING)
    print(f"crossing: {at}")
    assert at["process"] == "ss" and at["temp"] == -40 and at["vdd"] == pytest.approx(1.08)
    assert at["res"] == latch_study.corner_of("sg13g2", "ss")["res"]


@pytest.mark.xfail(raises=SizingError, strict=True,
                   reason="SG13G2's StrongARM latch has about 15.9 mV of own offset sigma at ff, 4.5 mV at the input, "
                          "against the 3.2 mV that the split leaves it, and a settling residue of 0.82 against 0.5")
def test_sg13g2_second_step_closes(tmp_path):
    """The second step on SG13G2, simulated from the preamplifier of the build; the build stops after the first."""
    sized = latch_study.load_sized("sg13g2")
    assert sized["step"] == "preamplifier"
    figures = comparator.latch_figures("sg13g2", sized, tmp_path, spice.workers())
    print("sg13g2: latch sigma " + ", ".join(f"{corner} {offset['sigma_mv']:.2f}" for corner, offset in figures["offset"].items())
          + f" mV, settling residue "
          f"{figures['settling']['residue']:.3f}, supply {figures['supply_ua']}")
    comparator.latch_budgets("sg13g2", sized, figures)
