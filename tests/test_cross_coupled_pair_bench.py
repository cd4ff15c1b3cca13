"""Cross-coupled pair imbalance bench"""

import math
import re

import pytest
from decks import deck, errors, figures, simulate

SIZES = ("s", "m", "l")
CELLS = tuple(f"cross_coupled_pair_{size}" for size in SIZES)
LIMIT_UV = 100.0
TOLERANCE = 0.05
ZERO_UV = 1.0

# Gate of each device, and the sign a shift of that gate gives the figure
GATES = {"A": ("XMA", "DN", +1), "B": ("XMB", "DP", -1)}

# Gate shifts in uV, one run a line: each size on its own device, or left alone
RUNS = {
    "plant_150_s": {"s": ("A", 150.0)},
    "plant_150_m_l": {"m": ("A", -150.0), "l": ("B", 150.0)},
    "plant_105": {"s": ("A", 105.0), "m": ("A", -105.0), "l": ("B", -105.0)},
}


@pytest.fixture(scope="module")
def bench(netlisted):
    return (netlisted / "benches" / "cross_coupled_pair.spice").read_text()


def offsets(stdout):
    return figures(stdout, "offset_uv")


def gate_pattern(device):
    """The instance line of one device, split before and after its gate node."""
    instance, gate, _ = GATES[device]
    return rf"(?im)^({instance}\s+\S+\s+){gate}(\s)"


def rewire(text, device, replacement):
    """Move one device's gate to a new node, {gate} in the given lines, which are put above the device."""
    instance, gate, _ = GATES[device]
    pattern = gate_pattern(device)
    assert len(re.findall(pattern, text)) == 1, f"no single {instance} with its gate on {gate}"
    node = f"{gate}_{instance}"
    lines = replacement.format(gate=node)
    return re.sub(pattern, lambda match: f"{lines}\n{match[1]}{node}{match[2]}", text)


def plant(text, device, microvolts):
    """Put a source in series with one device's gate, so the gate sits that far above its net."""
    _, gate, _ = GATES[device]
    return rewire(text, device, f"VPLANT {{gate}} {gate} {microvolts}u")


def write_cells(netlisted, folder, changes):
    """Copy the cell netlists into a folder of their own, changing some sizes' netlists on the way."""
    (folder / "netlist").mkdir(parents=True, exist_ok=True)
    for size, cell in zip(SIZES, CELLS):
        text = (netlisted / "netlist" / f"{cell}.spice").read_text()
        if size in changes:
            text = changes[size](text)
        (folder / "netlist" / f"{cell}.spice").write_text(text)
    return folder


def run(folder, bench, name, cells=CELLS):
    code, stdout, stderr = simulate(folder / "runs", deck(folder, bench, cells, "cross_coupled_pair bench"), name)
    return code, stdout, stderr


@pytest.fixture(scope="module")
def unplanted(netlisted, bench):
    code, stdout, stderr = run(netlisted, bench, "unplanted")
    assert code == 0 and not errors(stderr), f"unplanted run failed: {errors(stderr)}"
    found = offsets(stdout)
    print(f"unplanted figures: {found}")
    print(f"gm_us: {figures(stdout, 'gm_us')}, current_ua: {figures(stdout, 'current_ua')}")
    return found


def test_sweep_points(bench):
    sweeps = re.findall(r"(?im)^\s*dc\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", bench)
    print(f"sweeps: {sweeps}")
    assert sweeps == [("vb_$size", "-0.5m", "0.5m", "0.5m", "va_$size", "-0.5m", "0.5m", "0.5m")]


def test_unplanted_reads_zero(unplanted):
    assert list(unplanted) == list(CELLS), f"cells printed in this order: {list(unplanted)}"
    for cell in CELLS:
        assert len(unplanted[cell]) == 1, f"{cell} printed {unplanted[cell]}"
        assert math.isfinite(unplanted[cell][0])
        assert abs(unplanted[cell][0]) <= ZERO_UV, f"{cell} imbalance {unplanted[cell][0]} uV"


@pytest.mark.parametrize("name", RUNS)
def test_planted_gate_shifts(netlisted, bench, unplanted, tmp_path, name):
    planted = RUNS[name]
    changes = {size: (lambda text, device=device, microvolts=microvolts: plant(text, device, microvolts))
               for size, (device, microvolts) in planted.items()}
    folder = write_cells(netlisted, tmp_path, changes)
    code, stdout, stderr = run(folder, bench, name)
    assert code == 0 and not errors(stderr), f"{name} run failed: {errors(stderr)}"
    found = offsets(stdout)

    for size, cell in zip(SIZES, CELLS):
        assert len(found.get(cell, [])) == 1, f"{cell} printed {found.get(cell)}"
        figure = found[cell][0]
        moved = figure - unplanted[cell][0]
        if size not in planted:
            print(f"{cell}: no plant, figure {figure:+.2e} uV")
            assert abs(moved) <= ZERO_UV
            continue
        device, microvolts = planted[size]
        expected = GATES[device][2] * microvolts
        print(f"{cell}: {microvolts:+.0f} uV on the gate of {device}, figure {figure:+.6f} uV, expected {expected:+.0f} uV")
        assert abs(moved - expected) <= TOLERANCE * abs(expected)

        # shifts past the limit must read past it, on the same side
        if abs(expected) > LIMIT_UV:
            assert abs(figure) > LIMIT_UV and math.copysign(1, figure) == math.copysign(1, expected)


def test_missing_cell_prints_no_figure(netlisted, bench):
    cells = [cell for cell in CELLS if cell != "cross_coupled_pair_m"]
    code, stdout, stderr = run(netlisted, bench, "missing_cell", cells)
    found = offsets(stdout)
    print(f"figures without cross_coupled_pair_m: {found}; exit {code}; errors: {errors(stderr)[:2]}")
    assert any("cross_coupled_pair_m" in line for line in errors(stderr)), "ngspice reported no error on the missing cell"
    assert not found.get("cross_coupled_pair_m")
    assert None not in found, "a figure was printed under no cell"


# Gate of one device on S, on a copy of its own net driven the wrong way, and on a hundredth of its own net.
# The last still moves its current, so it must print.
LOST_GATES = {
    "a_tied_to_source": ("A", None, False),
    "b_tied_to_source": ("B", None, False),
    "a_inverted": ("A", "E_FLIP {gate} DP DP DN 1", False),
    "a_weak": ("A", "E_WEAK {gate} DP DN DP 0.01", True),
}


@pytest.mark.parametrize("case", LOST_GATES)
def test_gate_without_gain(netlisted, bench, tmp_path, case):
    device, wiring, prints = LOST_GATES[case]
    if wiring is None:
        change = lambda text: re.sub(gate_pattern(device), r"\1S\2", text)
    else:
        change = lambda text: rewire(text, device, wiring)
    folder = write_cells(netlisted, tmp_path, {"m": change})
    assert (folder / "netlist" / "cross_coupled_pair_m.spice").read_text() != \
        (netlisted / "netlist" / "cross_coupled_pair_m.spice").read_text()
    code, stdout, stderr = run(folder, bench, case)
    found = offsets(stdout)
    print(f"figures with cross_coupled_pair_m {case.replace('_', ' ')}: {found}; exit {code}; "
          f"gm_us {figures(stdout, 'gm_us').get('cross_coupled_pair_m')}; errors: {errors(stdout + stderr)[:2]}")
    for cell in ("cross_coupled_pair_s", "cross_coupled_pair_l"):
        assert len(found.get(cell, [])) == 1 and abs(found[cell][0]) <= ZERO_UV
    if prints:
        assert code == 0 and not errors(stderr)
        assert len(found["cross_coupled_pair_m"]) == 1
        return
    assert "cross_coupled_pair_m" in found and not found["cross_coupled_pair_m"], "cross_coupled_pair_m printed a figure"
    assert code != 0, "ngspice ended without an error"

    # the bench echoes its own error to the standard output
    assert any("cross_coupled_pair_m" in line for line in errors(stdout)), "the bench named no failed size"


def test_garbled_cell_prints_no_figure(netlisted, bench, tmp_path):
    cut = lambda text: text[: len(text) // 2]
    folder = write_cells(netlisted, tmp_path, {"m": cut})
    code, stdout, stderr = run(folder, bench, "garbled_cell")
    found = offsets(stdout)
    print(f"figures with cross_coupled_pair_m cut in half: {found}; exit {code}; errors: {errors(stderr)[:2]}")
    assert code != 0 or errors(stderr), "ngspice ended without an error"
    assert not found.get("cross_coupled_pair_m")


@pytest.mark.parametrize("source, cell", [("VA_M", "cross_coupled_pair_m"), ("VB_L", "cross_coupled_pair_l")],
                         ids=["drain-a-m", "drain-b-l"])
def test_removed_drain_source_prints_no_figure(netlisted, bench, source, cell):
    """A drain current that can't be read must not borrow the value of another size."""
    text, count = re.subn(rf"(?im)^{source}\s.*$", "", bench)
    assert count == 1
    code, stdout, stderr = run(netlisted, text, f"missing_{source.lower()}")
    found = offsets(stdout)
    print(f"figures without {source}: {found}; exit {code}; errors: {errors(stderr)[:2]}")
    assert not found.get(cell), f"{cell} printed a figure"
    assert code != 0, "ngspice ended without an error"
