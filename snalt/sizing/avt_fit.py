"""A_VT fit from the pair sweep"""

import math
import re
from pathlib import Path

import numpy as np

from snalt import kits, params, pdk
from snalt.sizing import spice, stats

SAMPLES = 40
FIRST_SEED = 1
MIN_SIZES = 4
MIN_AREA_SPAN = 16.0
DEVICES = ("nfet", "pfet")
ANALOG_LENGTH_UM = 0.5

# Two-sided confidence of the interval reported for A_VT, and the chi-square point at which a fit fails
INTERVAL = 0.90
MISFIT = 0.999

# A variance term below zero by more than this many standard errors means the form is wrong. One below zero
# by less is what a true zero gives about half the time, so it is held at zero.
NEGATIVE_LIMIT = stats.normal_quantile(MISFIT)

# Relative current step and gate step at which the bench reads gm/Id in moderate and strong inversion
CURRENT_STEP = 1.01
GATE_STEP_V = 0.001

# Terms that a kit's card has and the form A²/(W L) + B² lacks. SKY130's nfet_01v8 multiplies its threshold
# mismatch by (0.035*7/w + 0.965)(0.001*56/(w l) + 0.999), with w and l those of one finger, so narrow fingers
# match worse than their area says. The term scales A by that factor, read from the card and divided by its value
# for a wide finger, so that A stays the figure of a wide finger. A free scale was tried and traded off against B.
EXTRA_TERMS = {("sky130", "nfet"): ("narrow_finger",)}
TERM_FORMS = {"narrow_finger": "A_VT^2 F(w_finger, L)^2 / (W L), F = (a/w + b)(c/(w L) + d)/(b d) from the card"}
SKY130_CARD = "libs.tech/combined/continuous/models_fet.spice"
NARROW_FACTOR = re.compile(r"\(([\d.]+)\*([\d.]+)/w\+([\d.]+)\)\*\(([\d.]+)\*([\d.]+)/\(w\*l\)\+([\d.]+)\)")

# Figures the bench prints for each device type of each pair
FIGURES = ("vgs_a", "dvgs_mv", "vgs_a_step", "id_a", "di_pct", "id_a_step")


class AvtError(RuntimeError):
    pass


def bench_sizes(text, source="the bench"):
    """Each pair instance of a netlisted bench: {name: (finger_w_um, fingers, l_um)}."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"(x\w+)\s.*\savt_pairs\s+finger_w=(\S+)\s+length=(\S+)\s+fingers=(\d+)\s*$", line,
                         re.IGNORECASE)
        if match:
            found[match[1].lower()] = (float(match[2]), int(match[4]), float(match[3]))
    if not found:
        raise AvtError(f"{source}: no avt_pairs instance")
    return found


def parse_run(stdout, pairs, seed):
    """Figures of one sample: {(pair, device): {figure: value}}, every one of them present and finite."""
    values, pair = {}, None
    for line in stdout.splitlines():
        line = line.strip()
        if match := re.fullmatch(r"pair (\w+)", line):
            pair = match[1].lower()
        elif match := re.fullmatch(r"(nfet|pfet)_(\w+) = (\S*)", line):
            if pair is None:
                raise AvtError(f"seed {seed}: figure '{line}' before any pair")
            try:
                value = float(match[3])
            except ValueError:
                raise AvtError(f"seed {seed}: pair {pair} printed an unreadable {match[1]}_{match[2]}: '{match[3]}'") from None
            values.setdefault((pair, match[1]), {})[match[2]] = value
    for pair in pairs:
        for device in DEVICES:
            for name in FIGURES:
                value = values.get((pair, device), {}).get(name)
                if value is None:
                    raise AvtError(f"seed {seed}: pair {pair} printed no {device} {name}")
                if not math.isfinite(value):
                    raise AvtError(f"seed {seed}: pair {pair} printed {device} {name} = {value}")
    return {key: value for key, value in values.items() if key[0] in pairs}


def beta_mismatch_pct(figures):
    """Current factor mismatch of one sample, in %, from the moderate and strong points.

    At equal currents ΔV_GS = ΔVT − δβ/g_m, and at equal V_GS ΔI/I = δβ − g_s ΔVT, with g the gm/Id of each
    point, so δβ = (ΔI/I + g_s ΔV_GS) / (1 − g_s/g_m).
    """
    if figures["vgs_a_step"] <= figures["vgs_a"] or figures["id_a"] <= 0 or figures["id_a_step"] <= 0:
        raise AvtError("V_GS must rise with the current and both strong-inversion currents must be positive, "
                       f"got V_GS {figures['vgs_a']:g} and {figures['vgs_a_step']:g} V, "
                       f"I_D {figures['id_a']:g} and {figures['id_a_step']:g} A")
    moderate = math.log(CURRENT_STEP) / (figures["vgs_a_step"] - figures["vgs_a"])
    strong = math.log(figures["id_a_step"] / figures["id_a"]) / GATE_STEP_V
    if not (moderate > strong > 0):
        raise AvtError(f"gm/Id of {moderate:.3g} /V at the moderate point and {strong:.3g} /V at the strong point: "
                       "the moderate point must have the higher gm/Id")
    relative = figures["di_pct"] / 100 + strong * figures["dvgs_mv"] / 1000
    return relative / (1 - strong / moderate) * 100


def collect(kit_name, bench, runs, seeds, workers):
    """Run the bench once for each seed and keep every figure, in a sample table that the fit reads."""
    at = spice.corner(kit_name, "tt")
    text = Path(bench).read_text() if Path(bench).is_file() else None
    if text is None:
        raise AvtError(f"{bench}: the netlisted pair sweep is missing; run make first")
    pairs = bench_sizes(text, bench)
    jobs = []
    for seed in seeds:
        deck = [f"* A_VT pair sweep, {kit_name}, seed {seed}", *spice.header(kit_name, at, mismatch=True, seed=seed), text]
        jobs.append((kit_name, "\n".join(deck), Path(runs) / f"seed_{seed}"))
    print(f"avt: {len(jobs)} runs of {bench} at tt, {workers} at once")
    outputs = spice.run_many(jobs, workers)
    samples = []
    for seed, stdout in zip(seeds, outputs):
        figures = parse_run(stdout, pairs, seed)
        samples.append({"seed": seed, "pairs": {f"{pair}:{device}": values for (pair, device), values in figures.items()}})
    return {"kit": kit_name, "corner": at["name"], "bench": str(bench),
            "sizes": {name: {"finger_w_um": w, "fingers": f, "l_um": l} for name, (w, f, l) in pairs.items()},
            "samples": samples}


def read_samples(path):
    """Read a sample table, failing with a plain message when it is missing or garbled."""
    table = params.read_json(path, "sample file", AvtError)
    if not isinstance(table, dict) or not isinstance(table.get("sizes"), dict) or not isinstance(table.get("samples"), list):
        raise AvtError(f"{path}: a sample file needs 'sizes' and 'samples'")
    kits.load(table.get("kit"))
    return table


def groups(table):
    """Per device and length: [(finger_w, fingers, l, dvgs list, dbeta list)], from a sample table."""
    sizes = table["sizes"]
    found = {}
    for name, size in sizes.items():
        try:
            finger_w, fingers, length = float(size["finger_w_um"]), int(size["fingers"]), float(size["l_um"])
        except (KeyError, TypeError, ValueError):
            raise AvtError(f"size {name} has no readable finger_w_um, fingers and l_um") from None
        if not (finger_w > 0 and fingers >= 1 and length > 0) or not math.isfinite(finger_w * length):
            raise AvtError(f"size {name} has a finger width, finger count or length that is not positive")
        for device in DEVICES:
            dvgs, dbeta = [], []
            for sample in table["samples"]:
                seed = sample.get("seed", "?") if isinstance(sample, dict) else "?"
                pairs = sample.get("pairs") if isinstance(sample, dict) else None
                if not isinstance(pairs, dict):
                    raise AvtError(f"seed {seed}: the sample has no table of pairs")
                figures = pairs.get(f"{name}:{device}")
                if not isinstance(figures, dict):
                    raise AvtError(f"seed {seed}: no figures of pair {name} ({device})")
                try:
                    values = {key: float(figures[key]) for key in FIGURES}
                except (KeyError, TypeError, ValueError):
                    raise AvtError(f"seed {seed}: pair {name} ({device}) lacks a figure or has a garbled one") from None
                if not all(math.isfinite(value) for value in values.values()):
                    raise AvtError(f"seed {seed}: pair {name} ({device}) has a figure that is not a number")
                dvgs.append(values["dvgs_mv"])
                try:
                    dbeta.append(beta_mismatch_pct(values))
                except (AvtError, ValueError, ZeroDivisionError) as error:
                    raise AvtError(f"seed {seed}: pair {name} ({device}): {error}") from None
            found.setdefault((device, length), []).append((finger_w, fingers, length, dvgs, dbeta))
    return found


def sky130_delvto(device):
    """The card path, model name and delvto expression of one SKY130 device, as the card writes it."""
    path = pdk.kit_file("sky130", SKY130_CARD)
    try:
        text = path.read_text()
    except OSError as error:
        raise AvtError(f"{path}: the card can't be read ({error.strerror})") from None
    model = kits.load("sky130").DEVICES[device]
    block = re.search(rf"(?ms)^\.subckt\s+{model}\s.*?^\.ends", text)
    delvto = re.search(r"(?m)^\+\s*delvto\s*=\s*\{(.*)\}\s*$", block[0]) if block else None
    return path, model, delvto[1] if delvto else ""


def narrow_factor(kit_name, device):
    """Coefficients (a, b, c, d) of the card's narrow-finger factor (a/w + b)(c/(w l) + d) of one device."""
    if (kit_name, device) not in EXTRA_TERMS:
        raise AvtError(f"kit {kit_name} has no narrow-finger factor for {device}")
    path, model, delvto = sky130_delvto(device)
    factor = NARROW_FACTOR.search(delvto)
    if not factor:
        raise AvtError(f"{path}: no narrow-finger factor (a*x/w+b)*(c*y/(w*l)+d) in the delvto of {model}")
    numbers = [float(value) for value in factor.groups()]
    return numbers[0] * numbers[1], numbers[2], numbers[3] * numbers[4], numbers[5]


def scale(coefficients, finger_w_um, l_um):
    """The narrow-finger factor of one finger, 1 for a wide finger."""
    a, b, c, d = coefficients
    return (a / finger_w_um + b) * (c / (finger_w_um * l_um) + d) / (b * d)


def design(areas, finger_widths, length, coefficients=None):
    """Columns of the variance model: the area term, scaled for narrow fingers where the card does, and the floor."""
    factor = scale(coefficients, finger_widths, length) if coefficients else np.ones_like(areas)
    return np.column_stack([factor ** 2 / areas, np.ones_like(areas)])


def fit_variance(variances, count, matrix, names):
    """Fit variances to a linear model, weighted by the fitted variance, with every component at least zero.

    Returns {name: (value, standard error)}, the fitted variances, chi-square and degrees of freedom. A
    component below zero by more than NEGATIVE_LIMIT standard errors fails, and one within it is held at zero.
    """
    variances = np.asarray(variances, float)
    free = list(range(matrix.shape[1]))
    while True:
        coefficients, covariance, fitted = stats.weighted_fit(variances, count, matrix[:, free])
        errors = np.sqrt(np.diag(covariance))
        negative = [(coefficients[index] / errors[index], index) for index in range(len(free)) if coefficients[index] < 0]
        if not negative:
            break
        worst, index = min(negative)
        if worst < -NEGATIVE_LIMIT:
            raise AvtError(f"{names[free[index]]} fits to {coefficients[index]:.4g}, below zero by {-worst:.1f} standard "
                           f"errors: the form {' + '.join(names)} can't represent these sizes")
        free.pop(index)
    result = {name: (0.0, 0.0) for name in names}
    for position, index in enumerate(free):
        result[names[index]] = (float(coefficients[position]), float(errors[position]))
    dof = len(variances) - len(free)
    if dof < 1:
        raise AvtError(f"{len(variances)} sizes leave no degree of freedom for {len(free)} terms")
    weights = (count - 1) / (2 * fitted ** 2)
    chi2 = float(np.sum(weights * (variances - fitted) ** 2))
    return result, fitted, chi2, dof


def fit_group(kit_name, device, length, entries, samples):
    """Fit one device type and length; fails on too few sizes or samples, a misfit or a negative term."""
    label = f"{kit_name} {device} L = {length:g} um"
    if len(entries) < MIN_SIZES:
        raise AvtError(f"{label}: {len(entries)} sizes, at least {MIN_SIZES} are needed")
    entries = sorted(entries, key=lambda entry: (entry[0] * entry[1], entry[0]))
    finger_widths = np.array([entry[0] for entry in entries])
    widths = np.array([entry[0] * entry[1] for entry in entries])
    areas = widths * length
    if areas.max() / areas.min() < MIN_AREA_SPAN:
        raise AvtError(f"{label}: gate areas span {areas.max() / areas.min():.6g}, at least {MIN_AREA_SPAN:g} is needed")
    counts = {len(entry[3]) for entry in entries} | {len(entry[4]) for entry in entries}
    if counts != {samples}:
        raise AvtError(f"{label}: {sorted(counts)} samples a size, {samples} are needed at every size")
    terms = EXTRA_TERMS.get((kit_name, device), ())
    names = ["A_VT^2", "B^2"]
    dvgs_variances = np.array([np.var(entry[3], ddof=1) for entry in entries])
    coefficients = narrow_factor(kit_name, device) if "narrow_finger" in terms else None
    matrix = design(areas, finger_widths, length, coefficients)
    try:
        result, fitted, chi2, dof = fit_variance(dvgs_variances, samples, matrix, names)
    except (AvtError, stats.StatsError) as error:
        raise AvtError(f"{label}: {error}") from None
    limit = stats.chi2_quantile(MISFIT, dof)
    if chi2 > limit:
        raise AvtError(f"{label}: chi-square {chi2:.2f} over {dof} degrees of freedom is past the {MISFIT:.1%} point "
                       f"{limit:.2f}, so the form does not fit these sizes")
    a_squared, a_error = result["A_VT^2"]
    if a_squared <= 0:
        raise AvtError(f"{label}: A_VT fits to zero, so the sizes do not show area scaling")
    z = stats.normal_quantile(0.5 + INTERVAL / 2)
    interval = [math.sqrt(max(a_squared - z * a_error, 0.0)), math.sqrt(a_squared + z * a_error)]

    # current factor, which nothing downstream uses, so a poor form is reported rather than failed
    beta_variances = np.array([np.var(entry[4], ddof=1) for entry in entries])
    beta = fit_beta(beta_variances, samples, areas, finger_widths)
    return {
        "device": device, "l_um": length,
        "a_vt_mv_um": math.sqrt(a_squared), "a_vt_ci_mv_um": interval, "interval": INTERVAL,
        "a_vt_se_mv_um": a_error / (2 * math.sqrt(a_squared)),
        "floor_mv": math.sqrt(result["B^2"][0]),
        "extra_terms": [{"name": term, "form": TERM_FORMS[term], "coefficients": list(coefficients)} for term in terms],
        "chi2": chi2, "dof": dof, "chi2_limit": limit,
        "a_beta_pct_um": beta["a_beta_pct_um"], "beta_floor_pct": beta["floor_pct"], "beta_chi2": beta["chi2"],
        "beta_dof": beta["dof"], "beta_chi2_limit": beta["chi2_limit"], "beta_note": beta["note"],
        "samples": samples,
        "sizes": [{"w_um": float(width), "fingers": entry[1], "finger_w_um": entry[0], "area_um2": float(area),
                   "sigma_dvt_mv": float(math.sqrt(variance)), "fitted_sigma_dvt_mv": float(math.sqrt(model)),
                   "sigma_beta_pct": float(math.sqrt(beta_variance))}
                  for entry, width, area, variance, model, beta_variance in
                  zip(entries, widths, areas, dvgs_variances, fitted, beta_variances)],
    }


def fit_beta(variances, samples, areas, finger_widths):
    """A_beta and its floor in the form of A_VT; a floor that fits below zero is dropped and the note says so."""
    notes = []
    try:
            result, _, chi2, dof = fit_variance(variances, samples, design(areas, finger_widths, 1.0), ["A_beta^2", "B_beta^2"])
    except AvtError as error:
        notes.append(f"fitted without a floor, because {error}")
        result, _, chi2, dof = fit_variance(variances, samples, (1 / areas)[:, None], ["A_beta^2"])
        result["B_beta^2"] = (0.0, 0.0)
    limit = stats.chi2_quantile(MISFIT, dof)
    if chi2 > limit:
        notes.append(f"chi-square {chi2:.2f} over {dof} degrees of freedom is past the {MISFIT:.1%} point {limit:.2f}")
    return {"a_beta_pct_um": math.sqrt(result["A_beta^2"][0]), "floor_pct": math.sqrt(result["B_beta^2"][0]),
            "chi2": chi2, "dof": dof, "chi2_limit": limit, "note": "; ".join(notes)}


def sigma_dvt_mv(fit, w_um, l_um, finger_w_um):
    """Pair sigma of ΔVT in mV that a fit gives for a device of total width W, length L and one finger width."""
    if not math.isclose(fit["l_um"], l_um):
        raise AvtError(f"the fit is at L = {fit['l_um']:g} um, not {l_um:g} um")
    factor = 1.0
    for term in fit["extra_terms"]:
        factor *= scale(term["coefficients"], finger_w_um, l_um)
    return math.sqrt((fit["a_vt_mv_um"] * factor) ** 2 / (w_um * l_um) + fit["floor_mv"] ** 2)


def fit_at(fits, device, l_um):
    """The fit of one device type and length from a list of fits."""
    for fit in fits:
        if fit.get("device") == device and math.isclose(fit.get("l_um", math.nan), l_um):
            return fit
    raise AvtError(f"no A_VT fit of {device} at L = {l_um:g} um")


def fit_all(table, samples=SAMPLES):
    """Every fit of a sample table, one for each device type and length."""
    kit_name = table["kit"]
    found = groups(table)
    lengths = {length for _, length in found}
    minimum = round(kits.load(kit_name).RULES["gate_length_min"] / 1000, 3)
    for needed in (ANALOG_LENGTH_UM, minimum):
        if not any(math.isclose(needed, length) for length in lengths):
            raise AvtError(f"{kit_name}: the sweep has no pairs at L = {needed:g} um")
    return [fit_group(kit_name, device, length, entries, samples)
            for (device, length), entries in sorted(found.items())]
