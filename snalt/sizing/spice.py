"""Kit models and ngspice runs of the sizing code"""

import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from snalt import kits, pdk

ROOT = Path(__file__).resolve().parents[2]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# A run that hangs is stopped and fails. No run of the sizing code comes near this.
RUN_MINUTES = 5

# Files of one SKY130 corner, as the kit's combined library lists them for its sections
SKY130_LIBRARY = "libs.tech/combined"
SKY130_MODELS = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")
SKY130_PASSIVES = {"low": "low", "high": "high", None: "nom"}
SKY130_RESCAP = {None: "typical", "low": "low", "high": "high"}

# Libraries of one SG13G2 corner, each taken at the corner's section, with _mismatch for a mismatch run
SG13G2_MODELS = "libs.tech/ngspice/models"
SG13G2_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

START_UP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]


class SpiceError(RuntimeError):
    pass


def corners(kit_name, block="comparator"):
    """The corners of the locked limits of one block and kit, as dictionaries."""
    kits.load(kit_name)
    path = ROOT / "signoff" / f"{block}_{kit_name}.limits.toml"
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpiceError(f"{path}: the locked limits are missing") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: not readable TOML ({error})") from None
    found = table.get("corner")
    if not isinstance(found, list) or not found:
        raise SpiceError(f"{path}: no [[corner]] table")
    return {corner["name"]: corner for corner in found}


def corner(kit_name, name, block="comparator"):
    table = corners(kit_name, block)
    if name not in table:
        raise SpiceError(f"kit {kit_name} has no corner '{name}', expected one of {', '.join(table)}")
    return table[name]


def header(kit_name, at, mismatch=False, seed=None):
    """Model lines of one corner, with its temperature and supply; mismatch draws with a fixed seed."""
    kits.load(kit_name)
    if mismatch and seed is None:
        raise SpiceError("a mismatch run needs a seed")
    process = at["process"]
    lines = [f"* {kit_name} at {at['name']}, {at['vdd']} V, {at['temp']} C"]
    if kit_name == "sky130":
        library = pdk.kit_file(kit_name, SKY130_LIBRARY)
        lines += [f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                  ".param process_mc_factor=1", ".param mismatch_factor=1"]
        lines += [f".include {library}/continuous/parameters_fet_{process}.spice",
                  f".include {library}/continuous/parameters_res_{SKY130_PASSIVES[at.get('res')]}.spice",
                  f".include {library}/continuous/parameters_cap_{SKY130_PASSIVES[at.get('cap')]}.spice"]
        lines += [f".include {library}/continuous/{name}.spice" for name in SKY130_MODELS]
        rescap = f"res_{SKY130_RESCAP[at.get('res')]}__cap_{SKY130_RESCAP[at.get('cap')]}"
        lines += [f".include {library}/corners/{process}.spice",
                  f".include {library}/corners/{process}/specialized_cells.spice",
                  f".include {library}/rescap/{rescap}.spice", f".include {library}/rescap/{rescap}__lin.spice"]
    else:
        models = pdk.kit_file(kit_name, SG13G2_MODELS)
        suffix = "_mismatch" if mismatch else ""
        passive = {"res": at.get("res", "typ"), "cap": at.get("cap", "typ")}
        lines += [f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
                  f".lib {models}/cornerRES.lib res_{passive['res']}{suffix}",
                  f".lib {models}/cornerCAP.lib cap_{passive['cap']}{suffix}"]
    if mismatch:
        lines.append(f".option seed={seed}")
    lines += [f".temp {at['temp']}", f".param vdd={at['vdd']}"]
    return lines


def start_up(kit_name):
    """Lines of the .spiceinit of a run: one thread, and the OSDI models that SG13G2 needs."""
    lines = list(START_UP)
    if kit_name == "sg13g2":
        osdi = pdk.kit_file(kit_name, "libs.tech/ngspice/osdi")
        lines += [f"osdi '{osdi / name}'" for name in SG13G2_OSDI]
    else:
        lines.append("set ngbehavior=hsa")
    return lines


def run(kit_name, deck, folder, name="run"):
    """Run one deck in ngspice in batch mode in its own folder; returns its standard output.

    A non-zero exit, an error line or a time-out raises SpiceError, with the tail of the log.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(start_up(kit_name)) + "\n")
    path = folder / f"{name}.spice"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder.resolve()), "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=RUN_MINUTES * 60, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice did not finish in {RUN_MINUTES} minutes") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    failed = [line.strip() for line in (done.stdout + done.stderr).splitlines()
              if re.match(r"\s*(Error|ERROR)\b", line) or "fatal error" in line]
    if done.returncode != 0 or failed:
        tail = "".join(f"\n  {line}" for line in (failed or (done.stdout + done.stderr).strip().splitlines())[-8:])
        raise SpiceError(f"{path}: ngspice exited with {done.returncode}{tail}")
    return done.stdout


def run_many(jobs, workers):
    """Run (kit, deck, folder) jobs, at most `workers` at once; returns their outputs in order.

    The first failure is raised once every started run has ended.
    """
    if workers < 1:
        raise SpiceError(f"at least one worker is needed, got {workers}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        return [future.result() for future in futures]


def workers():
    """Runs at once: the cores this process may use, or SNALT_JOBS where it is set."""
    if "SNALT_JOBS" in os.environ:
        text = os.environ["SNALT_JOBS"]
        if not text.isdigit() or int(text) < 1:
            raise SpiceError(f"SNALT_JOBS must be a whole number of at least 1, got '{text}'")
        return int(text)
    return max(1, len(os.sched_getaffinity(0)))


def figures(stdout):
    """Every 'name = number' line of a run, in order, as (name, value); a garbled value is NaN."""
    found = []
    for line in stdout.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*", line)
        if match:
            found.append((match[1].lower(), float(match[2]) if re.fullmatch(NUMBER, match[2]) else math.nan))
    return found
