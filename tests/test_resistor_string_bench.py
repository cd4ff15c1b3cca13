"""Resistor string tap error bench"""

import math
import re

import pytest
from decks import deck, errors, figures, simulate

SIZES = ("s", "m", "l")
CELLS = tuple(f"resistor_string_{size}" for size in SIZES)
PLANTED_CELL = "resistor_string_l"
SEGMENTS = 8
SPAN_V = 0.8
LIMIT_PCT = 0.1
UNPLANTED_PCT = 1e-6
TOLERANCE = 0.05

# Series resistors planted in segments of the l size, in parts of one segment's resistance, one run each:
# one plant each side of the middle, two unequal plants with the larger first and last, and one plant just past
# each limit, the unplanted one included
PLANTS = {
    "segment-2": {2: 0.05},
    "segment-6": {6: 0.05},
    "larger-in-2": {2: 0.06, 6: 0.02},
    "larger-in-6": {2: 0.02, 6: 0.06},
    "past-upper-limit": {2: 0.0115},
    "past-lower-limit": {6: 0.0135},
    "past-unplanted-limit": {2: 2e-7},
}

# Bounds of the figure's magnitude in the runs just past a limit
PAST = {"past-upper-limit": (LIMIT_PCT, 1.2 * LIMIT_PCT), "past-lower-limit": (LIMIT_PCT, 1.2 * LIMIT_PCT),
        "past-unplanted-limit": (UNPLANTED_PCT, 2 * UNPLANTED_PCT)}


@pytest.fixture(scope="module")
def bench(netlisted):
    return (netlisted / "benches" / "resistor_string.spice").read_text()


def tap_errors(stdout):
    return figures(stdout, "tap_error_pct")


def plant(text, ohms):
    """Split each listed segment's upper node and put a resistor of the given ohms in the gap."""
    for segment, value in ohms.items():
        low, high = f"T{segment - 1}", f"T{segment}"
        pattern = rf"(?im)^(XR{segment}\s+{low}\s+){high}(\s.*)$"
        assert len(re.findall(pattern, text)) == 1, f"no segment XR{segment} from {low} to {high}"
        text = re.sub(pattern, rf"\1PLANT{segment}\2\nRPLANT{segment} PLANT{segment} {high} {value:.9g}", text)
    return text


def hand_taps(segment_ohms, ohms):
    """Error of taps 1 to 7 in percent of the span, with the plants added to equal segments."""
    resistance = [segment_ohms + ohms.get(segment, 0.0) for segment in range(1, SEGMENTS + 1)]
    total = sum(resistance)
    return [100 * (sum(resistance[:tap]) / total - tap / SEGMENTS) for tap in range(1, SEGMENTS)]


def largest(values):
    return max(values, key=abs)


def write_cells(netlisted, folder, edit=None):
    """Copy the cell netlists into a folder of their own, the planted size passed through an edit."""
    (folder / "netlist").mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        text = (netlisted / "netlist" / f"{cell}.spice").read_text()
        if cell == PLANTED_CELL and edit is not None:
            text = edit(text)
        (folder / "netlist" / f"{cell}.spice").write_text(text)
    return folder


@pytest.fixture(scope="module")
def unplanted(netlisted, bench):
    code, stdout, stderr = simulate(netlisted / "runs", deck(netlisted, bench, CELLS, "resistor_string bench"),
                                    "unplanted")
    assert code == 0 and not errors(stderr), f"unplanted run failed: {errors(stderr)}"
    found, currents = tap_errors(stdout), figures(stdout, "current_ua")
    print(f"unplanted tap errors: {found}; currents: {currents}")
    return found, currents


@pytest.fixture(scope="module")
def segment_ohms(unplanted):
    """Resistance of one segment of the planted size, from the span and the unplanted string current."""
    _, currents = unplanted
    ohms = SPAN_V / SEGMENTS / (currents[PLANTED_CELL][0] * 1e-6)
    print(f"{PLANTED_CELL}: {currents[PLANTED_CELL][0]:.4f} uA through {SPAN_V} V, {ohms:.2f} ohm a segment")
    return ohms


def test_one_figure_each_at_zero(unplanted):
    found, currents = unplanted
    assert list(found) == list(CELLS), f"cells printed in this order: {list(found)}"
    for cell in CELLS:
        assert len(found[cell]) == 1, f"{cell} printed {found[cell]}"
        assert math.isfinite(found[cell][0])
        assert abs(found[cell][0]) <= UNPLANTED_PCT, f"{cell} tap error {found[cell][0]} %"
        assert len(currents[cell]) == 1 and currents[cell][0] > 0


@pytest.mark.parametrize("values, expected", [([0.3, -0.5], -0.5), ([-0.5, 0.3], -0.5), ([0.5, -0.3], 0.5),
                                              ([-0.3, 0.5], 0.5)],
                         ids=["negative-last", "negative-first", "positive-first", "positive-last"])
def test_hand_pick_keeps_sign(values, expected):
    assert largest(values) == expected


def test_hand_pick_refuses_nothing():
    with pytest.raises(ValueError):
        largest([])


@pytest.mark.parametrize("case", PLANTS)
def test_planted_segments(netlisted, bench, unplanted, segment_ohms, tmp_path, case):
    ohms = {segment: float(f"{part * segment_ohms:.9g}") for segment, part in PLANTS[case].items()}
    planted = write_cells(netlisted, tmp_path, lambda text: plant(text, ohms))
    code, stdout, stderr = simulate(planted / "runs", deck(planted, bench, CELLS, "resistor_string bench, planted"), case)
    assert code == 0 and not errors(stderr), f"{case} run failed: {errors(stderr)}"
    found = tap_errors(stdout)
    for cell in CELLS:
        assert len(found.get(cell, [])) == 1, f"{cell} printed {found.get(cell)}"

    # expect the hand value of the tap furthest off, and the other sizes where they were
    taps = hand_taps(segment_ohms, ohms)
    expected = largest(taps)
    figure = found[PLANTED_CELL][0]
    print(f"{case}: planted " + ", ".join(f"{value:.6g} ohm in segment {segment}" for segment, value in ohms.items())
          + "; hand taps " + " ".join(f"{value:+.4g}" for value in taps)
          + f" %; figure {figure:+.6g} %, hand value {expected:+.6g} %, off by {100 * (figure - expected) / expected:+.4f} % of it")
    assert math.copysign(1, figure) == math.copysign(1, expected)
    assert abs(figure - expected) <= TOLERANCE * abs(expected)
    for cell in CELLS:
        if cell != PLANTED_CELL:
            assert abs(found[cell][0] - unplanted[0][cell][0]) <= UNPLANTED_PCT

    # with two plants, the figure is the larger tap error of either sign, well clear of the runner-up
    if len(ohms) == 2:
        other = largest([value for value in taps if math.copysign(1, value) != math.copysign(1, expected)])
        print(f"  larger {expected:+.4f} % against {other:+.4f} % of the other sign")
        assert abs(figure) > (1 + TOLERANCE) * abs(other)

    # a plant just past a limit reads past it
    if case in PAST:
        low, high = PAST[case]
        assert low < abs(figure) < high


def test_plants_either_side_give_opposite_signs(segment_ohms):
    before, after = largest(hand_taps(segment_ohms, {2: 1.0})), largest(hand_taps(segment_ohms, {6: 1.0}))
    print(f"1 ohm in segment 2: {before:+.6f} %, in segment 6: {after:+.6f} %")
    assert before > 0 > after


def test_plant_refuses_a_missing_segment():
    text = "XR1 T0 T1 VSS model L=8\n"
    with pytest.raises(AssertionError) as caught:
        plant(text, {3: 1.0})
    print(caught.value)
    assert "no segment XR3 from T2 to T3" in str(caught.value)


def test_missing_cell_prints_no_figure(netlisted, bench):
    cells = [cell for cell in CELLS if cell != "resistor_string_m"]
    code, stdout, stderr = simulate(netlisted / "runs", deck(netlisted, bench, cells, "resistor_string bench"),
                                    "missing_cell")
    found = tap_errors(stdout)
    print(f"figures without resistor_string_m: {found}; exit {code}; errors: {errors(stderr)[:2]}")
    assert any("resistor_string_m" in line for line in errors(stderr)), "ngspice reported no error on the missing cell"
    assert code != 0
    assert not found.get("resistor_string_m")
    assert None not in found, "a figure was printed under no cell"


# Without its low or high source a string's ends meet, and the span reads as a rounding remainder of either sign;
# the bench must print no figure for either sign.
SOURCES = [
    pytest.param("VLOW_S", "resistor_string_s"),
    pytest.param("VLOW_M", "resistor_string_m"),
    pytest.param("VLOW_L", "resistor_string_l"),
    pytest.param("VHIGH_S", "resistor_string_s"),
    pytest.param("VHIGH_M", "resistor_string_m"),
    pytest.param("VHIGH_L", "resistor_string_l"),
]


@pytest.mark.parametrize("source, cell", SOURCES, ids=[param.values[0].lower() for param in SOURCES])
def test_removed_source_prints_no_figure(netlisted, bench, source, cell):
    """A string whose span can't be read must print no figure, and the run must fail."""
    text, count = re.subn(rf"(?im)^{source}\s.*$", "", bench)
    assert count == 1
    code, stdout, stderr = simulate(netlisted / "runs", deck(netlisted, text, CELLS, "resistor_string bench"),
                                    f"missing_{source.lower()}")
    found = tap_errors(stdout)
    print(f"figures without {source}: {found}; currents {figures(stdout, 'current_ua')}; exit {code}; "
          f"errors: {errors(stderr)[:2]}")
    assert not found.get(cell), f"{cell} printed a figure"
    assert not figures(stdout, "current_ua").get(cell), f"{cell} printed a current"
    assert code != 0, "ngspice ended without an error"
    for other in CELLS:
        if other != cell:
            assert len(found.get(other, [])) == 1, f"{other} printed {found.get(other)}"
