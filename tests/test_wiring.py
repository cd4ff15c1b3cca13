"""Latch wiring tests"""

import math
from pathlib import Path

import pytest

from snalt.benches import wiring

CASE = Path(__file__).resolve().parent / "cases" / "wiring_cross_coupled_pair.spice"

# A comparator and latch in the netlist's form, with the latch's sizes on its instance and defaults on its subcircuit
NETLIST = [
    ".subckt comparator INP INN CLK IBIAS OUTP OUTN VDD VSS",
    "x2 PP PN CLKI IBIAS LP LN VDD VSS strongarm wt=16 wi=6 li=0.15 wl=4 wx=2 ll=0.15 wr=1 wrx=1",
    ".ends",
    ".subckt strongarm PP PN CLKI IBIAS LP LN VDD VSS  wt=4 wi=2 li=0.13 wl=2 wx=2 ll=0.13 wr=1 wrx=1",
    "XMN1 LN LP X1 VSS sky130_fd_pr__nfet_01v8 L='ll' W='wl' nf=1",
    "XMN2 LP LN X2 VSS sky130_fd_pr__nfet_01v8 L='ll' W='wl' nf=1",
    ".ends",
]


# Reading the extracted netlist

def test_capacitance_of_each_net_is_the_hand_sum():
    found = wiring.wiring(CASE, ("DP", "DN"))
    print({net: f"{farads * 1e15:.5f} fF" for net, farads in found.items()})

    # Cw0 and Cw3 join DP and DN; Cw12 to Cw15 join DP to S and VSS; Cw1 and Cw2 join DN to S and VSS
    between = 2.46193e-16 + 2.46193e-16
    assert found["between"] == pytest.approx(between, rel=1e-12)
    assert found["DP"] == pytest.approx(between + 3.00212e-16 + 4.3599e-16 + 3.00212e-16 + 4.3599e-16, rel=1e-12)
    assert found["DN"] == pytest.approx(between + 3.00212e-16 + 4.3599e-16, rel=1e-12)


@pytest.mark.parametrize("text, farads", [("2.46193e-16", 2.46193e-16), ("0.246193f", 2.46193e-16),
                                          ("0.246193fF", 2.46193e-16), ("1.5p", 1.5e-12), ("2meg", 2e6)])
def test_values_take_their_suffixes(text, farads):
    assert wiring.value(text) == pytest.approx(farads, rel=1e-12)


def test_missing_net_fails():
    with pytest.raises(wiring.WiringError, match="no net LP"):
        wiring.wiring(CASE, ("LP", "DN"))


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(CASE.read_text().replace("Cw13 DP__label0xn0 VSS 4.3599e-16", "Cw13 DP__label0xn0 VSS 4.35x9e-16"))
    with pytest.raises(wiring.WiringError, match="Cw13.*not a SPICE number"):
        wiring.wiring(path, ("DP", "DN"))


def test_twins_without_a_capacitor_between_them_fail(tmp_path):
    path = tmp_path / "apart.spice"
    path.write_text("\n".join(line for line in CASE.read_text().splitlines()
                              if not line.startswith(("Cw0 ", "Cw3 "))) + "\n")
    with pytest.raises(wiring.WiringError, match="no capacitor between DP and DN"):
        wiring.wiring(path, ("DP", "DN"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="missing"):
        wiring.wiring(tmp_path / "absent.spice", ("DP", "DN"))


# Placing the capacitors

def test_capacitors_go_inside_their_subcircuits():
    added = [("strongarm", "LP", "VSS", 2.9e-15, "cell_a"), ("strongarm", "LP", "LN", 1e-15, "cell_a"),
             ("comparator", "PP", "VSS", 1.9e-15, "cell_b")]
    lines = wiring.loaded(NETLIST, added, {"wl": 6.0})
    print("\n".join(lines))
    latch = lines.index(".subckt strongarm PP PN CLKI IBIAS LP LN VDD VSS  wt=4 wi=2 li=0.13 wl=2 wx=2 ll=0.13 wr=1 wrx=1")
    assert lines.index("Cwiring1 PP VSS 1.9e-15") < lines.index(".ends") < latch
    assert latch < lines.index("Cwiring1 LP VSS 2.9e-15") < lines.index("Cwiring2 LP LN 1e-15") < len(lines) - 1
    assert "wl=6 " in lines[1] and "wl=2 " in lines[latch]


def test_capacitor_on_a_net_of_another_subcircuit_fails():
    with pytest.raises(wiring.WiringError, match="subcircuit comparator has no net X1"):
        wiring.loaded(NETLIST, [("comparator", "X1", "VSS", 2e-15, "cell_a")])


# Judging the margin

@pytest.mark.parametrize("figure, limit, status", [(375.1, 500.0, "FAIL"), (374.9, 500.0, "PASS"),
                                                   (30.1, 40.0, "FAIL"), (29.9, 40.0, "PASS")])
def test_margin_just_past_each_limit(figure, limit, status):
    found = wiring.margin(figure, limit)
    print(f"{figure} of {limit}: {found}")
    assert found["allowed"] == 0.75 * limit and found["status"] == status


@pytest.mark.parametrize("figure", [None, math.nan, math.inf, True, "374"])
def test_margin_of_no_figure_fails(figure):
    found = wiring.margin(figure, 500.0)
    assert found["status"] == "FAIL" and found["value"] is None
