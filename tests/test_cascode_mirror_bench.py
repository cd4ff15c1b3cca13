"""Cascode mirror ratio error bench"""

import math
import re

import pytest
from decks import deck, errors, figures, simulate

SIZES = ("s", "m", "l")
CELLS = tuple(f"cascode_mirror_{size}" for size in SIZES)
OUTPUTS = {"s": 1, "m": 1, "l": 8}
REFERENCE_UA = {"s": 5.0, "m": 10.0, "l": 10.0}
LIMIT_PCT = 0.5
UNPLANTED_PCT = 0.05
TOLERANCE = 0.05

# Gate shifts in mV on stack A of single outputs of the l size, one run each: the larger shift of
# either sign on the first and on the last output planted, then one output alone just past each limit
PLANTS = {
    "larger-positive-first": {2: 2.0, 6: -1.2},
    "larger-negative-last": {2: 1.2, 6: -2.0},
    "larger-negative-first": {2: -2.0, 6: 1.2},
    "larger-positive-last": {2: -1.2, 6: 2.0},
    "past-upper-limit": {5: 0.95},
    "past-lower-limit": {5: -0.9},
}

# Output left unplanted in every run, whose stack A gives gm/Id
UNPLANTED_OUTPUT = 8


@pytest.fixture(scope="module")
def bench(netlisted):
    return (netlisted / "benches" / "cascode_mirror.spice").read_text()


def ratio_errors(stdout):
    return figures(stdout, "ratio_error_pct")


def plant_gates(text, shifts):
    """Put a source of the given mV between G and the gate of stack A of each listed output."""
    for output, millivolts in shifts.items():
        pattern = rf"(?im)^(XM{output}A\s+X{output}A\s+)G(\s)"
        assert len(re.findall(pattern, text)) == 1, f"no stack XM{output}A on X{output}A and G"
        text = re.sub(pattern, rf"VPLANT{output} G_PLANT{output} G {millivolts}m\n\1G_PLANT{output}\2", text)
    return text


def gm_over_id_lines(output):
    """Control lines that print gm/Id of one unplanted stack of the l size, read from its operating point."""
    device = f"@m.xl.xm{output}a.msky130_fd_pr__nfet_01v8"
    return [f"let gm_over_id = {device}[gm] / {device}[id]", "print gm_over_id"]


def expected_pct(shifts, gm_over_id, unplanted):
    """Hand estimate of the printed figure.

    Each shift moves its stack, half of the output, by gm/Id times the shift, on top of the unplanted error
    that every output of the schematic shares. The bench keeps the output furthest from the reference.
    """
    moves = [unplanted + 50 * gm_over_id * shifts.get(output, 0.0) * 1e-3 for output in range(1, OUTPUTS["l"] + 1)]
    return max(moves, key=abs)


def write_cells(netlisted, folder, edit=None):
    """Copy the cell netlists into a folder of their own, the l size passed through an edit."""
    (folder / "netlist").mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        text = (netlisted / "netlist" / f"{cell}.spice").read_text()
        if cell == "cascode_mirror_l" and edit is not None:
            text = edit(text)
        (folder / "netlist" / f"{cell}.spice").write_text(text)
    return folder


@pytest.fixture(scope="module")
def unplanted(netlisted, bench):
    code, stdout, stderr = simulate(netlisted / "runs", deck(netlisted, bench, CELLS, "cascode_mirror bench"),
                                    "unplanted")
    assert code == 0 and not errors(stderr), f"unplanted run failed: {errors(stderr)}"
    found = ratio_errors(stdout)
    print(f"unplanted figures: {found}")
    return found, stdout


def test_one_figure_each_near_zero(unplanted):
    found, _ = unplanted
    assert list(found) == list(CELLS), f"cells printed in this order: {list(found)}"
    for cell in CELLS:
        assert len(found[cell]) == 1, f"{cell} printed {found[cell]}"
        assert math.isfinite(found[cell][0])
        assert abs(found[cell][0]) <= UNPLANTED_PCT, f"{cell} ratio error {found[cell][0]} %"


def test_reference_current(unplanted):
    _, stdout = unplanted
    currents = figures(stdout, "iref_ua")
    voltages = figures(stdout, "input_v")
    print(f"reference currents: {currents}; input voltages: {voltages}")

    # the bench feeds 2.5 uA for each um of device width, and IN sits below VDD
    for size, cell in zip(SIZES, CELLS):
        assert currents[cell] == [pytest.approx(REFERENCE_UA[size], rel=1e-6)]
        assert len(voltages[cell]) == 1 and 0 < voltages[cell][0] < 1.8


@pytest.mark.parametrize("case", PLANTS)
def test_planted_gate_shifts(netlisted, bench, unplanted, tmp_path, case):
    shifts = PLANTS[case]
    assert UNPLANTED_OUTPUT not in shifts
    planted = write_cells(netlisted, tmp_path, lambda text: plant_gates(text, shifts))

    # print gm/Id of an unplanted stack after the bench's own lines
    text = bench.replace(".endc", "\n".join(gm_over_id_lines(UNPLANTED_OUTPUT)) + "\n.endc")
    code, stdout, stderr = simulate(planted / "runs", deck(planted, text, CELLS, "cascode_mirror bench, planted"), case)
    assert code == 0 and not errors(stderr), f"{case} run failed: {errors(stderr)}"
    found = ratio_errors(stdout)
    ratio = re.search(r"gm_over_id\s*=\s*(\S+)", stdout)
    assert ratio, "gm/Id was not printed"
    gm_over_id = float(ratio[1])

    # expect the l size's figure from gm/Id, and the other sizes where they were
    baseline = unplanted[0]
    for cell in CELLS:
        assert len(found.get(cell, [])) == 1, f"{cell} printed {found.get(cell)}"
    figure = found["cascode_mirror_l"][0]
    expected = expected_pct(shifts, gm_over_id, baseline["cascode_mirror_l"][0])
    print(f"{case}: planted {shifts} mV, gm/Id {gm_over_id:.3f} /V, figure {figure:+.4f} %, "
          f"hand estimate {expected:+.4f} %, off by {100 * (figure - expected) / expected:+.2f} % of it")
    assert math.copysign(1, figure) == math.copysign(1, expected)
    assert abs(figure - expected) <= TOLERANCE * abs(expected)
    for cell in CELLS[:2]:
        assert found[cell][0] == pytest.approx(baseline[cell][0], abs=1e-4)

    # a plant just past a limit reads past it
    if case.startswith("past-"):
        assert LIMIT_PCT < abs(figure) < 1.2 * LIMIT_PCT


def test_missing_cell_prints_no_figure(netlisted, bench):
    cells = [cell for cell in CELLS if cell != "cascode_mirror_m"]
    code, stdout, stderr = simulate(netlisted / "runs", deck(netlisted, bench, cells, "cascode_mirror bench"),
                                    "missing_cell")
    found = ratio_errors(stdout)
    print(f"figures without cascode_mirror_m: {found}; exit {code}; errors: {errors(stderr)[:2]}")
    assert any("cascode_mirror_m" in line for line in errors(stderr)), "ngspice reported no error on the missing cell"
    assert code != 0
    assert not found.get("cascode_mirror_m")
    assert None not in found, "a figure was printed under no cell"


def test_open_output_prints_no_figure(netlisted, bench, tmp_path):
    def open_drains(text):
        text, count = re.subn(r"(?im)^(XMC3[AB]\s+)OUT3(\s)", r"\1OPEN3\2", text)
        assert count == 2
        return text

    opened = write_cells(netlisted, tmp_path, open_drains)
    code, stdout, stderr = simulate(opened / "runs", deck(opened, bench, CELLS, "cascode_mirror bench"), "open_output")
    found = ratio_errors(stdout)
    complaint = [line.strip() for line in stdout.splitlines() if line.strip().startswith("Error:")]
    print(f"figures with both cascode drains of OUT3 of cascode_mirror_l open: {found}; exit {code}; {complaint}")
    assert code != 0
    assert "cascode_mirror_l" in found and not found["cascode_mirror_l"]
    assert any("cascode_mirror_l" in line for line in complaint)
    for cell in CELLS[:2]:
        assert len(found.get(cell, [])) == 1


@pytest.mark.parametrize("source, cell", [("VO_L3", "cascode_mirror_l"), ("VO_M1", "cascode_mirror_m"),
                                          ("VIN_M", "cascode_mirror_m")], ids=["output-l3", "output-m1", "input-m"])
def test_removed_source_prints_no_figure(netlisted, bench, source, cell):
    """A current that can't be read must not borrow the value of another output or size."""
    text, count = re.subn(rf"(?im)^{source}\s.*$", "", bench)
    assert count == 1
    code, stdout, stderr = simulate(netlisted / "runs", deck(netlisted, text, CELLS, "cascode_mirror bench"),
                                    f"missing_{source.lower()}")
    found = ratio_errors(stdout)
    print(f"figures without {source}: {found}; exit {code}; errors: {errors(stderr)[:2]}")
    assert not found.get(cell), f"{cell} printed a figure"
    assert code != 0, "ngspice ended without an error"
