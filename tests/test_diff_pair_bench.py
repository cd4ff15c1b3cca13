"""Diff pair offset bench"""

import math
import re

import pytest
from decks import deck as bench_deck
from decks import errors, figures, simulate, spice_number

SIZES = ("s", "m", "l")
CELLS = tuple(f"diff_pair_{size}" for size in SIZES)

LIMIT_UV = 100.0
PLANT_UV = 150.0
TOLERANCE_UV = 10.0
WIDE_PLANT_UV = 40000.0
WIDE_TOLERANCE_UV = 2.0
FAR_PLANT_UV = 5e6


def deck(netlisted, bench, cells=CELLS):
    return bench_deck(netlisted, bench, cells, "diff_pair bench")


def offsets(stdout):
    return figures(stdout, "offset_uv")


def plant(bench, size, microvolts):
    """Put a source in series with the INP gate of one size.

    The source drops the given voltage from INP to the gate, so the pair balances when INP - INN
    equals it, and the printed offset moves by exactly that much.
    """
    pattern = rf"(?im)^(x\S*)\s+(\S+)(\s.*\s)(diff_pair_{size})\s*$"
    instances = re.findall(pattern, bench)
    assert len(instances) == 1, f"expected one instance of diff_pair_{size}, found {len(instances)}"
    assert instances[0][1].upper() == "INP", f"first port of diff_pair_{size} is {instances[0][1]}, not INP"
    node = f"INP_PLANT_{size.upper()}"
    return re.sub(pattern, rf"VPLANT_{size.upper()} INP {node} {microvolts}u\n\1 {node}\3\4", bench)


@pytest.fixture(scope="module")
def bench(netlisted):
    return (netlisted / "benches" / "diff_pair.spice").read_text()


@pytest.fixture(scope="module")
def unplanted(netlisted, bench):
    code, stdout, stderr = simulate(netlisted / "runs", deck(netlisted, bench), "unplanted")
    assert code == 0 and not errors(stderr), f"unplanted run failed: {errors(stderr)}"
    found = offsets(stdout)
    print(f"unplanted figures: {found}")
    return found


def test_sweep_span(bench):
    halves = re.search(r"(?im)^\s*foreach\s+half\s+(.+?)\s*$", bench)
    divisions = re.search(r"(?im)^\s*let\s+step\s*=\s*\$half\s*/\s*(\S+)\s*$", bench)
    assert halves and divisions, "the bench should widen its span over a fixed list of half spans"
    halves = [spice_number(word) for word in halves[1].split()]
    count = spice_number(divisions[1])
    print(f"half spans {halves} V, each in {2 * count:g} steps")

    # check the first span and its step
    assert 20e-3 <= halves[0] <= count * 1e-3

    # check that the widening is bounded and its last span takes one gate to 0 V
    common = re.search(r"(?im)^VCM\s+CM\s+GND\s+(\S+)\s*$", bench)
    assert common, "the bench has no common-mode source VCM"
    assert halves == sorted(halves) and len(set(halves)) == len(halves) <= 6
    assert halves[-1] >= 2 * spice_number(common[1])
    assert not re.search(r"(?im)^\s*(while|dowhile|repeat)\b", bench), "the search should loop only over its spans"

    # check the final sweep
    sweeps = re.findall(r"(?im)^\s*dc\s+VDIFF\s+(\S+)\s+(\S+)\s+(\S+)\s*$", bench)
    print(f"sweeps: {sweeps}")
    assert sweeps[-1][:2] == ("$&low", "$&high")
    assert 0 < spice_number(sweeps[-1][2]) <= 10e-6


def test_one_figure_each_within_limit(unplanted):
    assert list(unplanted) == list(CELLS), f"cells printed in this order: {list(unplanted)}"
    for cell in CELLS:
        assert len(unplanted[cell]) == 1, f"{cell} printed {unplanted[cell]}"
        assert math.isfinite(unplanted[cell][0])
        assert abs(unplanted[cell][0]) <= LIMIT_UV, f"{cell} offset {unplanted[cell][0]} uV"


def check_planted(netlisted, bench, unplanted, planted, tolerance, name):
    """Plant offsets on some sizes and expect each figure to move by its plant, and the others to stay."""
    text = bench
    for size, microvolts in planted.items():
        text = plant(text, size, microvolts)
    code, stdout, stderr = simulate(netlisted / "runs", deck(netlisted, text), name)
    assert code == 0 and not errors(stderr), f"{name} run failed: {errors(stderr)}"
    found = offsets(stdout)
    for size, cell in zip(SIZES, CELLS):
        assert len(found.get(cell, [])) == 1, f"{cell} printed {found.get(cell)}"
        moved = found[cell][0] - unplanted[cell][0]
        print(f"{cell}: planted {planted.get(size, 0.0):+.0f} uV, figure moved {moved:+.3f} uV")
        assert abs(moved - planted.get(size, 0.0)) <= tolerance


def test_planted_offsets_move_figures(netlisted, bench, unplanted):
    check_planted(netlisted, bench, unplanted, {"s": PLANT_UV, "m": -PLANT_UV}, TOLERANCE_UV, "planted")


def test_missing_cell_prints_no_figure(netlisted, bench):
    cells = [cell for cell in CELLS if cell != "diff_pair_m"]
    _, stdout, stderr = simulate(netlisted / "runs", deck(netlisted, bench, cells), "missing_cell")
    found = offsets(stdout)
    print(f"figures without diff_pair_m: {found}; errors: {errors(stderr)[:2]}")
    assert any("diff_pair_m" in line for line in errors(stderr)), "ngspice reported no error on the missing cell"
    assert not found.get("diff_pair_m")
    assert None not in found, "a figure was printed under no cell"


@pytest.mark.parametrize("planted", [{"s": WIDE_PLANT_UV}, {"s": WIDE_PLANT_UV, "m": -WIDE_PLANT_UV}],
                         ids=["one", "opposite"])
def test_wide_offsets_are_found(netlisted, bench, unplanted, planted):
    name = "wide_" + "_".join(planted)
    check_planted(netlisted, bench, unplanted, planted, WIDE_TOLERANCE_UV, name)


def test_unreachable_balance_prints_no_figure(netlisted, bench):
    text = plant(bench, "s", FAR_PLANT_UV)
    code, stdout, stderr = simulate(netlisted / "runs", deck(netlisted, text), "unreachable")
    found = offsets(stdout)
    print(f"figures with diff_pair_s balanced beyond the widest span: {found}; errors: {errors(stderr)[:2]}")
    assert "diff_pair_s" in found and not found["diff_pair_s"], "diff_pair_s printed a figure"
    assert code != 0, "ngspice ended without an error"
    assert any("balance_s" in line for line in errors(stderr)), "ngspice reported no failed measure for diff_pair_s"
    for cell in ("diff_pair_m", "diff_pair_l"):
        assert len(found.get(cell, [])) == 1 and abs(found[cell][0]) <= LIMIT_UV
