"""Shared helpers of the testbench tests"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from snalt import pdk

ROOT = Path(__file__).resolve().parents[1]
KIT_LIBRARY = pdk.root() / pdk.FOLDERS["sky130"] / "libs.tech/combined/sky130.lib.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Start-up file for each run. The kit's models need the hsa compatibility mode.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def run_module(module, *args, cwd=ROOT):
    command = [sys.executable, "-m", module, *map(str, args)]
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, f"{module} failed:\n{done.stdout}{done.stderr}"
    return done


def netlist_all(folder):
    """Build parameters, cell netlists and bench decks from source into a folder of their own."""
    start = time.monotonic()
    run_module("snalt.build", "params", "--kit", "sky130", "--out", folder / "params.json")
    run_module("snalt.schematics", "--params", folder / "params.json", "--work", folder / "work",
               "--netlist", folder / "netlist", "--benches", folder / "benches")
    print(f"netlisted cells and benches in {time.monotonic() - start:.1f} s")
    return folder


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


def deck(netlisted, bench, cells, title):
    """A tt deck of the kit's models, the given cell netlists and a bench."""
    lines = [f"* {title} at tt", *model_lines(KIT_LIBRARY, "tt"), ".param vdd=1.8"]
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


def figures(stdout, figure):
    """{cell: [value, ...]} of one figure, each value under the last cell line before it."""
    found, cell = {}, None
    for line in stdout.splitlines():
        line = line.strip()
        if match := re.fullmatch(r"cell (\w+)", line):
            cell = match[1]
            found.setdefault(cell, [])
        elif match := re.fullmatch(rf"{figure}\s*=\s*(\S+)", line):
            value = float(match[1]) if re.fullmatch(NUMBER, match[1]) else math.nan
            found.setdefault(cell, []).append(value)
    return found


def errors(stderr):
    return [line.strip() for line in stderr.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumk])?", word.lower())
    assert match, f"not a SPICE number: {word}"
    return float(match[1]) * scale.get(match[2], 1.0)
