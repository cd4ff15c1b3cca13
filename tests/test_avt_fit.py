"""A_VT fit tests"""

import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from snalt import kits
from snalt.sizing import avt_fit, stats

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Pair sizes of the bench, (finger_w_um, fingers), and the lengths of the synthetic SG13G2 sweep
SWEEP = [(0.5, 1), (0.5, 4), (1.0, 2), (1.0, 8), (2.0, 1), (2.0, 8)]
LENGTHS = (0.5, 0.13)

# Known mismatch of the synthetic sweep: A_VT in mV um and B in mV, per device type
TRUE_AVT = {"nfet": 5.0, "pfet": 3.0}
TRUE_FLOOR = {"nfet": 1.0, "pfet": 0.5}
SEED = 3

# Moderate and strong gm/Id of every synthetic sample, in 1/V
MODERATE = 15.0
STRONG = 4.0


def known_law(device, finger_w, fingers, length):
    return math.sqrt(TRUE_AVT[device] ** 2 / (finger_w * fingers * length) + TRUE_FLOOR[device] ** 2)


def figures(dvgs_mv, di_pct):
    """Figures of one pair at one seed, with gm/Id of 15 /V at the moderate point and 4 /V at the strong one."""
    return {"vgs_a": 0.4, "dvgs_mv": float(dvgs_mv), "vgs_a_step": 0.4 + math.log(avt_fit.CURRENT_STEP) / MODERATE,
            "id_a": 1e-4, "di_pct": float(di_pct), "id_a_step": 1e-4 * math.exp(STRONG * avt_fit.GATE_STEP_V)}


def draw_table(law=known_law, seed=SEED, sizes=SWEEP, lengths=LENGTHS, count=40, kit="sg13g2"):
    """A sample table of normal ΔV_GS draws whose sigma at each size is law(device, finger_w, fingers, length)."""
    generator = np.random.default_rng(seed)
    named = {f"x{index}_{round(length * 1000)}": (finger_w, fingers, length)
             for length in lengths for index, (finger_w, fingers) in enumerate(sizes)}
    samples = [{"seed": number + 1, "pairs": {}} for number in range(count)]
    for name, (finger_w, fingers, length) in named.items():
        for device in avt_fit.DEVICES:
            sigma = law(device, finger_w, fingers, length)
            for sample, dvgs, di in zip(samples, generator.normal(0, sigma, count), generator.normal(0, 0.5, count)):
                sample["pairs"][f"{name}:{device}"] = figures(dvgs, di)
    return {"kit": kit, "corner": "tt",
            "sizes": {name: {"finger_w_um": w, "fingers": f, "l_um": l} for name, (w, f, l) in named.items()},
            "samples": samples}


def exact_entries(sigmas, sizes, length, count=40):
    """Entries of fit_group whose sample sigma is exactly the one given at each size."""
    draws = np.random.default_rng(5).normal(size=count)
    draws = (draws - draws.mean()) / draws.std(ddof=1)
    return [(finger_w, fingers, length, list(sigma * draws), list(0.5 * draws))
            for (finger_w, fingers), sigma in zip(sizes, sigmas)]


def areas_of(sizes, length):
    return np.array([finger_w * fingers * length for finger_w, fingers in sizes])


def write(table, path):
    path.write_text(json.dumps(table))
    return path


def run_command(*args):
    start = time.monotonic()
    done = subprocess.run([sys.executable, "-m", "snalt.sizing.avt", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    print(f"avt {args[0]}: exit {done.returncode} after {time.monotonic() - start:.1f} s")
    return done


def bisect(function, low, high, target):
    """Where a rising function crosses the target: a bracket (low, high) a few ulps wide."""
    for _ in range(200):
        middle = (low + high) / 2
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return low, high


@pytest.fixture(scope="module")
def known_table():
    return draw_table()


# recover known mismatch

def test_known_avt_recovered(known_table):
    fits = avt_fit.fit_all(known_table)
    assert len(fits) == 4
    found = avt_fit.groups(known_table)
    for fit in fits:
        device, length = fit["device"], fit["l_um"]
        truth = TRUE_AVT[device]
        low, high = fit["a_vt_ci_mv_um"]
        print(f"{device} L = {length:g} um: A_VT {fit['a_vt_mv_um']:.3f} +- {fit['a_vt_se_mv_um']:.3f} mV um "
              f"(90 % {low:.3f} to {high:.3f}), true {truth:g}; B {fit['floor_mv']:.3f} mV, true {TRUE_FLOOR[device]:g}; "
              f"chi2 {fit['chi2']:.2f} over {fit['dof']}")
        assert abs(fit["a_vt_mv_um"] - truth) < 3.3 * fit["a_vt_se_mv_um"]
        assert low <= truth <= high
        assert fit["chi2"] < fit["chi2_limit"]

        # refit without holding the floor at zero, to read B^2 and its standard error
        entries = sorted(found[(device, length)], key=lambda entry: (entry[0] * entry[1], entry[0]))
        areas = np.array([entry[0] * entry[1] * length for entry in entries])
        variances = [np.var(entry[3], ddof=1) for entry in entries]
        matrix = avt_fit.design(areas, np.array([entry[0] for entry in entries]), length)
        coefficients, covariance, _ = stats.weighted_fit(variances, 40, matrix)
        floor, error = coefficients[1], math.sqrt(covariance[1, 1])
        print(f"  B^2 {floor:.3f} +- {error:.3f} mV^2, true {TRUE_FLOOR[device] ** 2:g}")
        assert abs(floor - TRUE_FLOOR[device] ** 2) < 3.3 * error
        assert fit["floor_mv"] == pytest.approx(math.sqrt(max(floor, 0.0)), rel=1e-9)


def test_order_of_sizes_does_not_matter(known_table):
    reversed_table = dict(known_table)
    reversed_table["sizes"] = dict(reversed(list(known_table["sizes"].items())))
    reversed_table["samples"] = [{"seed": sample["seed"], "pairs": dict(reversed(list(sample["pairs"].items())))}
                                 for sample in known_table["samples"]]
    forward, backward = avt_fit.fit_all(known_table), avt_fit.fit_all(reversed_table)
    for one, other in zip(forward, backward):
        print(f"{one['device']} L = {one['l_um']:g} um: A_VT {one['a_vt_mv_um']:.12f} and {other['a_vt_mv_um']:.12f}")
        for key in ("a_vt_mv_um", "a_vt_se_mv_um", "floor_mv", "chi2", "a_beta_pct_um"):
            assert other[key] == pytest.approx(one[key], rel=1e-12, abs=1e-12), key
        assert [size["area_um2"] for size in one["sizes"]] == [size["area_um2"] for size in other["sizes"]]


# refuse misfits and negative terms

def test_misfit_fails_on_chi_square():
    # double the sigma of the 1 um x 2 size
    def doubled(device, finger_w, fingers, length):
        return known_law(device, finger_w, fingers, length) * (2 if (finger_w, fingers) == (1.0, 2) else 1)

    table = draw_table(doubled, lengths=(0.5,))
    entries = avt_fit.groups(table)[("nfet", 0.5)]
    with pytest.raises(avt_fit.AvtError, match="chi-square .* past the 99.9% point .* does not fit") as caught:
        avt_fit.fit_group("sg13g2", "nfet", 0.5, entries, 40)
    print(f"one size at twice its sigma: {caught.value}")


def test_chi_square_just_past_its_limit():
    sigmas = np.sqrt(25 / areas_of(SWEEP, 0.5) + 1)
    matrix = avt_fit.design(areas_of(SWEEP, 0.5), np.array([w for w, _ in SWEEP]), 0.5)
    spoil = np.array([1.0, 1.0, 2.0, 1.0, 1.0, 1.0])

    # spoil one size's variance until chi-square reaches its limit
    def chi2(step):
        return avt_fit.fit_variance(sigmas ** 2 * spoil ** step, 40, matrix, ["A_VT^2", "B^2"])[2]

    low, high = bisect(chi2, 0.0, 3.0, stats.chi2_quantile(avt_fit.MISFIT, 5))
    inside = exact_entries(sigmas * np.sqrt(spoil ** (low * (1 - 1e-6))), SWEEP, 0.5)
    outside = exact_entries(sigmas * np.sqrt(spoil ** (high * (1 + 1e-6))), SWEEP, 0.5)
    fit = avt_fit.fit_group("sg13g2", "nfet", 0.5, inside, 40)
    print(f"chi-square {fit['chi2']:.6f} against {fit['chi2_limit']:.6f} passes")
    assert fit["dof"] == 5 and fit["chi2"] < fit["chi2_limit"]
    with pytest.raises(avt_fit.AvtError, match="chi-square 20.52 over 5 degrees of freedom is past") as caught:
        avt_fit.fit_group("sg13g2", "nfet", 0.5, outside, 40)
    print(f"just past: {caught.value}")


def test_floor_falling_as_one_over_width_fails():
    # follow the landed cross-coupled pair, 33.6 mV at 0.3 um2 and half of it at twice the area
    sigmas = 10.08 / areas_of(SWEEP, 0.15)
    print("sigmas " + ", ".join(f"{sigma:.1f}" for sigma in sigmas) + " mV at L = 0.15 um")
    with pytest.raises(avt_fit.AvtError, match="B\\^2 fits to -.*below zero by .* standard errors") as caught:
        avt_fit.fit_group("sky130", "pfet", 0.15, exact_entries(sigmas, SWEEP, 0.15), 40)
    print(f"1/W law: {caught.value}")


def test_negative_floor_names_its_group():
    sigmas = 10.08 / areas_of(SWEEP, 0.15)
    with pytest.raises(avt_fit.AvtError, match="sky130 pfet L = 0.15 um") as caught:
        avt_fit.fit_group("sky130", "pfet", 0.15, exact_entries(sigmas, SWEEP, 0.15), 40)
    print(f"1/W law: {caught.value}")


def test_floor_just_below_zero_is_held_or_fails():
    areas = areas_of(SWEEP, 0.5)
    matrix = avt_fit.design(areas, np.array([w for w, _ in SWEEP]), 0.5)

    # find the offset at which B^2 sits exactly NEGATIVE_LIMIT standard errors below zero
    def below(offset):
        coefficients, covariance, _ = stats.weighted_fit(25 / areas - offset, 40, matrix)
        return -coefficients[1] / math.sqrt(covariance[1, 1])

    low, high = bisect(below, 0.0, 3.0, avt_fit.NEGATIVE_LIMIT)
    print(f"B^2 reaches {avt_fit.NEGATIVE_LIMIT:.4f} standard errors below zero at an offset of {high:.6f} mV^2")
    result, _, chi2, dof = avt_fit.fit_variance(25 / areas - low * (1 - 1e-6), 40, matrix, ["A_VT^2", "B^2"])
    print(f"just inside: B^2 held at {result['B^2'][0]}, A_VT^2 {result['A_VT^2'][0]:.3f}, chi2 {chi2:.2f} over {dof}")
    assert result["B^2"] == (0.0, 0.0) and dof == 5
    with pytest.raises(avt_fit.AvtError, match="B\\^2 fits to .*below zero by 3.1 standard errors"):
        avt_fit.fit_variance(25 / areas - high * (1 + 1e-6), 40, matrix, ["A_VT^2", "B^2"])

    # pass a floor one standard error below zero, held at B = 0
    offset = bisect(below, 0.0, 3.0, 1.0)[0]
    fit = avt_fit.fit_group("sg13g2", "nfet", 0.5, exact_entries(np.sqrt(25 / areas - offset), SWEEP, 0.5), 40)
    print(f"one standard error below zero: A_VT {fit['a_vt_mv_um']:.3f} mV um, B {fit['floor_mv']}, "
          f"chi2 {fit['chi2']:.2f} over {fit['dof']}")
    assert fit["floor_mv"] == 0.0 and fit["chi2"] < fit["chi2_limit"]


def test_worst_negative_term_is_named_in_both_orders():
    # give two terms below zero by unequal margins, each the worse once, in both column orders
    steps = np.linspace(0.0, 10.0, 8)
    columns = {"C": np.ones_like(steps), "slope": steps, "curve": steps ** 2}
    for truth, worst in [({"C": 100.0, "slope": -2.0, "curve": -0.1}, "slope"),
                         ({"C": 100.0, "slope": -1.0, "curve": -0.3}, "curve")]:
        variances = sum(truth[name] * column for name, column in columns.items())
        for names in (["C", "slope", "curve"], ["C", "curve", "slope"]):
            matrix = np.column_stack([columns[name] for name in names])
            coefficients, covariance, _ = stats.weighted_fit(variances, 40000, matrix)
            margins = {name: float(-value / math.sqrt(variance))
                       for name, value, variance in zip(names, coefficients, np.diag(covariance)) if value < 0}
            assert min(margins.values()) > avt_fit.NEGATIVE_LIMIT and max(margins, key=margins.get) == worst
            with pytest.raises(avt_fit.AvtError, match=f"^{worst} fits to") as caught:
                avt_fit.fit_variance(variances, 40000, matrix, names)
            print(f"order {names}: margins " + ", ".join(f"{name} {value:.2f}" for name, value in margins.items())
                  + f"; {caught.value}")


def test_avt_fitting_to_zero_fails():
    areas = areas_of(SWEEP, 0.5)
    entries = exact_entries(np.sqrt(4.0 - 0.02 / areas), SWEEP, 0.5)
    with pytest.raises(avt_fit.AvtError, match="A_VT fits to zero") as caught:
        avt_fit.fit_group("sg13g2", "nfet", 0.5, entries, 40)
    print(f"a flat sigma: {caught.value}")


# hold the limits on sizes and samples

def test_size_count_limit():
    sizes = [(1.0, 1), (1.0, 4), (2.0, 4), (4.0, 8)]
    sigmas = np.sqrt(25 / areas_of(sizes, 0.5) + 1)
    fit = avt_fit.fit_group("sg13g2", "nfet", 0.5, exact_entries(sigmas, sizes, 0.5), 40)
    print(f"4 sizes: A_VT {fit['a_vt_mv_um']:.4f} mV um")
    assert fit["a_vt_mv_um"] == pytest.approx(5.0, rel=1e-9)
    with pytest.raises(avt_fit.AvtError, match="3 sizes, at least 4 are needed") as caught:
        avt_fit.fit_group("sg13g2", "nfet", 0.5, exact_entries(sigmas[1:], sizes[1:], 0.5), 40)
    print(f"3 sizes: {caught.value}")


def test_area_span_limit():
    for span, passes in [(16 * (1 + 1e-6), True), (16 * (1 - 1e-6), False)]:
        sizes = [(1.0, 1), (1.0, 2), (1.0, 4), (span, 1)]
        entries = exact_entries(np.sqrt(25 / areas_of(sizes, 0.5) + 1), sizes, 0.5)
        if passes:
            fit = avt_fit.fit_group("sg13g2", "nfet", 0.5, entries, 40)
            print(f"span {span:.7f}: A_VT {fit['a_vt_mv_um']:.4f} mV um")
        else:
            with pytest.raises(avt_fit.AvtError, match="gate areas span 16, at least 16 is needed") as caught:
                avt_fit.fit_group("sg13g2", "nfet", 0.5, entries, 40)
            print(f"span {span:.7f}: {caught.value}")


def test_sample_count_limit():
    sigmas = np.sqrt(25 / areas_of(SWEEP, 0.5) + 1)
    fit = avt_fit.fit_group("sg13g2", "nfet", 0.5, exact_entries(sigmas, SWEEP, 0.5), 40)
    assert fit["samples"] == 40
    for count in (39, 41):
        with pytest.raises(avt_fit.AvtError, match=f"\\[{count}\\] samples a size, 40 are needed") as caught:
            avt_fit.fit_group("sg13g2", "nfet", 0.5, exact_entries(sigmas, SWEEP, 0.5, count), 40)
        print(f"{count} samples: {caught.value}")

    # short one size only
    entries = exact_entries(sigmas, SWEEP, 0.5)
    entries[2] = (*entries[2][:3], entries[2][3][:39], entries[2][4])
    with pytest.raises(avt_fit.AvtError, match="\\[39, 40\\] samples a size"):
        avt_fit.fit_group("sg13g2", "nfet", 0.5, entries, 40)


# refuse bad sample files

def spoil(table, case):
    """A copy of a good sample table with one fault."""
    table = json.loads(json.dumps(table))
    first = next(iter(table["samples"][0]["pairs"]))
    if case == "three sizes":
        table["sizes"] = {name: size for name, size in table["sizes"].items() if not name.startswith(("x0", "x1", "x2"))}
    elif case == "narrow span":
        table["sizes"] = {name: size for name, size in table["sizes"].items() if name.startswith(("x1", "x2", "x3", "x4"))}
    elif case == "39 samples":
        table["samples"].pop()
    elif case == "nan figure":
        table["samples"][3]["pairs"][first]["dvgs_mv"] = math.nan
    elif case == "missing figure":
        del table["samples"][3]["pairs"][first]["di_pct"]
    elif case == "sample kit nokit":
        table["kit"] = "nokit"
    return table


BAD_FILES = {
    "three sizes": "3 sizes, at least 4 are needed",
    "narrow span": "gate areas span 4, at least 16 is needed",
    "39 samples": "\\[39\\] samples a size, 40 are needed",
    "nan figure": "seed 4: pair x0_500 \\(nfet\\) has a figure that is not a number",
    "missing figure": "seed 4: pair x0_500 \\(nfet\\) lacks a figure or has a garbled one",
    "sample kit nokit": "unknown kit 'nokit'",
    "missing file": "sample file is missing",
    "garbled file": "not a readable sample file",
    "command kit nokit": "unknown kit 'nokit'",
}


def bad_file(known_table, case, folder):
    path = folder / f"{case.replace(' ', '_')}.json"
    if case == "missing file":
        return path
    if case == "garbled file":
        text = json.dumps(known_table)
        path.write_text(text[:len(text) // 2])
        return path
    return write(spoil(known_table, case), path)


def test_good_file_through_command(known_table, tmp_path):
    out = tmp_path / "avt.json"
    done = run_command("sg13g2", "--samples", write(known_table, tmp_path / "good.json"), "--no-check", "--out", out)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    fits = json.loads(out.read_text())["fits"]
    assert [(fit["device"], fit["l_um"]) for fit in fits] == [("nfet", 0.13), ("nfet", 0.5), ("pfet", 0.13), ("pfet", 0.5)]
    assert done.stdout.count("avt: sg13g2 ") == 4


@pytest.mark.parametrize("case", BAD_FILES)
def test_bad_file_through_command(known_table, case, tmp_path):
    path = bad_file(known_table, case, tmp_path)
    kit = "nokit" if case == "command kit nokit" else "sg13g2"
    out = tmp_path / "avt.json"
    done = run_command(kit, "--samples", path, "--no-check", "--out", out)
    print(done.stderr.strip())
    assert done.returncode == 1
    assert done.stderr.startswith("error: ") and "Traceback" not in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1
    assert re.search(BAD_FILES[case], done.stderr)
    assert not out.exists()


@pytest.mark.parametrize("case", ["missing file", "garbled file", "sample kit nokit", "nan figure", "missing figure",
                                  "39 samples"])
def test_bad_file_through_functions(known_table, case, tmp_path):
    path = bad_file(known_table, case, tmp_path)
    error = kits.KitError if "nokit" in case else avt_fit.AvtError
    with pytest.raises(error, match=BAD_FILES[case]) as caught:
        avt_fit.fit_all(avt_fit.read_samples(path))
    print(f"{case}: {caught.value}")


# Each of these garbled files ends in a traceback or in a message that does not name the bad size or seed,
# because groups() trusts the shape of a sample and main() does not catch stats.StatsError.
# Each garbled shape and what its error message must name
GARBLED_SHAPES = {
    "pairs not an object": "seed 3",
    "no variation": "sample variance is zero",
    "zero fingers": "x0_500",
    "negative width": "x0_500",
}


def garble_shape(table, case):
    table = json.loads(json.dumps(table))
    if case == "pairs not an object":
        table["samples"][2]["pairs"] = []
    elif case == "no variation":
        for sample in table["samples"]:
            sample["pairs"]["x0_500:nfet"]["dvgs_mv"] = 0.0
    elif case == "zero fingers":
        table["sizes"]["x0_500"]["fingers"] = 0
    elif case == "negative width":
        table["sizes"]["x0_500"]["finger_w_um"] = -0.5
    return table


@pytest.mark.parametrize("case", GARBLED_SHAPES)
def test_garbled_shape_through_command(known_table, case, tmp_path):
    path = write(garble_shape(known_table, case), tmp_path / "garbled.json")
    done = run_command("sg13g2", "--samples", path, "--no-check", "--out", tmp_path / "avt.json")
    print(done.stderr.strip().splitlines()[-1])
    assert done.returncode == 1
    assert done.stderr.startswith("error: ") and len(done.stderr.strip().splitlines()) == 1
    assert GARBLED_SHAPES[case] in done.stderr


def test_samples_of_another_kit(known_table, tmp_path):
    done = run_command("sky130", "--samples", write(known_table, tmp_path / "good.json"), "--no-check",
                       "--out", tmp_path / "avt.json")
    assert done.returncode == 1 and "samples of kit sg13g2, not sky130" in done.stderr


# fit the real SKY130 sweep

def test_sky130_short_nfet_needs_the_narrow_factor(monkeypatch):
    table = avt_fit.read_samples(CASES / "avt_samples_sky130.json")
    entries = avt_fit.groups(table)[("nfet", 0.15)]
    fit = avt_fit.fit_group("sky130", "nfet", 0.15, entries, 40)
    print(f"with the narrow-finger factor: A_VT {fit['a_vt_mv_um']:.3f} mV um, B {fit['floor_mv']:.3f} mV, "
          f"chi2 {fit['chi2']:.2f} over {fit['dof']} (limit {fit['chi2_limit']:.2f})")
    assert fit["chi2"] < fit["chi2_limit"] and fit["extra_terms"][0]["name"] == "narrow_finger"

    # drop the card's term and fit the bare form
    monkeypatch.setattr(avt_fit, "EXTRA_TERMS", {})
    with pytest.raises(avt_fit.AvtError, match="below zero|chi-square .* past") as caught:
        avt_fit.fit_group("sky130", "nfet", 0.15, entries, 40)
    print(f"without it: {caught.value}")

    # check that the long nfet needs it too, and that the pfet, which has no such term, fits as it is
    with pytest.raises(avt_fit.AvtError, match="below zero|chi-square .* past") as caught:
        avt_fit.fit_group("sky130", "nfet", 0.5, avt_fit.groups(table)[("nfet", 0.5)], 40)
    print(f"nfet L = 0.5 um without it: {caught.value}")
    for length in (0.15, 0.5):
        result = avt_fit.fit_group("sky130", "pfet", length, avt_fit.groups(table)[("pfet", length)], 40)
        print(f"pfet L = {length:g} um: chi2 {result['chi2']:.2f} over {result['dof']}")


# read the bench output

def printed(pairs, missing=None, garbled=None):
    """Bench output of one seed: pairs {name: (nfet figures, pfet figures)}; pair xlong2 may lose or garble a figure."""
    lines = ["op sweep"]
    for name, by_device in pairs.items():
        lines.append(f"pair {name}")
        for device, values in zip(avt_fit.DEVICES, by_device):
            for figure, value in values.items():
                key = f"{device}_{figure}"
                if name == "xlong2" and key == missing:
                    continue
                text = garbled[1] if garbled and name == "xlong2" and key == garbled[0] else f"{value:.10g}"
                lines.append(f"{key} = {text}")
    return "\n".join(lines) + "\n"


PAIRS = {"xlong1": (figures(3.25, 0.5), figures(-1.5, 0.2)), "xlong2": (figures(-0.75, -0.1), figures(2.0, 0.3))}


def test_parse_run_in_both_orders():
    forward = avt_fit.parse_run(printed(PAIRS), ["xlong1", "xlong2"], 7)
    backward = avt_fit.parse_run(printed(dict(reversed(list(PAIRS.items())))), ["xlong2", "xlong1"], 7)
    print(f"xlong1 nfet {forward[('xlong1', 'nfet')]['dvgs_mv']} mV, xlong2 nfet {forward[('xlong2', 'nfet')]['dvgs_mv']} mV")
    assert forward == backward
    assert forward[("xlong1", "nfet")]["dvgs_mv"] == 3.25 and forward[("xlong2", "pfet")]["dvgs_mv"] == 2.0


def test_parse_run_refuses_gaps_and_garble():
    pairs = ["xlong1", "xlong2"]
    with pytest.raises(avt_fit.AvtError, match="seed 7: pair xlong2 printed no nfet vgs_a"):
        avt_fit.parse_run(printed({"xlong1": PAIRS["xlong1"]}), pairs, 7)
    with pytest.raises(avt_fit.AvtError, match="seed 7: pair xlong2 printed no pfet id_a_step"):
        avt_fit.parse_run(printed(PAIRS, missing="pfet_id_a_step"), pairs, 7)
    for garble, message in [("nan", "seed 7: pair xlong2 printed nfet dvgs_mv = nan"),
                            ("abc", "seed 7: pair xlong2 printed an unreadable nfet_dvgs_mv: 'abc'"),
                            ("", "seed 7: pair xlong2 printed no nfet dvgs_mv")]:
        with pytest.raises(avt_fit.AvtError, match=message) as caught:
            avt_fit.parse_run(printed(PAIRS, garbled=("nfet_dvgs_mv", garble)), pairs, 7)
        print(f"'{garble}': {caught.value}")
    with pytest.raises(avt_fit.AvtError, match="seed 7: figure 'nfet_vgs_a = 0.4' before any pair"):
        avt_fit.parse_run("nfet_vgs_a = 0.4\n", pairs, 7)


# take the current factor from two points

@pytest.mark.parametrize("threshold_mv, beta_pct", [(2.0, 1.0), (-3.0, 0.4), (1.0, -2.0)])
def test_beta_mismatch_by_hand(threshold_mv, beta_pct):
    dvgs_mv = threshold_mv - beta_pct / 100 / MODERATE * 1000
    di_pct = (beta_pct / 100 - STRONG * threshold_mv / 1000) * 100
    found = avt_fit.beta_mismatch_pct(figures(dvgs_mv, di_pct))
    print(f"dVT {threshold_mv} mV, dbeta {beta_pct} %: dVGS {dvgs_mv:.4f} mV, dI/I {di_pct:.4f} %, found {found:.9f} %")
    assert found == pytest.approx(beta_pct, rel=1e-9)


def test_beta_needs_moderate_above_strong():
    values = figures(1.0, 0.1)
    values["vgs_a_step"] = values["vgs_a"] + math.log(avt_fit.CURRENT_STEP) / (STRONG * (1 - 1e-6))
    with pytest.raises(avt_fit.AvtError, match="the moderate point must have the higher gm/Id") as caught:
        avt_fit.beta_mismatch_pct(values)
    print(f"moderate just below strong: {caught.value}")
    values["vgs_a_step"] = values["vgs_a"] + math.log(avt_fit.CURRENT_STEP) / (STRONG * (1 + 1e-6))
    assert math.isfinite(avt_fit.beta_mismatch_pct(values))
    values = figures(1.0, 0.1)
    values["id_a_step"] = values["id_a"]
    with pytest.raises(avt_fit.AvtError, match="higher gm/Id"):
        avt_fit.beta_mismatch_pct(values)
