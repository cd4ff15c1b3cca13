"""Diff pair offset bench"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
SIZES = ("s", "m", "l")
CELLS = tuple(f"diff_pair_{size}" for size in SIZES)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

LIMIT_UV = 100.0
PLANT_UV = 150.0
TOLERANCE_UV = 10.0

# Start-up file for each run. The kit's models need the hsa compatibility mode.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def run_module(module, *args, cwd=ROOT):
    command = [sys.executable, "-m", module, *map(str, args)]
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, f"{module} failed:\n{done.stdout}{done.stderr}"
    return done


def model_lines(path, section):
    """Lines that load one section of the kit's library, with whole paths.

    Loading the section's files by .include takes under a second, where .lib on the library takes ten.
    """
    text = path.read_text()
    match = re.search(rf"(?ms)^\.lib {section}[ \t]*$(.*?)^\.endl", text)
    assert match, f"{path} has no section {section}"
    for line in match[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from model_lines(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith(".param"):
            yield line


@pytest.fixture(scope="module")
def netlisted(tmp_path_factory):
    """Parameters, cell netlists and the bench deck, built from source into a folder of their own."""
    folder = tmp_path_factory.mktemp("netlisted")
    start = time.monotonic()
    run_module("snalt.build", "params", "--kit", "sky130", "--out", folder / "params.json")
    run_module("snalt.schematics", "--params", folder / "params.json", "--work", folder / "work",
               "--netlist", folder / "netlist", "--benches", folder / "benches")
    print(f"netlisted cells and bench in {time.monotonic() - start:.1f} s")
    return folder


def deck(netlisted, bench, cells=CELLS):
    lines = ["* diff_pair bench at tt", *model_lines(KIT_LIBRARY, "tt"), ".param vdd=1.8"]
    lines += [(netlisted / "netlist" / f"{cell}.spice").read_text() for cell in cells]
    return "\n".join(lines + [bench])


def simulate(folder, text, name):
    """Run ngspice in batch and return (exit code, stdout, stderr)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.spice"
    path.write_text(text)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}

    # keep the streams apart, so that an error message can't land inside a printed figure
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=60, stdin=subprocess.DEVNULL)
    print(f"{name}: ngspice exited {done.returncode} after {time.monotonic() - start:.1f} s")
    return done.returncode, done.stdout, done.stderr


def figures(stdout):
    """{cell: [offset_uv, ...]} from the bench's output, each figure under the last cell line before it."""
    found, cell = {}, None
    for line in stdout.splitlines():
        line = line.strip()
        if match := re.fullmatch(r"cell (\w+)", line):
            cell = match[1]
            found.setdefault(cell, [])
        elif match := re.fullmatch(r"offset_uv\s*=\s*(\S+)", line):
            value = float(match[1]) if re.fullmatch(NUMBER, match[1]) else math.nan
            found.setdefault(cell, []).append(value)
    return found


def errors(stderr):
    return [line.strip() for line in stderr.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]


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


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumk])?", word.lower())
    assert match, f"not a SPICE number: {word}"
    return float(match[1]) * scale.get(match[2], 1.0)


@pytest.fixture(scope="module")
def bench(netlisted):
    return (netlisted / "benches" / "diff_pair.spice").read_text()


@pytest.fixture(scope="module")
def unplanted(netlisted, bench):
    code, stdout, stderr = simulate(netlisted / "runs", deck(netlisted, bench), "unplanted")
    assert code == 0 and not errors(stderr), f"unplanted run failed: {errors(stderr)}"
    found = figures(stdout)
    print(f"unplanted figures: {found}")
    return found


def test_sweep_span(bench):
    sweeps = re.findall(r"(?im)^\s*dc\s+VDIFF\s+(\S+)\s+(\S+)\s+(\S+)\s*$", bench)
    assert len(sweeps) == 2, f"the bench should sweep twice, coarse then fine: {sweeps}"
    start, stop, coarse_step = map(spice_number, sweeps[0])
    print(f"coarse sweep from {start} to {stop} in {coarse_step} V steps; fine sweep {sweeps[1]}")
    assert start <= -20e-3 and stop >= 20e-3
    assert 0 < coarse_step <= 1e-3

    # the fine window must reach past one coarse step on each side of the crossing
    window = re.search(r"(?im)^\s*let\s+high\s*=\s*coarse_\$size\s*\+\s*(\S+)\s*$", bench)
    assert window and spice_number(window[1]) >= coarse_step
    assert sweeps[1][:2] == ("$&low", "$&high")
    assert 0 < spice_number(sweeps[1][2]) <= 10e-6


def test_one_figure_each_within_limit(unplanted):
    assert list(unplanted) == list(CELLS), f"cells printed in this order: {list(unplanted)}"
    for cell in CELLS:
        assert len(unplanted[cell]) == 1, f"{cell} printed {unplanted[cell]}"
        assert math.isfinite(unplanted[cell][0])
        assert abs(unplanted[cell][0]) <= LIMIT_UV, f"{cell} offset {unplanted[cell][0]} uV"


def test_planted_offsets_move_figures(netlisted, bench, unplanted):
    planted = {"s": PLANT_UV, "m": -PLANT_UV, "l": 0.0}
    text = plant(plant(bench, "s", planted["s"]), "m", planted["m"])
    code, stdout, stderr = simulate(netlisted / "runs", deck(netlisted, text), "planted")
    assert code == 0 and not errors(stderr), f"planted run failed: {errors(stderr)}"
    found = figures(stdout)
    for size, cell in zip(SIZES, CELLS):
        assert len(found.get(cell, [])) == 1, f"{cell} printed {found.get(cell)}"
        moved = found[cell][0] - unplanted[cell][0]
        print(f"{cell}: planted {planted[size]:+.0f} uV, figure moved {moved:+.3f} uV")
        assert abs(moved - planted[size]) <= TOLERANCE_UV


def test_missing_cell_prints_no_figure(netlisted, bench):
    cells = [cell for cell in CELLS if cell != "diff_pair_m"]
    _, stdout, stderr = simulate(netlisted / "runs", deck(netlisted, bench, cells), "missing_cell")
    found = figures(stdout)
    print(f"figures without diff_pair_m: {found}; errors: {errors(stderr)[:2]}")
    assert any("diff_pair_m" in line for line in errors(stderr)), "ngspice reported no error on the missing cell"
    assert not found.get("diff_pair_m")
    assert None not in found, "a figure was printed under no cell"


def test_crossing_outside_sweep_prints_no_figure(netlisted, bench):
    text = plant(bench, "s", 30000)
    _, stdout, stderr = simulate(netlisted / "runs", deck(netlisted, text), "outside_sweep")
    found = figures(stdout)
    print(f"figures with diff_pair_s balanced outside the sweep: {found}")
    assert "diff_pair_s" in found and not found["diff_pair_s"], "diff_pair_s printed a figure"
    assert any("coarse_s" in line for line in errors(stderr)), "ngspice reported no failed measure"
    for cell in ("diff_pair_m", "diff_pair_l"):
        assert len(found.get(cell, [])) == 1 and abs(found[cell][0]) <= LIMIT_UV
