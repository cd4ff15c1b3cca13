"""MOS array unit error bench"""

import math
import re

import pytest
from decks import deck, errors, figures, simulate

SIZES = ("s", "m", "l")
CELLS = tuple(f"mos_array_{size}" for size in SIZES)
UNITS = 4
LIMIT_PCT = 0.5

# Gate shifts in mV planted on single units, each size a case of its own:
# the larger shift positive, then negative, then one unit alone just past the limit
PLANTS = {"s": {1: 0.5, 3: -0.25}, "m": {1: 0.25, 3: -0.5}, "l": {2: 0.8}}
WORST_UNIT = {"s": 1, "m": 3, "l": 2}
TOLERANCE = 0.05


@pytest.fixture(scope="module")
def bench(netlisted):
    return (netlisted / "benches" / "mos_array.spice").read_text()


def unit_errors(stdout):
    return figures(stdout, "unit_error_pct")


def plant_gates(text, cell, shifts):
    """Put a source of the given mV between the common gate and the gate of each listed unit."""
    for unit, millivolts in shifts.items():
        pattern = rf"(?im)^(XM{unit}\s+D{unit}\s+)G(\s)"
        assert len(re.findall(pattern, text)) == 1, f"{cell} has no unit XM{unit} on D{unit} and G"
        text = re.sub(pattern, rf"VPLANT{unit} G_PLANT{unit} G {millivolts}m\n\1G_PLANT{unit}\2", text)
    return text


def gm_over_id_lines(size):
    """Control lines that print gm/Id of one unplanted unit, read from the device's operating point."""
    device = f"@m.x{size}.xm4.msky130_fd_pr__nfet_01v8"
    return [f"let gm_over_id_{size} = {device}[gm] / {device}[id]", f"print gm_over_id_{size}"]


def expected_pct(shifts, gm_over_id):
    """Hand estimate of the printed figure: each shift moves its unit by gm/Id times the shift."""
    moves = [gm_over_id * shifts.get(unit, 0.0) * 1e-3 for unit in range(1, UNITS + 1)]
    mean = sum(moves) / UNITS
    errors = [100 * (move - mean) / (1 + mean) for move in moves]
    return max(errors, key=abs)


@pytest.fixture(scope="module")
def unplanted(netlisted, bench):
    code, stdout, stderr = simulate(netlisted / "runs", deck(netlisted, bench, CELLS, "mos_array bench"), "unplanted")
    assert code == 0 and not errors(stderr), f"unplanted run failed: {errors(stderr)}"
    found = unit_errors(stdout)
    print(f"unplanted figures: {found}")
    return found


def test_one_figure_each_within_limit(unplanted):
    assert list(unplanted) == list(CELLS), f"cells printed in this order: {list(unplanted)}"
    for cell in CELLS:
        assert len(unplanted[cell]) == 1, f"{cell} printed {unplanted[cell]}"
        assert math.isfinite(unplanted[cell][0])
        assert abs(unplanted[cell][0]) <= LIMIT_PCT


def test_reference_sets_unit_current(netlisted, bench):
    code, stdout, stderr = simulate(netlisted / "runs", deck(netlisted, bench, CELLS, "mos_array bench"), "currents")
    assert code == 0 and not errors(stderr)
    currents = figures(stdout, "unit_current_ua")
    print(f"mean unit currents: {currents}")

    # the replica is fed 10 uA for each um of unit width, and the units sit at a higher drain voltage
    for cell, reference in zip(CELLS, (10.0, 20.0, 40.0)):
        assert len(currents[cell]) == 1
        assert reference * 0.95 <= currents[cell][0] <= reference * 1.1


def test_planted_gate_shifts(netlisted, bench, unplanted):
    planted = netlisted / "planted"
    (planted / "netlist").mkdir(parents=True, exist_ok=True)
    for size, cell in zip(SIZES, CELLS):
        text = (netlisted / "netlist" / f"{cell}.spice").read_text()
        (planted / "netlist" / f"{cell}.spice").write_text(plant_gates(text, cell, PLANTS[size]))

    # print gm/Id of an unplanted unit of each size after the bench's own lines
    extra = [line for size in SIZES for line in gm_over_id_lines(size)]
    text = bench.replace(".endc", "\n".join(extra) + "\n.endc")
    code, stdout, stderr = simulate(planted / "runs", deck(planted, text, CELLS, "mos_array bench, planted"), "planted")
    assert code == 0 and not errors(stderr), f"planted run failed: {errors(stderr)}"
    found = unit_errors(stdout)
    ratios = {match[1]: float(match[2]) for match in re.finditer(r"gm_over_id_(\w)\s*=\s*(\S+)", stdout)}
    assert set(ratios) == set(SIZES), f"gm/Id printed for {sorted(ratios)}"

    for size, cell in zip(SIZES, CELLS):
        assert len(found.get(cell, [])) == 1, f"{cell} printed {found.get(cell)}"
        figure = found[cell][0]
        expected = expected_pct(PLANTS[size], ratios[size])
        print(f"{cell}: planted {PLANTS[size]} mV, gm/Id {ratios[size]:.2f} /V, "
              f"figure {figure:+.4f} %, hand estimate {expected:+.4f} % (unit {WORST_UNIT[size]})")
        assert math.copysign(1, figure) == math.copysign(1, expected)
        assert abs(figure - expected) <= TOLERANCE * abs(expected)

    # the last case lies just past the limit, and the figure says so
    assert LIMIT_PCT < found["mos_array_l"][0] < 1.2 * LIMIT_PCT


def test_missing_cell_prints_no_figure(netlisted, bench):
    cells = [cell for cell in CELLS if cell != "mos_array_m"]
    _, stdout, stderr = simulate(netlisted / "runs", deck(netlisted, bench, cells, "mos_array bench"), "missing_cell")
    found = unit_errors(stdout)
    print(f"figures without mos_array_m: {found}; errors: {errors(stderr)[:2]}")
    assert any("mos_array_m" in line for line in errors(stderr)), "ngspice reported no error on the missing cell"
    assert not found.get("mos_array_m")


def test_missing_drain_source_fails(netlisted, bench):
    text, count = re.subn(r"(?im)^VD_M3\s.*$", "", bench)
    assert count == 1
    code, stdout, stderr = simulate(netlisted / "runs", deck(netlisted, text, CELLS, "mos_array bench"), "missing_source")
    found = unit_errors(stdout)
    print(f"figures without the source on D3 of mos_array_m: {found}; exit {code}; errors: {errors(stderr)[:2]}")
    assert code != 0 or errors(stderr), "ngspice ended without an error"
    assert not found.get("mos_array_m")
