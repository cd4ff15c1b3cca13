"""Comparator noise bench"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from snalt import measure
from snalt.benches import runs, stimulus
from snalt.sizing import latch_study, spice

BOLTZMANN = 1.380649e-23

# Thermal noise of the latch devices as 4 k T gamma gm. gamma is taken as 1 for these 0.15 um devices, above the
# long-channel 2/3, because velocity saturation raises it.
GAMMA = 1.0

# Iterations of the Gaussian fit, which converges in under ten on the bench's decisions
ITERATIONS = 100


# The fitted sigma must agree with the separate estimate within this fraction
ESTIMATE_TOLERANCE = 0.35


class NoiseError(RuntimeError):
    pass


def against_estimate(sigma, estimate, tolerance=ESTIMATE_TOLERANCE):
    """The fitted sigma over the estimate, and whether it lies within the tolerance of 1; a figure that is missing or
    not positive fails."""
    if not (math.isfinite(sigma) and sigma > 0 and math.isfinite(estimate) and estimate > 0):
        raise NoiseError(f"the fitted sigma {sigma} or the estimate {estimate} is not a positive number")
    ratio = sigma / estimate
    return ratio, abs(ratio - 1) <= tolerance


def run(kit_name, header, netlist, deck, folder, parameters=None, seed=None):
    """Run one bench deck after the corner's models and the comparator's netlist; returns its printed figures."""
    if not Path(header).is_file():
        raise NoiseError(f"{header}: the model header is missing")
    try:
        cell = runs.cell_lines(netlist)
        bench = runs.bench_lines(deck, cell)
    except OSError as error:
        raise NoiseError(f"{error.filename}: the netlist or bench deck can't be read ({error.strerror})") from None
    lines = [f"* comparator noise, {Path(deck).stem}", f".include {Path(header).resolve()}", *cell]
    lines += [f".param {name}={value:.6g}" for name, value in (parameters or {}).items()]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += bench[1:]
    stdout = spice.run(kit_name, "\n".join(lines), folder)
    return dict(spice.figures(stdout))


def read_density(path, clock_hz):
    """Input-referred density at the clock frequency (V^2/Hz), the output noise integrated over the band (V^2), and
    the gain at the lowest frequency, from the .noise spectra of the density deck. The density is read at the clock
    frequency, where the preamplifier's flicker noise has fallen well below its thermal floor."""
    time, waves = measure.read_wrdata(path, ["inoise", "onoise"])
    frequency, inoise, onoise = time, waves["inoise"], waves["onoise"]
    if not frequency[0] < clock_hz < frequency[-1]:
        raise NoiseError(f"{path}: the spectrum from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz misses the clock")
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise NoiseError(f"{path}: a noise density that is not positive")
    density = float(np.interp(math.log(clock_hz), np.log(frequency), inoise)) ** 2
    power = onoise ** 2
    integrated = float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency)))
    return {"input_density": density, "output_integrated": integrated, "gain": float(onoise[0] / inoise[0])}


def balance(found):
    """gm of the latch devices that drive LN and the capacitance on LN at the latch's balanced point."""
    try:
        point = latch_study.c_over_gm(found, stimulus.BALANCE_DEVICES)
    except latch_study.StudyError as error:
        raise NoiseError(str(error)) from None
    return {"latch_gm": point["gm_s"], "latch_c": point["c_f"]}


def latch_window(path, vdd, period):
    """Time from CLK rising through VDD/2 until the latch nodes are VDD/2 apart, at 1 mV of input, in the first
    cycle, and the mean gm of the latch's input device over that time, while it integrates the input."""
    time, waves = measure.read_wrdata(path, ["clk", "lp", "ln", "input_gm"])
    edges = measure.crossings(time, waves["clk"], vdd / 2, rising=True)
    if not edges or edges[0] > period:
        raise NoiseError(f"{path}: CLK does not rise in the first period")
    apart = [moment for moment in measure.crossings(time, np.abs(waves["lp"] - waves["ln"]), vdd / 2, rising=True)
             if moment > edges[0]]
    if not apart:
        raise NoiseError(f"{path}: the latch nodes never came VDD/2 apart")
    moments, gm = measure.window(time, waves["input_gm"], edges[0], apart[0], "the input device's gm")
    mean = float(np.sum((gm[1:] + gm[:-1]) / 2 * np.diff(moments)) / (apart[0] - edges[0]))
    return apart[0] - edges[0], mean


def estimate(density, point, temp_c):
    """The separate estimate of the input-referred sigma: the preamplifier's output noise integrated over the whole
    band, referred through its gain, and the kT/C of both latch nodes referred through the same gain. The latch
    samples the preamplifier's output with an aperture short against the output's time constant, so nothing of the
    band is taken off."""
    kt = BOLTZMANN * (temp_c + 273.15)
    preamplifier = density["output_integrated"] / density["gain"] ** 2
    latch = 2 * kt / point["latch_c"] / density["gain"] ** 2
    return {"estimate_v": math.sqrt(preamplifier + latch), "preamplifier_v": math.sqrt(preamplifier),
            "latch_v": math.sqrt(latch)}


def sources(density, point, temp_c, step, input_step):
    """rms of each noise source: a Gaussian draw of rms a held for a step holds 2 a^2 step of one-sided density at
    low frequency."""
    kt = BOLTZMANN * (temp_c + 273.15)

    def rms(one_sided):
        return math.sqrt(one_sided / (2 * step))

    return {"noise_input": math.sqrt(density["input_density"] / (2 * input_step)),
            "noise_latch": rms(4 * kt * GAMMA * point["latch_gm"]),
            "noise_input_pair": rms(4 * kt * GAMMA * point["input_gm"])}


def probit_fit(levels, ones):
    """Maximum-likelihood mean and sigma of a Gaussian whose distribution function gives the chance of a one at each
    level, with the standard error of each. The fit is iteratively reweighted least squares of the chance as
    Phi(a + b x), and the errors come from the inverse of its Fisher information, carried to mean -a/b and sigma 1/b."""
    levels = np.asarray(levels, dtype=float)
    ones = np.asarray(ones, dtype=float)
    if levels.size != ones.size or levels.size < 3:
        raise NoiseError(f"{levels.size} levels for {ones.size} decisions, at least 3 of each are needed")
    if not np.all(np.isfinite(levels)) or not np.all(np.isin(ones, (0.0, 1.0))):
        raise NoiseError("a level is not finite or a decision is neither 0 nor 1")
    if np.all(ones == ones[0]):
        raise NoiseError("every decision has the same sign, so the ramp does not span the noise")
    order = np.argsort(levels, kind="stable")
    if np.all(np.diff(ones[order]) >= 0):
        raise NoiseError("the decisions switch once and never again, so the noise is below the ramp's resolution")

    # scale the levels so the fit works near unity
    scale = float(np.max(np.abs(levels))) or 1.0
    x = levels / scale
    design = np.column_stack([np.ones_like(x), x])
    coefficients = np.array([0.0, 1.0])
    for _ in range(ITERATIONS):
        eta = design @ coefficients
        chance = np.clip(0.5 * np.array([math.erfc(-value / math.sqrt(2)) for value in eta]), 1e-12, 1 - 1e-12)
        density = np.maximum(np.exp(-eta * eta / 2) / math.sqrt(2 * math.pi), 1e-300)
        weight = density * density / (chance * (1 - chance))
        response = eta + (ones - chance) / density
        information = design.T @ (design * weight[:, None])
        updated = np.linalg.solve(information, design.T @ (weight * response))
        if np.max(np.abs(updated - coefficients)) < 1e-10 * max(1.0, np.max(np.abs(updated))):
            coefficients = updated
            break
        coefficients = updated
    else:
        raise NoiseError(f"the Gaussian fit did not converge in {ITERATIONS} iterations")
    a, b = coefficients
    if not b > 0:
        raise NoiseError("the fraction of ones falls as the input rises, so OUTP does not follow INP")

    # errors of the mean and sigma, in the levels' own unit
    covariance = np.linalg.inv(information)
    sigma = scale / b
    mean = -a / b * scale
    gradient_mean = np.array([-1 / b, a / b ** 2]) * scale
    gradient_sigma = np.array([0.0, -1 / b ** 2]) * scale
    return {"mean": float(mean), "sigma": float(sigma),
            "mean_error": float(math.sqrt(gradient_mean @ covariance @ gradient_mean)),
            "sigma_error": float(math.sqrt(gradient_sigma @ covariance @ gradient_sigma))}


def decisions(path, about, ramp):
    """Level at each clock edge and the decision that the outputs hold one period later, 1 for OUTP high."""
    time, waves = measure.read_wrdata(path, ["outp", "outn"])
    period, count = about["period_s"], about["decisions"]
    low, high = ramp
    levels, ones = [], []
    for cycle in range(count):
        moment = (cycle + 1) * period
        index = np.flatnonzero(np.isclose(time, moment, rtol=0, atol=period * 1e-6))
        if index.size != 1:
            raise NoiseError(f"{path}: no sample at {moment:.9g} s, where cycle {cycle} is read")
        apart = waves["outp"][index[0]] - waves["outn"][index[0]]
        if abs(apart) < about["vdd"] / 2:
            raise NoiseError(f"{path}: at {moment:.9g} s the outputs are {apart:.3g} V apart, which holds no decision")
        edge = cycle * period + period / 2
        levels.append(low + (high - low) * edge / about["stop_s"])
        ones.append(1.0 if apart > 0 else 0.0)
    return levels, ones


def measure_noise(about, environment):
    """The noise row's figures at one corner: the densities, the estimate, the transient run and its fit."""
    try:
        folder, header = Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_HEADER"]
        netlist, temp, vdd = environment["SIGNOFF_NETLIST"], float(environment["SIGNOFF_TEMP"]), float(environment["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise NoiseError(f"signoff did not give the run's folder, header, netlist, temperature or supply ({error})") from None
    kit = about["kit"]
    clock_hz = 1 / about["period_s"]

    # densities from the schematic, where the devices keep their names
    found = run(kit, header, about["schematic"], about["density_deck"], folder / "density")
    window, input_gm = latch_window(folder / "density" / "latch_window.txt", vdd, about["period_s"])
    density = read_density(folder / "density" / "noise_density.txt", clock_hz)
    point = balance(found) | {"input_gm": input_gm}
    guess = estimate(density, point, temp)
    rms = sources(density, point, temp, about["noise_step_s"], about["noise_input_step_s"])

    # transient noise over the ramp, on the netlist under judgement
    span = about["span_sigmas"] * guess["estimate_v"]
    parameters = rms | {"ramp_low": -span, "ramp_high": span}
    run(kit, header, netlist, about["deck"], folder / "transient", parameters, about["seed"])
    levels, ones = decisions(folder / "transient" / "noise.txt", about | {"vdd": vdd}, (-span, span))
    fit = probit_fit(levels, ones)
    ratio, within = against_estimate(fit["sigma"], guess["estimate_v"])
    return {"noise_mv": fit["sigma"] * 1e3, "noise_error_pct": fit["sigma_error"] / fit["sigma"] * 100,
            "noise_mean_uv": fit["mean"] * 1e6, "noise_estimate_mv": guess["estimate_v"] * 1e3,
            "noise_estimate_preamplifier_mv": guess["preamplifier_v"] * 1e3,
            "noise_estimate_latch_mv": guess["latch_v"] * 1e3, "noise_gain": density["gain"],
            "noise_window_ps": window * 1e12,
            "noise_estimate_ratio": ratio, "noise_estimate_within": int(within),
            "noise_decisions": len(ones), "noise_ones": int(sum(ones))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snalt.benches.noise",
                                     description="input-referred noise of the comparator at one corner, run by signoff")
    parser.add_argument("description", help="the noise bench's description, written beside its deck")
    args = parser.parse_args(argv)
    try:
        about = stimulus.read_description(args.description)
        for key in ("kit", "schematic", "density_deck", "deck", "decisions", "noise_step_s", "noise_input_step_s",
                    "span_sigmas", "seed"):
            if key not in about:
                raise NoiseError(f"{args.description}: the description has no {key}")
        found = measure_noise(about, os.environ)
    except (NoiseError, stimulus.StimulusError, measure.MeasureError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
