"""Noise bench tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from snalt.benches import noise

ROOT = Path(__file__).resolve().parents[1]


def draw(sigma, mean, count, span, seed):
    """Decisions of a comparator with Gaussian noise against an even ramp over span either side of zero."""
    rng = np.random.default_rng(seed)
    levels = np.linspace(-span, span, count)
    ones = (levels + sigma * rng.standard_normal(count) > mean).astype(float)
    return levels, ones


# Gaussian fit

@pytest.mark.parametrize("sigma, mean", [(0.4e-3, 0.0), (0.4e-3, 0.2e-3), (0.8e-3, -0.1e-3)])
def test_fit_recovers_a_known_sigma(sigma, mean):
    """Over 20 seeds the fitted sigma's spread matches the error that the fit reports, and its mean lies on the
    true sigma within that error."""
    found = [noise.probit_fit(*draw(sigma, mean, 1091, 2 * sigma, seed)) for seed in range(20)]
    sigmas = np.array([fit["sigma"] for fit in found])
    reported = np.mean([fit["sigma_error"] for fit in found])
    print(f"sigma {sigma * 1e3:.2f} mV, mean {mean * 1e3:.2f} mV: fitted {sigmas.mean() * 1e3:.4f} mV, "
          f"spread {sigmas.std(ddof=1) / sigma:.3f}, reported {reported / sigma:.3f}")
    assert abs(sigmas.mean() - sigma) < 2 * reported
    assert 0.6 < sigmas.std(ddof=1) / reported < 1.5
    assert abs(np.mean([fit["mean"] for fit in found]) - mean) < 2 * np.mean([fit["mean_error"] for fit in found])


def test_fit_error_near_five_percent():
    """The number of decisions of the bench gives the fit about 5 % of relative error at the design's span."""
    fit = noise.probit_fit(*draw(0.5e-3, 0.0, 1091, 1.0e-3, 7))
    print(f"relative error {fit['sigma_error'] / fit['sigma']:.4f}")
    assert 0.04 < fit["sigma_error"] / fit["sigma"] < 0.065


def test_fit_takes_the_levels_in_either_order():
    levels, ones = draw(0.4e-3, 0.0, 501, 0.8e-3, 3)
    forward = noise.probit_fit(levels, ones)
    backward = noise.probit_fit(levels[::-1], ones[::-1])
    print(f"forward {forward['sigma'] * 1e3:.5f} mV, backward {backward['sigma'] * 1e3:.5f} mV")
    assert forward["sigma"] == pytest.approx(backward["sigma"], rel=1e-9)
    assert forward["mean"] == pytest.approx(backward["mean"], rel=1e-6, abs=1e-12)


def test_fit_sense():
    """A comparator whose ones fall as the input rises has its outputs swapped, which the fit refuses."""
    levels, ones = draw(0.4e-3, 0.0, 501, 0.8e-3, 3)
    with pytest.raises(noise.NoiseError, match="does not follow INP"):
        noise.probit_fit(levels, 1 - ones)
    print("swapped outputs refused")


@pytest.mark.parametrize("case, levels, ones, message", [
    ("all ones", np.linspace(-1, 1, 50), np.ones(50), "same sign"),
    ("one clean switch", np.linspace(-1, 1, 50), (np.linspace(-1, 1, 50) > 0).astype(float), "once and never again"),
    ("too few", [0.0, 1.0], [0.0, 1.0], "at least 3"),
    ("unequal", [0.0, 1.0, 2.0], [0.0, 1.0], "at least 3"),
    ("not a decision", [0.0, 1.0, 2.0, 3.0], [0.0, 0.5, 1.0, 0.0], "neither 0 nor 1"),
    ("a NaN level", [0.0, math.nan, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0], "not finite"),
])
def test_fit_refuses(case, levels, ones, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.probit_fit(levels, ones)
    print(f"{case}: refused")


# densities of the sources

def test_source_rms_by_hand():
    """A held Gaussian draw of rms a every step has 2 a^2 step of one-sided density: 1e-16 V^2/Hz held 50 ps is
    1 mV rms, and 4 k T gm of 1 mS at 300 K held 20 ps is 0.643 uA rms."""
    temp = 300 - 273.15
    found = noise.sources({"input_density": 1e-16}, {"latch_gm": 1e-3, "input_gm": 0.0}, temp, 20e-12, 50e-12)
    print(", ".join(f"{name} {value:.5g}" for name, value in found.items()))
    assert found["noise_input"] == pytest.approx(1e-3, rel=1e-9)
    assert found["noise_latch"] == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300 * 1e-3 / 40e-12), rel=1e-9)
    assert found["noise_latch"] == pytest.approx(0.643e-6, rel=1e-3)


def test_estimate_by_hand():
    """1e-8 V^2 at the output through a gain of 4 is 25 uV; kT/C of two 10 fF nodes at 300 K is 0.910 mV, 0.228 mV
    through the gain."""
    found = noise.estimate({"output_integrated": 1e-8, "gain": 4.0}, {"latch_c": 10e-15}, 300 - 273.15)
    print(", ".join(f"{name} {value * 1e3:.4f} mV" for name, value in found.items()))
    assert found["preamplifier_v"] == pytest.approx(25e-6, rel=1e-9)
    assert found["latch_v"] == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 / 10e-15) / 4, rel=1e-9)
    assert found["estimate_v"] == pytest.approx(math.hypot(25e-6, found["latch_v"]), rel=1e-12)


# spectra and operating points

def write_spectrum(path, frequency, inoise, onoise):
    path.write_text("".join(f"{f:.9e} {i:.9e} {f:.9e} {o:.9e}\n" for f, i, o in zip(frequency, inoise, onoise)))
    return path


def test_density_of_a_single_pole(tmp_path):
    """A flat input density of 10 nV/rtHz through a gain of 4 with one pole at 1 GHz: the output integrates to
    (40 nV)^2 pi/2 1 GHz, within 2 % on a grid to 100 GHz."""
    frequency = np.logspace(5, 11, 601)
    onoise = 40e-9 / np.sqrt(1 + (frequency / 1e9) ** 2)
    path = write_spectrum(tmp_path / "noise.txt", frequency, np.full_like(frequency, 10e-9), onoise)
    found = noise.read_density(path, 5e8)
    expected = (40e-9) ** 2 * math.pi / 2 * 1e9
    print(f"integrated {found['output_integrated']:.4g} V^2 against {expected:.4g}, gain {found['gain']:.4f}")
    assert found["input_density"] == pytest.approx(1e-16, rel=1e-6)
    assert found["gain"] == pytest.approx(4.0, rel=1e-6)
    assert found["output_integrated"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("case, change, message", [
    ("clock outside", lambda f, i, o: (f[:200], i[:200], o[:200]), "misses the clock"),
    ("zero density", lambda f, i, o: (f, np.where(f > 1e9, 0.0, i), o), "not positive"),
])
def test_density_refuses(case, change, message, tmp_path):
    frequency = np.logspace(5, 11, 601)
    spectrum = change(frequency, np.full_like(frequency, 10e-9), np.full_like(frequency, 40e-9))
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_density(write_spectrum(tmp_path / "noise.txt", *spectrum), 5e8)
    print(f"{case}: refused")


def test_density_of_a_missing_file(tmp_path):
    with pytest.raises(noise.measure.MeasureError, match="missing"):
        noise.read_density(tmp_path / "none.txt", 5e8)
    print("missing spectrum refused")


def balanced(value=1e-15, apart=0.0):
    found = {f"{role}_{quantity}": value for role in noise.stimulus.BALANCE_DEVICES
             for quantity in noise.stimulus.BALANCE_QUANTITIES}
    return found | {"drive_n_gm": 400e-6, "drive_p_gm": 100e-6, "balance_lp_v": 0.75, "balance_ln_v": 0.75 + apart}


def test_balance_by_hand():
    """Four gates of four capacitances and three drains of three, each 1 fF, are 22 fF; gm is 500 uS."""
    found = noise.balance(balanced())
    print(f"C {found['latch_c'] * 1e15:.2f} fF, gm {found['latch_gm'] * 1e6:.1f} uS")
    assert found["latch_c"] == pytest.approx(22e-15, rel=1e-9)
    assert found["latch_gm"] == pytest.approx(500e-6, rel=1e-9)


@pytest.mark.parametrize("case, found, message", [
    ("unbalanced just past 1 mV", balanced(apart=1.01e-3), "balanced point"),
    ("no node voltage", {key: value for key, value in balanced().items() if key != "balance_ln_v"}, "balanced point"),
    ("a missing gm", {key: value for key, value in balanced().items() if key != "drive_p_gm"}, "drive_p_gm"),
    ("a NaN", balanced() | {"gate_n_cgg": math.nan}, "gate_n_cgg"),
])
def test_balance_refuses(case, found, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.balance(found)
    print(f"{case}: refused")


def test_balance_just_inside_1_mv():
    noise.balance(balanced(apart=0.99e-3))
    print("0.99 mV apart: balanced")


# decisions read from the waveform

def test_decisions_read_each_period(tmp_path):
    """The outputs hold one decision a period, read at the end of the period; the level is the ramp's value at the
    clock edge in the middle of that period."""
    period, count = 2e-9, 5
    about = {"period_s": period, "decisions": count, "stop_s": (count + 1) * period, "vdd": 1.8}
    pattern = [1, 0, 0, 1, 1]
    time = np.arange(count + 2) * period
    outp = [0.0] + [1.8 * value for value in pattern] + [0.0]
    rows = "".join(f"{t:.9e} {p:.6f} {t:.9e} {1.8 - p:.6f}\n" for t, p in zip(time, outp))
    (tmp_path / "noise.txt").write_text(rows)
    levels, ones = noise.decisions(tmp_path / "noise.txt", about, (-1e-3, 1e-3))
    print(f"levels {[f'{value * 1e3:.3f}' for value in levels]} mV, ones {ones}")
    assert ones == [float(value) for value in pattern]
    assert levels[0] == pytest.approx(-1e-3 + 2e-3 * (period / 2) / about["stop_s"], rel=1e-9)


def test_decisions_refuse_an_undecided_period(tmp_path):
    period, count = 2e-9, 3
    about = {"period_s": period, "decisions": count, "stop_s": (count + 1) * period, "vdd": 1.8}
    time = np.arange(count + 2) * period
    outp = [0.0, 1.8, 0.95, 1.8, 0.0]
    (tmp_path / "noise.txt").write_text("".join(f"{t:.9e} {p:.6f} {t:.9e} {1.8 - p:.6f}\n" for t, p in zip(time, outp)))
    with pytest.raises(noise.NoiseError, match="holds no decision"):
        noise.decisions(tmp_path / "noise.txt", about, (-1e-3, 1e-3))
    print("undecided period refused")


def test_main_without_signoff(tmp_path, capsys, monkeypatch):
    """Outside signoff the command has no run folder or header, and fails with a message."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    description = tmp_path / "noise.json"
    noise.stimulus.write_description("noise", 2e-9, 3e-15, description,
                                     {"kit": "sky130", "schematic": "x", "density_deck": "y", "deck": "z"})
    assert noise.main([str(description)]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert "signoff did not give" in error


def test_source_in_ngspice(tmp_path):
    """The bench's noise source in ngspice: trrandom of type 2 holds Gaussian draws of the given rms for each step,
    so its rms and its density at low frequency match the formula that sets it, and the same seed repeats."""
    rms, step = 1e-3, 50e-12
    deck = "\n".join(["* noise source", ".option seed=4001", f"INOISE 0 sum TRRANDOM(2 {step:g} 0 {rms:g} 0)",
                      "RNOISE sum 0 1", ".control", "tran 5p 400n 0 5p", "linearize v(sum)", "wrdata source.txt v(sum)",
                      ".endc", ".end"])
    found = []
    for attempt in range(2):
        folder = tmp_path / f"run{attempt}"
        noise.spice.run("sky130", deck, folder)
        found.append(np.loadtxt(folder / "source.txt")[:, 1])
    values = found[0]
    blocks = values[: values.size // 400 * 400].reshape(-1, 400).mean(axis=1)
    density = 2 * blocks.var() * 400 * 5e-12
    print(f"rms {values.std() * 1e3:.4f} mV, density {density:.3g} against {2 * rms ** 2 * step:.3g} V^2/Hz")
    assert values.std() == pytest.approx(rms, rel=0.05)
    assert density == pytest.approx(2 * rms ** 2 * step, rel=0.3)
    assert np.array_equal(found[0], found[1])


# against the separate estimate

@pytest.mark.parametrize("sigma, within", [(1.34, True), (1.36, False), (0.66, True), (0.64, False)])
def test_against_estimate_at_the_tolerance(sigma, within):
    """Just inside and just past 35 %, with the fit above and below the estimate."""
    ratio, found = noise.against_estimate(sigma * 1e-3, 1e-3)
    print(f"fit {sigma} mV against 1 mV: ratio {ratio:.3f}, within {found}")
    assert found == within


@pytest.mark.parametrize("sigma, estimate", [(math.nan, 1e-3), (1e-3, math.nan), (0.0, 1e-3), (1e-3, 0.0), (-1e-3, 1e-3)])
def test_against_estimate_refuses(sigma, estimate):
    with pytest.raises(noise.NoiseError, match="not a positive number"):
        noise.against_estimate(sigma, estimate)
    print(f"{sigma}, {estimate}: refused")


def test_noise_against_the_estimate_at_tt(tmp_path, monkeypatch):
    """The noise bench at tt, shortened to the decisions of a 10 % error so that it runs in under a minute, against
    the separate estimate of integrated preamplifier noise and the latch's kT/C, within 35 %."""
    from snalt import comparator_schematics
    from snalt.sizing import spice

    monkeypatch.setattr(noise.stimulus, "NOISE_ERROR", 0.10)
    params = ROOT / "build" / "params" / "comparator_sky130.json"
    comparator_schematics.build("sky130", params, tmp_path / "work", tmp_path / "netlist", tmp_path / "benches")
    about = noise.stimulus.read_description(tmp_path / "benches" / "noise.json")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(spice.header("sky130", spice.corner("sky130", "tt"))) + "\n")
    folder = tmp_path / "run"
    folder.mkdir()
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8",
                   "SIGNOFF_NETLIST": str(tmp_path / "netlist" / "comparator.spice")}
    found = noise.measure_noise(about, environment)
    print(f"{found['noise_decisions']} decisions: noise {found['noise_mv']:.4f} mV (error {found['noise_error_pct']:.1f} %), "
          f"estimate {found['noise_estimate_mv']:.4f} mV (preamplifier {found['noise_estimate_preamplifier_mv']:.4f}, "
          f"latch {found['noise_estimate_latch_mv']:.4f}), ratio {found['noise_estimate_ratio']:.3f}")
    assert found["noise_decisions"] < 400
    assert found["noise_estimate_within"] == 1


def test_decisions_need_the_supply(tmp_path):
    """Without the supply the read can't tell a held decision from none, so it refuses."""
    period, count = 2e-9, 2
    about = {"period_s": period, "decisions": count, "stop_s": (count + 1) * period}
    time = np.arange(count + 2) * period
    (tmp_path / "noise.txt").write_text("".join(f"{t:.9e} 1.8 {t:.9e} 0.0\n" for t in time))
    with pytest.raises(KeyError):
        noise.decisions(tmp_path / "noise.txt", about, (-1e-3, 1e-3))
    print("read without the supply refused")


def test_main_without_a_description_key(tmp_path, capsys):
    description = tmp_path / "noise.json"
    noise.stimulus.write_description("noise", 2e-9, 3e-15, description,
                                     {"kit": "sky130", "schematic": "x", "density_deck": "y", "deck": "z"})
    description.write_text(description.read_text().replace('"noise_input_step_s"', '"other"'))
    assert noise.main([str(description)]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert "has no noise_input_step_s" in error
