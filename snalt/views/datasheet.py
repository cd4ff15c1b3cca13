"""Comparator datasheet"""

import argparse
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from importlib import metadata
from pathlib import Path

import numpy as np

from snalt import kits, measure, pdk
from snalt.benches import clocked, noise, stimulus
from snalt.sizing import spice

ROOT = spice.ROOT
BUILD = ROOT / "build"
BENCHES = ("offset", *stimulus.CLOCKED, "noise_density")

# Columns of each bench's result file, in the order of the datasheet's variables
COLUMNS = {"offset": ["offset_mv", "offset_clipped"],
           "delay": ["delay_ps", "delay_alternating_ps", "delay_after_full_scale_ps", "trip_uv"],
           "regeneration": ["overdrive_mv", "decision_ps", "fit_ps", "fitted", "tau_ps"],
           "kickback": ["kickback_mv"],
           "supply": ["current_ua"],
           "noise": ["input_mv", "ones_fraction", "fit_fraction", "bin_decisions", "noise_mv", "noise_error_pct",
                     "noise_mean_uv", "noise_estimate_mv"]}

# Figures that the noise bench prints and the datasheet keeps, in the order of its columns
NOISE_PRINTED = ("noise_mv", "noise_error_pct", "noise_mean_uv", "noise_estimate_mv")

# Bins of the S-curve across the ramp. 21 bins put about 52 of the 1091 decisions in each, and one bin on zero.
NOISE_BINS = 21

# The decisions must fit to the sigma that the bench printed, which it rounds to 6 digits
NOISE_AGREEMENT = 1e-5

# The testbench's own spectrum, run by CACE, and the one that the noise bench ran must agree this closely
SPECTRUM_AGREEMENT = 1e-6

# Datasheet entries held against the locked limits: (parameter, result, bound) to (row, key)
LOCKED = {("offset", "offset_low_mv", "minimum"): ("offset", "min"),
          ("offset", "offset_high_mv", "maximum"): ("offset", "max"),
          ("delay", "delay_ps", "maximum"): ("delay", "max"),
          ("tau", "tau_ps", "maximum"): ("tau", "max"),
          ("noise", "noise_mv", "maximum"): ("noise", "max"),
          ("kickback", "kickback_mv", "maximum"): ("kickback", "max"),
          ("supply_current", "current_ua", "maximum"): ("supply_current", "max")}


class DatasheetError(RuntimeError):
    pass


def cace_name(name):
    """A CACE placeholder as it must be written inside an xschem attribute."""
    return f"CACE\\{{{name}\\}}"


def work_folder(kit_name):
    return BUILD / "cace" / kit_name


def template_folder(kit_name):
    return ROOT / "cace" / "templates" / f"comparator_{kit_name}"


def result_file():
    return f"{cace_name('simpath')}/{cace_name('filename')}_{cace_name('N')}.data"


def cace_lines(kit_name, bench):
    """Deck lines that CACE fills for each run: the corner's models, the seed, and the netlist it captured."""
    models = (work_folder(kit_name) / "models").relative_to(ROOT)
    suffix = "_mismatch" if bench == "offset" else ""
    lines = ["* models of the corner, then the netlist that CACE captured",
             f".include {cace_name('root')}/{models}/{cace_name('corner')}{suffix}.spice"]
    if bench == "offset":
        lines.append(f".option seed={cace_name('seed')}")
    return lines + [f".include {cace_name('DUT_path')}"]


def result_line(kit_name, bench, python):
    """The control line that writes a run's figures where CACE reads them."""
    if bench == "offset":
        return f"echo $&offset_mv $&offset_clipped > {result_file()}"

    # ngspice reads '>' in a shell line as its own redirection, so the command writes its file itself
    command = f"shell env PYTHONPATH={cace_name('root')} {python} -m snalt.views.datasheet"
    where = f"--corner {cace_name('corner')} --folder {cace_name('simpath')}"
    if bench == "noise_density":
        return f"{command} noise {kit_name} {where} --netlist {cace_name('DUT_path')} --out {result_file()}"
    return f"{command} figures {kit_name} {bench} {where} --out {result_file()}"


def filled_folder(kit_name):
    return BUILD / "xschem" / kit_name / "comparator"


def template(kit_name, bench, python):
    """A CACE template made from the filled testbench of the project: the same circuit and stimulus, with the
    corner's models, the seed and the result file left for CACE to fill."""
    filled = filled_folder(kit_name) / f"tb_{bench}.sch"
    try:
        text = filled.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{filled}: the filled testbench is missing; make netlists writes it") from None
    end = '\n.endc"}'
    if text.count(end) != 1:
        raise DatasheetError(f"{filled}: expected one control block that ends in .endc, found {text.count(end)}")
    text = text.replace(end, f"\n{result_line(kit_name, bench, python)}{end}")
    block = "\n".join(cace_lines(kit_name, bench))
    return text.rstrip("\n") + f'\nC {{devices/code_shown.sym}} -400 700 0 0 {{name=CACE only_toplevel=true\nvalue="{block}"}}\n'


def copy_noise_bench(kit_name):
    """Copy the noise bench's description and both of its decks, with the description naming the copies."""
    work = work_folder(kit_name)
    about = stimulus.read_description(BUILD / "benches" / kit_name / "noise.json")
    for key in ("density_deck", "deck"):
        if key not in about:
            raise DatasheetError(f"{BUILD / 'benches' / kit_name / 'noise.json'}: the description has no {key}")
        source = ROOT / about[key]
        copy = work / "benches" / source.name
        try:
            shutil.copy(source, copy)
        except FileNotFoundError:
            raise DatasheetError(f"{source}: the noise bench's deck is missing; make netlists writes it") from None
        about[key] = str(copy.relative_to(ROOT))
    (work / "benches" / "noise.json").write_text(json.dumps(about, indent=2) + "\n")


def prepare(kit_name, python=sys.executable):
    """Copy the filled schematics and the bench descriptions, and write the corners' model files, the ngspice
    start-up file, the HOME of CACE's tools and the templates."""
    kit_name = kits.load(kit_name).NAME
    work = work_folder(kit_name)

    # copy the block and the descriptions, so that a rebuild during the run can't change them
    filled = filled_folder(kit_name)
    if not (filled / "comparator.sch").is_file():
        raise DatasheetError(f"{filled}: no filled comparator schematic; make netlists writes it")
    if (work / "xschem").exists():
        shutil.rmtree(work / "xschem")
    shutil.copytree(filled, work / "xschem", ignore=shutil.ignore_patterns("home", "tb_*"))
    (work / "benches").mkdir(parents=True, exist_ok=True)
    for bench in stimulus.CLOCKED:
        shutil.copy(BUILD / "benches" / kit_name / f"{bench}.json", work / "benches" / f"{bench}.json")
    copy_noise_bench(kit_name)

    # write model files of each corner
    models = work / "models"
    models.mkdir(parents=True, exist_ok=True)
    for name, at in spice.corners(kit_name).items():
        (models / f"{name}.spice").write_text("\n".join(spice.header(kit_name, at)) + "\n")

        # leave the seed to the template, which sets one for each sample
        lines = spice.header(kit_name, at, mismatch=True, seed=1)
        lines = [line for line in lines if not line.startswith(".option seed")]
        (models / f"{name}_mismatch.spice").write_text("\n".join(lines) + "\n")
    (work / "spiceinit").write_text("\n".join(spice.start_up(kit_name)) + "\n")

    # give xschem and matplotlib a HOME under build/
    (work / "home" / ".xschem").mkdir(parents=True, exist_ok=True)

    # write templates
    folder = template_folder(kit_name)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for bench in BENCHES:
        (folder / f"tb_{bench}.sch").write_text(template(kit_name, bench, python))
        print(f"datasheet: wrote {(folder / f'tb_{bench}.sch').relative_to(ROOT)}")


def sweep(description, folder, vdd):
    """Decision time at each overdrive of the regeneration bench and the fitted line, one row each.

    The points are read as clocked.regeneration reads them, and the slope must match the tau that it prints.
    """
    points = clocked.regeneration_points(description, clocked.read(description, folder), vdd)
    overdrives = np.array([value for value, _ in points])
    times = np.array([moment for _, moment in points])
    fit = measure.tau_fit(overdrives, times, clocked.TAU_TOLERANCE)

    # draw the line through the fitted points
    x = -np.log(overdrives)
    inside = slice(fit["first"], fit["last"] + 1)
    intercept = times[inside].mean() - fit["tau_s"] * x[inside].mean()
    line = fit["tau_s"] * x + intercept
    return [[value * 1e3, moment * 1e12, fitted * 1e12, float(fit["first"] <= index <= fit["last"]), fit["tau_s"] * 1e12]
            for index, (value, moment, fitted) in enumerate(zip(overdrives, times, line))]


def figures(kit_name, bench, corner, folder):
    """Rows of a clocked bench's result file, from the waveforms of one run."""
    kit_name = kits.load(kit_name).NAME
    if bench not in stimulus.CLOCKED:
        raise DatasheetError(f"bench '{bench}' is not a clocked bench, expected one of {', '.join(stimulus.CLOCKED)}")
    description = stimulus.read_description(work_folder(kit_name) / "benches" / f"{bench}.json")
    vdd = float(spice.corner(kit_name, corner)["vdd"])
    found = clocked.figures(description, folder, vdd)
    if bench != "regeneration":
        return [[found[name] for name in COLUMNS[bench]]]
    rows = sweep(description, folder, vdd)
    if not math.isclose(rows[0][-1], found["tau_ps"], rel_tol=1e-9):
        raise DatasheetError(f"the sweep's slope {rows[0][-1]:.6g} ps is not the bench's tau {found['tau_ps']:.6g} ps")
    return rows


def write_rows(rows, out):
    out = Path(out)
    out.write_text("".join(" ".join(f"{value:.9g}" for value in row) + "\n" for row in rows))


# The noise bench inside a CACE run

def read_printed(stdout):
    """The noise bench's printed figures that the datasheet keeps."""
    found = dict(spice.figures(stdout))
    for name in NOISE_PRINTED:
        if name not in found:
            raise DatasheetError(f"the noise bench printed no {name}")
        if not math.isfinite(found[name]):
            raise DatasheetError(f"the noise bench printed {name} that is not a number")
    return {name: found[name] for name in NOISE_PRINTED}


def read_ramp(path):
    """The ramp's ends (V) that the noise bench wrote into its transient deck."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{shown(path)}: the noise bench left no transient deck") from None
    ends = []
    for name in ("ramp_low", "ramp_high"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise DatasheetError(f"{shown(path)}: no .param {name}")
        try:
            ends.append(float(match[1]))
        except ValueError:
            raise DatasheetError(f"{shown(path)}: .param {name} is not a number") from None
    if not ends[0] < ends[1]:
        raise DatasheetError(f"{shown(path)}: the ramp runs from {ends[0]:.6g} V to {ends[1]:.6g} V, not upward")
    return tuple(ends)


def bin_decisions(levels, ones, ramp, bins=NOISE_BINS):
    """(centre, fraction of ones, decisions) of each bin of the ramp that holds a decision, centres in V."""
    levels, ones = np.asarray(levels, dtype=float), np.asarray(ones, dtype=float)
    low, high = ramp
    width = (high - low) / bins
    index = np.clip(np.floor((levels - low) / width).astype(int), 0, bins - 1)
    found = []
    for number in range(bins):
        inside = index == number
        if inside.any():
            found.append((low + (number + 0.5) * width, float(ones[inside].mean()), int(inside.sum())))
    return found


def chance(level, mean, sigma):
    """The fitted Gaussian distribution function: the chance of a one at a level."""
    return 0.5 * math.erfc(-(level - mean) / (sigma * math.sqrt(2)))


def s_curve(levels, ones, ramp, printed):
    """Rows of the noise result file: each bin of the S-curve with the fitted chance, then the printed figures.

    The decisions are fitted again, and the sigma must be the one that the bench printed."""
    fit = noise.probit_fit(levels, ones)
    if not math.isclose(fit["sigma"] * 1e3, printed["noise_mv"], rel_tol=NOISE_AGREEMENT):
        raise DatasheetError(f"the decisions fit to {fit['sigma'] * 1e3:.6g} mV, but the noise bench printed "
                             f"{printed['noise_mv']:.6g} mV")
    mean, sigma = printed["noise_mean_uv"] * 1e-6, printed["noise_mv"] * 1e-3
    return [[centre * 1e3, fraction, chance(centre, mean, sigma), count, *(printed[name] for name in NOISE_PRINTED)]
            for centre, fraction, count in bin_decisions(levels, ones, ramp)]


def compare_spectra(ours, theirs):
    """The spectrum of the testbench that CACE ran must be the one that the noise bench ran."""
    frequency, mine = measure.read_wrdata(ours, ["inoise", "onoise"])
    other_frequency, other = measure.read_wrdata(theirs, ["inoise", "onoise"])
    if frequency.size != other_frequency.size or not np.allclose(frequency, other_frequency, rtol=1e-9, atol=0):
        raise DatasheetError(f"{shown(ours)} and {shown(theirs)} hold different frequencies")
    for name in ("inoise", "onoise"):
        apart = float(np.max(np.abs(mine[name] / other[name] - 1)))
        if not apart <= SPECTRUM_AGREEMENT:
            raise DatasheetError(f"{name} of {shown(ours)} differs from the noise bench's by up to {apart:.3g}")


def noise_figures(kit_name, corner, folder, netlist):
    """Rows of the noise result file at one corner: the noise bench runs in CACE's run folder as signoff runs it,
    with CACE's netlist, and its decisions are read back for the S-curve."""
    kit_name = kits.load(kit_name).NAME
    work = work_folder(kit_name)
    folder = Path(folder).resolve()
    at = spice.corner(kit_name, corner)
    header = work / "models" / f"{corner}.spice"
    if not header.is_file():
        raise DatasheetError(f"{shown(header)}: the corner's model file is missing; prepare writes it")

    # describe the run with CACE's netlist
    about = stimulus.read_description(work / "benches" / "noise.json")
    about["schematic"] = str(Path(netlist).resolve())
    description = folder / "noise.json"
    description.write_text(json.dumps(about, indent=2) + "\n")

    # run the bench with the variables that signoff sets
    environment = os.environ | {"PYTHONPATH": str(ROOT), "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
                                "SIGNOFF_NETLIST": str(Path(netlist).resolve()), "SIGNOFF_TEMP": str(at["temp"]),
                                "SIGNOFF_VDD": str(at["vdd"])}
    print(f"datasheet: noise bench at {corner}, {about['decisions']} decisions", flush=True)
    done = subprocess.run([sys.executable, "-m", "snalt.benches.noise", str(description)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "noise.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "".join(f"\n  {line}" for line in (done.stdout + done.stderr).strip().splitlines()[-4:])
        raise DatasheetError(f"the noise bench at {corner} exited with {done.returncode}{tail}")
    printed = read_printed(done.stdout)

    # read the decisions back and hold the testbench's spectrum to the bench's
    ramp = read_ramp(folder / "transient" / "run.spice")
    levels, ones = noise.decisions(folder / "transient" / "noise.txt", about | {"vdd": float(at["vdd"])}, ramp)
    compare_spectra(folder / "noise_density.txt", folder / "density" / "noise_density.txt")
    return s_curve(levels, ones, ramp, printed)


# Reading a CACE run

def load_datasheet(path):
    # import PyYAML here, because only the report needs it and CACE's environment, which runs the report, has it
    import yaml

    try:
        sheet = yaml.safe_load(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: the datasheet is missing") from None
    except yaml.YAMLError as error:
        raise DatasheetError(f"{path}: not readable YAML ({error})") from None
    if not isinstance(sheet, dict) or not isinstance(sheet.get("parameters"), dict) or not sheet["parameters"]:
        raise DatasheetError(f"{path}: the datasheet lists no parameters")
    return sheet


def tool(parameter, name):
    try:
        return parameter["tool"]["ngspice"]
    except (KeyError, TypeError):
        raise DatasheetError(f"parameter {name}: no ngspice tool") from None


def check_limits(sheet, kit_name):
    """Each bound of the datasheet that the locked limits also hold must equal them."""
    path = ROOT / "signoff" / f"comparator_{kit_name}.limits.toml"
    rows = {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}
    wrong = []
    for name, parameter in sheet["parameters"].items():
        for result, bounds in (parameter.get("spec") or {}).items():
            for bound, entry in bounds.items():
                if (name, result, bound) not in LOCKED:
                    continue
                row, key = LOCKED[(name, result, bound)]
                if row not in rows or not math.isclose(float(entry["value"]), float(rows[row][key])):
                    wrong.append(f"{name}.{result} {bound} is {entry['value']}, the locked row {row} has "
                                 f"{rows.get(row, {}).get(key)}")
    return wrong


def newest_run(runs):
    found = sorted(Path(runs).glob("RUN_*"))
    if not found:
        raise DatasheetError(f"{runs}: CACE left no run; it exits 0 on a datasheet that it can't read, so read its "
                             f"log above")
    return found[-1]


def read_conditions(path):
    """The flat name: value lines of CACE's conditions.yaml."""
    found = {}
    for line in path.read_text().splitlines():
        if ":" in line and not line.startswith((" ", "-")):
            name, value = line.split(":", 1)
            found[name.strip()] = value.strip().strip("'\"")
    return found


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def read_rows(path, columns):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(columns):
            raise DatasheetError(f"{shown(path)}: line {number} has {len(fields)} values, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DatasheetError(f"{shown(path)}: line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise DatasheetError(f"{shown(path)}: line {number} holds a value that is not finite")
        rows.append(dict(zip(columns, values)))
    if not rows:
        raise DatasheetError(f"{shown(path)}: no figures")
    return rows


def check_noise(rows):
    """A noise result must hold an S-curve that rises through the ramp and one set of printed figures."""
    if len(rows) < 3:
        raise DatasheetError(f"{len(rows)} bins of the S-curve, at least 3 are needed")
    inputs = [row["input_mv"] for row in rows]
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise DatasheetError("the S-curve's inputs do not rise")
    for row in rows:
        if not (0 <= row["ones_fraction"] <= 1 and 0 <= row["fit_fraction"] <= 1):
            raise DatasheetError(f"at {row['input_mv']:.4g} mV a fraction lies outside 0 to 1")
        if row["bin_decisions"] < 1 or row["bin_decisions"] != round(row["bin_decisions"]):
            raise DatasheetError(f"at {row['input_mv']:.4g} mV the bin holds {row['bin_decisions']:g} decisions")
    for name in NOISE_PRINTED:
        if any(row[name] != rows[0][name] for row in rows):
            raise DatasheetError(f"{name} differs between the rows")
    for name in ("noise_mv", "noise_error_pct", "noise_estimate_mv"):
        if not rows[0][name] > 0:
            raise DatasheetError(f"{name} is {rows[0][name]:g}, not positive")


# Checks of a parameter's rows beyond their count and numbers
CHECKS = {"noise": check_noise}


def unlisted(sheet):
    """Parameters held against the locked limits that the datasheet leaves out."""
    names = sorted({name for name, _, _ in LOCKED})
    return [f"{name}: the datasheet has no such parameter" for name in names if name not in sheet["parameters"]]


def collect(sheet, run):
    """Rows of every run of every parameter, keyed by parameter and (corner, seed); and what is missing."""
    corners = [str(value) for value in sheet["default_conditions"]["corner"]["enumerate"]]
    results, missing = {}, []
    for name, parameter in sheet["parameters"].items():
        setting = tool(parameter, name)
        stem = Path(setting["template"]).stem
        seeds = [None]
        if setting.get("collate"):
            seeds = [str(value) for value in parameter["conditions"][setting["collate"]]["enumerate"]]
        folder = run / "parameters" / name

        # find each run's conditions and figures
        found = {}
        for path in sorted(folder.rglob("conditions.yaml")):
            conditions = read_conditions(path)
            key = (conditions.get("corner"), conditions.get(setting.get("collate")) if setting.get("collate") else None)
            data = path.parent / f"{stem}_{conditions.get('N')}{setting.get('suffix', '.data')}"
            try:
                rows = read_rows(data, setting["variables"])
                if name in CHECKS:
                    CHECKS[name](rows)
                found[key] = rows
            except FileNotFoundError:
                missing.append(f"{name} at {describe(key)}: no result file {shown(data)}")
            except DatasheetError as error:
                missing.append(f"{name} at {describe(key)}: {error}")
        for corner in corners:
            for seed in seeds:
                if (corner, seed) not in found and not any(line.startswith(f"{name} at {describe((corner, seed))}:")
                                                           for line in missing):
                    missing.append(f"{name} at {describe((corner, seed))}: CACE ran no simulation")
        results[name] = found
    return corners, results, missing


def describe(key):
    corner, seed = key
    return corner if seed is None else f"{corner}, seed {seed}"


# Report

def offset_spread(values):
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma}


def corner_figures(corners, results):
    """The table's figures at each corner, None where a run gave none."""
    table = {}
    for corner in corners:
        row = {}
        samples = [rows[0]["offset_mv"] for (where, _), rows in results.get("offset", {}).items() if where == corner]
        if len(samples) >= 2:
            row |= {f"offset_{key}": value for key, value in offset_spread(samples).items()}
            row["offset_samples"] = len(samples)
            row["offset_clipped"] = sum(1 for (where, _), rows in results["offset"].items()
                                        if where == corner and rows[0]["offset_clipped"])
        for name, column in (("delay", "delay_ps"), ("tau", "tau_ps"), ("kickback", "kickback_mv"),
                             ("supply_current", "current_ua"), ("noise", "noise_mv")):
            rows = results.get(name, {}).get((corner, None))
            row[name] = rows[0][column] if rows else None
        rows = results.get("noise", {}).get((corner, None))
        if rows:
            row |= {"noise_error": rows[0]["noise_error_pct"], "noise_mean": rows[0]["noise_mean_uv"],
                    "noise_estimate": rows[0]["noise_estimate_mv"],
                    "noise_decisions": round(sum(line["bin_decisions"] for line in rows)),
                    "noise_ones": round(sum(line["bin_decisions"] * line["ones_fraction"] for line in rows))}
        table[corner] = row
    return table


def bound(sheet, name, result, key):
    try:
        return float(sheet["parameters"][name]["spec"][result][key]["value"])
    except (KeyError, TypeError, ValueError):
        return None


def number(value, digits=2):
    return "no result" if value is None else f"{value:.{digits}f}"


def verdicts(sheet, table):
    """Each row of the specification at its worst corner, with its status."""
    lines = []
    entries = [("Offset, mean - 3 sigma", "offset", "offset_low_mv", "minimum", "offset_low", "mV", min),
               ("Offset, mean + 3 sigma", "offset", "offset_high_mv", "maximum", "offset_high", "mV", max),
               ("Delay at 1 mV", "delay", "delay_ps", "maximum", "delay", "ps", max),
               ("Regeneration time constant", "tau", "tau_ps", "maximum", "tau", "ps", max),
               ("Kickback", "kickback", "kickback_mv", "maximum", "kickback", "mV", max),
               ("Supply current", "supply_current", "current_ua", "maximum", "supply_current", "uA", max),
               ("Input-referred noise", "noise", "noise_mv", "maximum", "noise", "mV", max)]
    for title, name, result, key, column, unit, worst in entries:
        if name not in sheet["parameters"]:
            lines.append(f"| {title} | | not run | {unit} | | missing |")
            continue
        limit = bound(sheet, name, result, key)
        values = {corner: row.get(column) for corner, row in table.items()}
        relation = "at least" if key == "minimum" else "at most"
        if any(value is None for value in values.values()):
            lines.append(f"| {title} | {relation} {limit:g} | no result | {unit} | | missing |")
            continue
        corner = worst(values, key=values.get)
        value = values[corner]
        met = value >= limit if key == "minimum" else value <= limit
        lines.append(f"| {title} | {relation} {limit:g} | {value:.2f} | {unit} | {corner} | {'met' if met else 'missed'} |")
    return lines


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_offset(corners, results, sheet, path):
    plt = pyplot()
    low, high = bound(sheet, "offset", "offset_low_mv", "minimum"), bound(sheet, "offset", "offset_high_mv", "maximum")
    every = [rows[0]["offset_mv"] for rows in results["offset"].values()]
    bins = np.arange(math.floor(min(every + [low or 0.0])) - 1, math.ceil(max(every + [high or 0.0])) + 2, 1.0)
    figure, axes = plt.subplots(len(corners), 1, sharex=True, figsize=(7, 1.7 * len(corners) + 0.8))
    for axis, corner in zip(np.atleast_1d(axes), corners):
        samples = [rows[0]["offset_mv"] for (where, _), rows in results["offset"].items() if where == corner]
        spread = offset_spread(samples)
        axis.hist(samples, bins=bins, color="tab:blue", alpha=0.8)
        for value in (spread["low"], spread["high"]):
            axis.axvline(value, color="tab:orange", linestyle="--")
        for value in (low, high):
            axis.axvline(value, color="black", linestyle=":")
        axis.set_ylabel("samples")
        axis.yaxis.get_major_locator().set_params(integer=True)
        axis.set_title(f"{corner}: mean {spread['mean']:.2f} mV, sigma {spread['sigma']:.2f} mV, "
                       f"{len(samples)} samples", fontsize=9)
    np.atleast_1d(axes)[-1].set_xlabel("input offset (mV); dashed: mean ± 3 sigma, dotted: limits")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def plot_decision(corners, results, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 4.5))
    for index, corner in enumerate(corners):
        rows = results["tau"][(corner, None)]
        colour = f"C{index}"
        overdrive = np.array([row["overdrive_mv"] for row in rows])
        decision = np.array([row["decision_ps"] for row in rows])
        fitted = np.array([bool(row["fitted"]) for row in rows])
        axis.semilogx(overdrive[fitted], decision[fitted], "o", color=colour,
                      label=f"{corner}, tau {rows[0]['tau_ps']:.1f} ps")
        axis.semilogx(overdrive[~fitted], decision[~fitted], "o", color=colour, markerfacecolor="none")
        axis.semilogx(overdrive[fitted], [row["fit_ps"] for row, inside in zip(rows, fitted) if inside], "-",
                      color=colour)
    axis.set_xlabel("overdrive (mV)")
    axis.set_ylabel("time until LP and LN are VDD/2 apart (ps)")
    axis.set_title("Decision time against overdrive; open points lie outside the fit", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def plot_noise(corners, results, path):
    """The S-curve of each corner, worst first: the fraction of ones in each bin, with the spread that the fitted
    chance gives a bin of its size, and the fitted distribution function."""
    plt = pyplot()
    order = sorted(corners, key=lambda corner: -results["noise"][(corner, None)][0]["noise_mv"])
    figure, axes = plt.subplots(len(order), 1, sharex=True, figsize=(7, 1.9 * len(order) + 0.8))
    for index, (axis, corner) in enumerate(zip(np.atleast_1d(axes), order)):
        rows = results["noise"][(corner, None)]
        first = rows[0]
        inputs = np.array([row["input_mv"] for row in rows])
        fitted = np.array([row["fit_fraction"] for row in rows])
        spread = np.sqrt(fitted * (1 - fitted) / np.array([row["bin_decisions"] for row in rows]))
        axis.errorbar(inputs, [row["ones_fraction"] for row in rows], yerr=spread, fmt="o", color="tab:blue",
                      markersize=4, capsize=2)
        width = inputs[1] - inputs[0]
        line = np.linspace(inputs[0] - width / 2, inputs[-1] + width / 2, 400)
        axis.plot(line, [chance(value, first["noise_mean_uv"] * 1e-3, first["noise_mv"]) for value in line],
                  color="tab:orange")
        axis.axvline(first["noise_mean_uv"] * 1e-3, color="black", linestyle=":")
        axis.set_ylim(-0.05, 1.05)
        axis.set_ylabel("fraction of ones")
        axis.grid(True, alpha=0.3)
        worst = ", worst" if index == 0 and len(order) > 1 else ""
        axis.set_title(f"{corner}{worst}: sigma {first['noise_mv']:.3f} mV ± {first['noise_error_pct']:.1f} %, "
                       f"centre {first['noise_mean_uv']:.0f} uV, estimate {first['noise_estimate_mv']:.3f} mV",
                       fontsize=9)
    np.atleast_1d(axes)[-1].set_xlabel("differential input (mV); line: fitted Gaussian, dotted: its centre")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def sampling(sheet):
    if "offset" not in sheet["parameters"]:
        return "no mismatch samples"
    seeds = [int(value) for value in sheet["parameters"]["offset"]["conditions"]["seed"]["enumerate"]]
    if seeds == list(range(seeds[0], seeds[0] + len(seeds))):
        return f"{len(seeds)} fixed-seed mismatch samples (seeds {seeds[0]} to {seeds[-1]})"
    return f"{len(seeds)} fixed-seed mismatch samples (seeds {', '.join(map(str, seeds))})"


def noise_section(sheet, corners, table, about):
    """How the noise row was run, and the centre and decisions of each corner's S-curve."""
    if "noise" not in sheet["parameters"]:
        return []
    template = tool(sheet["parameters"]["noise"], "noise")["template"]
    seed = f", with seed {about['seed']}" if "seed" in about else ""
    lines = ["## Input-referred noise", "",
             f"CACE netlists {template} at each corner and runs its .noise of the preamplifier, the latch's balanced "
             f"point and the latch timing. The testbench's control block then calls the noise bench "
             f"(`python3 -m snalt.benches.noise`) through ngspice's `shell`, with SIGNOFF_DIR, SIGNOFF_HEADER, "
             f"SIGNOFF_NETLIST, SIGNOFF_TEMP and SIGNOFF_VDD set for that run as signoff sets them. The bench runs the "
             f"density deck again and then the transient deck of tb_noise.sch{seed}, both on CACE's netlist of the "
             f"comparator. Its own spectrum must equal the one CACE ran, and its decisions are fitted again and must "
             f"give the sigma that it printed.", "",
             "The noise is the sigma of the Gaussian distribution function fitted to the decisions, and the error is "
             "the fit's standard error of that sigma. The estimate is the bench's separate figure from the "
             "preamplifier's integrated output noise and the latch's kT/C, both referred to the input. All three are "
             "in the table of figures above, and the centre of each fit and its count of decisions are below.", "",
             "| Corner | Centre (uV) | Ones | Decisions |", "|---|---|---|---|"]
    for corner in corners:
        row = table[corner]
        if row.get("noise") is None:
            lines.append(f"| {corner} | no result | | |")
            continue
        lines.append(f"| {corner} | {row['noise_mean']:.0f} | {row['noise_ones']} | {row['noise_decisions']} |")
    return lines + [""]


def markdown(kit_name, sheet, run, corners, table, results, missing, tool_line, about=None):
    at = spice.corners(kit_name)
    lines = [f"# Comparator datasheet, {kit_name.upper()}", "",
             f"The clocked comparator is characterised on its schematic netlist by the project's own xschem "
             f"testbenches. {tool_line} The offset is searched on {sampling(sheet)} at every corner, and every other "
             f"bench runs once at every corner.", "",
             "## Specification", "",
             "| Row | Limit | Worst | Unit | Corner | Status |", "|---|---|---|---|---|---|",
             *verdicts(sheet, table), "",
             "## Figures at each corner", "",
             "| Corner | VDD (V) | Temperature (°C) | Offset mean (mV) | Offset sigma (mV) | Mean - 3 sigma (mV) "
             "| Mean + 3 sigma (mV) | Delay (ps) | tau (ps) | Kickback (mV) | Supply current (uA) | Noise (mV) "
             "| Noise error (%) | Noise estimate (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        row = table[corner]
        if "noise" in sheet["parameters"]:
            noise = f"{number(row['noise'], 3)} | {number(row.get('noise_error'), 1)} " \
                    f"| {number(row.get('noise_estimate'), 3)}"
        else:
            noise = "not run | | "
        lines.append(f"| {corner} | {at[corner]['vdd']} | {at[corner]['temp']} | {number(row.get('offset_mean'))} "
                     f"| {number(row.get('offset_sigma'))} | {number(row.get('offset_low'))} "
                     f"| {number(row.get('offset_high'))} | {number(row['delay'], 1)} | {number(row['tau'], 1)} "
                     f"| {number(row['kickback'])} | {number(row['supply_current'], 1)} "
                     f"| {noise} |")
    clipped = sum(row.get("offset_clipped", 0) for row in table.values())
    lines += ["", f"{clipped} of the offset searches ended at the end of their range.", ""]

    # the full sweep of the regeneration bench
    swept = [corner for corner in corners if (corner, None) in results.get("tau", {})]
    if swept:
        overdrives = [row["overdrive_mv"] for row in max((results["tau"][(corner, None)] for corner in swept), key=len)]
        lines += ["## Decision time against overdrive", "",
                  "Each time runs from CLK rising until LP and LN are VDD/2 apart, in a run from reset, and is the mean "
                  "of both signs, in ps. A time marked * lies outside the "
                  "fitted run of points, and an empty cell is an overdrive that was not decided right.", "",
                  "| Overdrive (mV) | " + " | ".join(swept) + " |", "|---" * (len(swept) + 1) + "|"]
        for index, overdrive in enumerate(overdrives):
            cells = []
            for corner in swept:
                rows = results["tau"][(corner, None)]
                if index < len(rows):
                    cells.append(f"{rows[index]['decision_ps']:.1f}" + ("" if rows[index]["fitted"] else " *"))
                else:
                    cells.append("")
            lines.append(f"| {overdrive:.4g} | " + " | ".join(cells) + " |")
        lines.append("")

    lines += noise_section(sheet, corners, table, about or {})

    # the runs behind each figure
    lines += ["## Plots", "", "![Offset histogram](offset_histogram.png)", "",
              "![Decision time against overdrive](decision_time_fit.png)", ""]
    if results.get("noise"):
        lines += ["![Noise S-curve](noise_s_curve.png)", "",
                  "The S-curve's points are the fraction of ones in each bin of the ramp, and their bars the spread "
                  "that the fitted chance gives a bin of that many decisions.", ""]
    lines += ["## Runs", "",
              "Each figure comes from the runs of its parameter, one folder for each corner (and sample).", "",
              "| Parameter | Testbench | Runs |", "|---|---|---|"]
    for name, parameter in sheet["parameters"].items():
        folder = shown(run / "parameters" / name)
        bench = tool(parameter, name)["template"]
        if name == "noise":
            bench += ", whose control block runs the noise bench and tb_noise.sch's deck"
        lines.append(f"| {name} | {bench} | {folder} |")
    if missing:
        lines += ["", "## Missing results", "", *[f"- {line}" for line in missing]]
    return "\n".join(lines) + "\n"


def report(kit_name, datasheet, out):
    """Check that every parameter of the datasheet produced a result at every corner, then write the table and the
    plots. Returns the missing results."""
    kit_name = kits.load(kit_name).NAME
    sheet = load_datasheet(datasheet)
    wrong = check_limits(sheet, kit_name)
    if wrong:
        raise DatasheetError("the datasheet's limits differ from the locked ones: " + "; ".join(wrong))
    run = newest_run((Path(datasheet).parent / sheet["paths"].get("root", ".") / sheet["paths"]["runs"]).resolve())
    corners, results, missing = collect(sheet, run)
    missing = unlisted(sheet) + missing
    table = corner_figures(corners, results)

    # write the table and the plots
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        version = metadata.version("cace")
    except metadata.PackageNotFoundError:
        version = "of unknown version"
    tool_line = f"CACE {version} ran every bench ({shown(run)})."
    sampled = [corner for corner in corners if table[corner].get("offset_samples")]
    if sampled:
        plot_offset(sampled, results, sheet, out / "offset_histogram.png")
    swept = [corner for corner in corners if (corner, None) in results.get("tau", {})]
    if swept:
        plot_decision(swept, results, out / "decision_time_fit.png")
    noisy = [corner for corner in corners if (corner, None) in results.get("noise", {})]
    if noisy:
        plot_noise(noisy, results, out / "noise_s_curve.png")
    try:
        about = stimulus.read_description(work_folder(kit_name) / "benches" / "noise.json")
    except stimulus.StimulusError:
        about = {}
    path = out / f"comparator_{kit_name}.md"
    path.write_text(markdown(kit_name, sheet, run, corners, table, results, missing, tool_line, about))
    if (run / "summary.md").is_file():
        shutil.copy(run / "summary.md", out / "cace_summary.md")
    print(f"datasheet: wrote {shown(path)}")
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snalt.views.datasheet",
                                     description="prepare, measure and report the comparator's CACE datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("prepare", help="write CACE's templates, model files and start-up file")
    command.add_argument("kit")
    command = commands.add_parser("figures", help="write a clocked bench's result file for CACE")
    command.add_argument("kit")
    command.add_argument("bench")
    command.add_argument("--corner", required=True)
    command.add_argument("--folder", required=True, help="the run's folder, which holds the waveforms")
    command.add_argument("--out", required=True, help="the result file")
    command = commands.add_parser("noise", help="run the noise bench in a CACE run and write its result file")
    command.add_argument("kit")
    command.add_argument("--corner", required=True)
    command.add_argument("--folder", required=True, help="the run's folder, where the bench writes its runs")
    command.add_argument("--netlist", required=True, help="the comparator's netlist that CACE captured")
    command.add_argument("--out", required=True, help="the result file")
    command = commands.add_parser("report", help="check a CACE run and write the table and plots")
    command.add_argument("kit")
    command.add_argument("--datasheet", help="the CACE datasheet (default cace/comparator_<kit>.yaml)")
    command.add_argument("--out", required=True, help="folder for the table and plots")
    args = parser.parse_args(argv)
    try:
        if args.command == "prepare":
            prepare(args.kit)
        elif args.command == "figures":
            Path(args.out).unlink(missing_ok=True)
            write_rows(figures(args.kit, args.bench, args.corner, args.folder), args.out)
        elif args.command == "noise":
            Path(args.out).unlink(missing_ok=True)
            write_rows(noise_figures(args.kit, args.corner, args.folder, args.netlist), args.out)
        else:
            missing = report(args.kit, args.datasheet or ROOT / "cace" / f"comparator_{args.kit}.yaml", args.out)
            for line in missing:
                print(f"error: no result for {line}", file=sys.stderr)
            if missing:
                print(f"datasheet: {len(missing)} results are missing", file=sys.stderr)
                return 1
    except (kits.KitError, pdk.PdkError, spice.SpiceError, stimulus.StimulusError, measure.MeasureError,
            noise.NoiseError, DatasheetError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
