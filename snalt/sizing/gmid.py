"""gm/Id tables"""

import argparse
import bisect
import json
import math
import sys
import time
from pathlib import Path

from snalt import kits, pdk
from snalt.sizing import spice

WIDTH_UM = 1.0
LENGTH_UM = 0.5
STEP_V = 0.005
SWEEP_FILE = "sweep.txt"
SIGNIFICANT = 7

# Operating-point names of each kit's model, and where the model sits inside the kit's subcircuit.
# The current is the model's channel current, because on SKY130 the drain junction leaks more than the channel
# carries at V_GS = 0. Neither model counts the overlaps in its cgg, so they are added. BSIM4 reports them as
# cgso, cgdo and cgbo, and PSP103 as cgsol and cgdol, with the gate-bulk overlap only in its local parameter
# lp_cgbov.
# Note that BSIM4 gives gm between its internal nodes, behind the diffusion resistance that the SKY130 subcircuit
# sets through rsh and nrs (near 150 ohm at W = 1 um). The gm seen at the terminals is lower than the table's,
# by about 1 % at gm/Id = 12 and 5 % near VDD.
MODELS = {
    "sky130": {"path": "m.xm1.m{model}", "current": "id", "cgg": ("cgg", "cgso", "cgdo", "cgbo")},
    "sg13g2": {"path": "n.xm1.n{model}", "current": "ids", "cgg": ("cgg", "cgsol", "cgdol", "lp_cgbov")},
}

# Quantities of a table against V_GS, which is V_SG for a PMOS
UNITS = {"vgs": "V", "id": "A", "id_per_um": "A/um", "gm_id": "1/V", "cgg_per_um": "F/um", "gds_per_um": "S/um",
         "vth": "V"}


class GmIdError(RuntimeError):
    pass


def default_path(kit_name):
    kits.load(kit_name)
    return spice.ROOT / "build" / "sizing" / kit_name / "gmid.json"


def lengths(kit_name):
    """Lengths in use in um: the kit's minimum and the analog length."""
    minimum = kits.load(kit_name).RULES["gate_length_min"] / 1000
    return sorted({round(minimum, 3), LENGTH_UM})


def instance(kit_name, device, l_um):
    """One transistor of one finger, written as the project's netlists write it."""
    model = kits.load(kit_name).DEVICES[device]
    if kit_name == "sky130":
        return (f"XM1 d g s s {model} L={l_um:g} W={WIDTH_UM:g} nf=1 ad='int((nf+1)/2) * W/nf * 0.29' "
                "as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' "
                "ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")
    return f"XM1 d g s s {model} w={WIDTH_UM:g}u l={l_um:g}u ng=1 m=1"


def vectors(kit_name, device):
    """Operating-point vectors of a sweep, by role: current, gm, gds, vth and the parts of Cgg."""
    names = MODELS[kit_name]
    path = names["path"].format(model=kits.load(kit_name).DEVICES[device])
    roles = {"current": names["current"], "gm": "gm", "gds": "gds", "vth": "vth"}
    found = {role: f"@{path}[{name}]" for role, name in roles.items()}
    found |= {f"cgg_{name}": f"@{path}[{name}]" for name in names["cgg"]}
    return found


def points(vdd):
    return round(vdd / STEP_V) + 1


def deck(kit_name, device, l_um, corner):
    """A dc sweep of V_GS from 0 to VDD at V_DS = VDD/2, source and bulk on the rail."""
    vdd = corner["vdd"]
    saved = " ".join(vectors(kit_name, device).values())

    # place a PMOS source on VDD, so the swept source gives V_SG
    rail, gate = ("0", "VG g s 0") if device == "nfet" else (f"{vdd}", "VG s g 0")
    lines = [f"* gm/Id sweep of {kit_name} {device}, L = {l_um:g} um, at {corner['name']}",
             *spice.header(kit_name, corner), instance(kit_name, device, l_um),
             f"VS s 0 {rail}", f"VD d 0 {vdd / 2:g}", gate,
             ".control", f"save {saved}", f"dc VG 0 {vdd:g} {STEP_V:g}",
             "set wr_singlescale", "set wr_vecnames", f"wrdata {SWEEP_FILE} {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, names, count):
    """Columns of one sweep file by vector name; a missing column or fewer rows than asked fails."""
    path = Path(path)
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise GmIdError(f"{path}: the sweep printed nothing") from None
    if not rows:
        raise GmIdError(f"{path}: the sweep printed nothing")
    header, body = rows[0], rows[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise GmIdError(f"{path}: no column {', '.join(missing)}")
    if len(body) < count:
        raise GmIdError(f"{path}: the sweep printed {len(body)} points, {count} were asked")
    try:
        values = [[float(word) for word in row] for row in body]
    except ValueError as error:
        raise GmIdError(f"{path}: unreadable number ({error})") from None
    if any(len(row) != len(header) for row in values):
        raise GmIdError(f"{path}: a row has fewer columns than the header")
    return {name: [row[header.index(name)] for row in values] for name in ["v-sweep", *names]}


def label(device, l_um, corner):
    return f"{device} L = {l_um:g} um at {corner}"


def table(kit_name, device, l_um, corner, folder):
    """One table from a finished sweep in its folder."""
    names = vectors(kit_name, device)
    columns = read_sweep(Path(folder) / SWEEP_FILE, list(names.values()), points(corner["vdd"]))
    found = {role: columns[name] for role, name in names.items()}
    sweep = columns["v-sweep"]
    where = label(device, l_um, corner["name"])
    for role, values in [("vgs", sweep), *found.items()]:
        bad = [index for index, value in enumerate(values) if not math.isfinite(value)]
        if bad:
            raise GmIdError(f"{kit_name} {where}: {role} is NaN at V_GS = {sweep[bad[0]]:g} V")
    if abs(sweep[-1] - corner["vdd"]) > STEP_V / 2:
        raise GmIdError(f"{kit_name} {where}: the sweep ends at {sweep[-1]:g} V, not at VDD = {corner['vdd']:g} V")

    # take magnitudes, because the models sign a PMOS current and threshold each their own way
    current = [abs(value) for value in found["current"]]
    if min(current) <= 0:
        raise GmIdError(f"{kit_name} {where}: zero drain current at V_GS = {sweep[current.index(0.0)]:g} V")
    cgg = [sum(parts) for parts in zip(*(found[role] for role in names if role.startswith("cgg_")))]
    arrays = {
        "vgs": sweep,
        "id": current,
        "id_per_um": [value / WIDTH_UM for value in current],
        "gm_id": [abs(gm) / value for gm, value in zip(found["gm"], current)],
        "cgg_per_um": [value / WIDTH_UM for value in cgg],
        "gds_per_um": [value / WIDTH_UM for value in found["gds"]],
        "vth": [abs(value) for value in found["vth"]],
    }
    arrays = {name: [float(f"{value:.{SIGNIFICANT}g}") for value in values] for name, values in arrays.items()}
    return {"device": device, "model": kits.load(kit_name).DEVICES[device], "l_um": l_um, "w_um": WIDTH_UM,
            "corner": corner["name"], "process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
            "vds": corner["vdd"] / 2, **arrays}


def build(kit_name, out, workers=None):
    """Sweep every device, length and corner of a kit and write the tables to `out`."""
    start = time.monotonic()
    out = Path(out)
    workers = workers or spice.workers()
    corners = spice.corners(kit_name)
    cases = [(device, l_um, corner) for device in ("nfet", "pfet") for l_um in lengths(kit_name)
             for corner in corners.values()]
    folders = [out.parent / "runs" / f"{device}_l{l_um:g}_{corner['name']}" for device, l_um, corner in cases]

    # sweep every case
    print(f"{kit_name}: sweeping {len(cases)} tables, {workers} at once", flush=True)
    jobs = [(kit_name, deck(kit_name, *case), folder) for case, folder in zip(cases, folders)]
    spice.run_many(jobs, workers)

    # read the sweeps
    tables = []
    for case, folder in zip(cases, folders):
        tables.append(table(kit_name, *case, folder))
        entry = tables[-1]
        peak = max(range(len(entry["gm_id"])), key=entry["gm_id"].__getitem__)
        print(f"  {label(*case[:2], entry['corner'])}: gm/Id peak {entry['gm_id'][peak]:.1f} /V "
              f"at V_GS {entry['vgs'][peak]:.3f} V, Id {entry['id'][-1] * 1e6:.1f} uA at VDD", flush=True)

    # write the file
    out.parent.mkdir(parents=True, exist_ok=True)
    document = {"kit": kit_name, "step_v": STEP_V, "units": UNITS, "tables": tables}
    out.write_text(json.dumps(document, allow_nan=False) + "\n")
    print(f"wrote {out} in {time.monotonic() - start:.1f} s", flush=True)
    return document


def check(document, kit_name, path):
    """Refuse a table file of another kit, or with a missing, short or non-finite array."""
    if not isinstance(document, dict) or not isinstance(document.get("tables"), list) or not document["tables"]:
        raise GmIdError(f"{path}: no tables")
    if document.get("kit") != kit_name:
        raise GmIdError(f"{path}: tables of kit '{document.get('kit')}', not {kit_name}")
    for entry in document["tables"]:
        if not isinstance(entry, dict) or not isinstance(entry.get("l_um"), (int, float)) \
                or not all(isinstance(entry.get(key), str) for key in ("device", "corner")):
            raise GmIdError(f"{path}: a table without its device, length and corner")
        where = label(entry["device"], entry["l_um"], entry["corner"])
        sweep = entry.get("vgs")
        for name in UNITS:
            values = entry.get(name)
            if not isinstance(values, list) or len(values) < 2 or len(values) != len(sweep):
                raise GmIdError(f"{path}: {where} has no full {name} array")
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
                raise GmIdError(f"{path}: {where} has a NaN or a non-number in {name}")
        if any(low >= high for low, high in zip(sweep, sweep[1:])):
            raise GmIdError(f"{path}: {where} has a V_GS sweep that does not rise")


def load(kit_name, path=None):
    """The gm/Id tables of a kit, as written by build."""
    path = Path(path) if path else default_path(kit_name)
    try:
        document = json.loads(path.read_text())
    except FileNotFoundError:
        raise GmIdError(f"{path}: no gm/Id tables, make them with python3 -m snalt.sizing.gmid {kit_name}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise GmIdError(f"{path}: not readable JSON ({error})") from None
    check(document, kit_name, path)
    return document


def find(document, device, l_um, corner):
    for entry in document["tables"]:
        if entry["device"] == device and abs(entry["l_um"] - l_um) < 1e-6 and entry["corner"] == corner:
            return entry
    have = sorted({label(entry["device"], entry["l_um"], entry["corner"]) for entry in document["tables"]})
    raise GmIdError(f"no table of {label(device, l_um, corner)}; there are {', '.join(have)}")


def crossing(entry, gm_id):
    """V_GS above the gm/Id peak where gm/Id falls through the asked value."""
    values, sweep = entry["gm_id"], entry["vgs"]
    peak = max(range(len(values)), key=values.__getitem__)
    falling = values[peak:]
    if not min(falling) <= gm_id <= values[peak]:
        raise GmIdError(f"gm/Id = {gm_id:g} /V is outside the table of "
                        f"{label(entry['device'], entry['l_um'], entry['corner'])}, "
                        f"which spans {min(falling):.3f} to {values[peak]:.3f} /V above its peak")

    # Search down from VDD and take the highest crossing. SKY130's short PMOS has a hump in weak inversion
    # (near 14 /V at L = 0.15 um), so gm/Id falls through a value near the hump twice, and the higher one is the
    # moderate-inversion point that sizing wants.
    for index in range(len(values) - 2, peak - 1, -1):
        upper, lower = values[index], values[index + 1]
        if upper >= gm_id >= lower and upper > lower:
            return sweep[index] + (upper - gm_id) / (upper - lower) * (sweep[index + 1] - sweep[index])
    return sweep[peak]


def at(document, device, l_um, corner, gm_id=None, vgs=None):
    """Every quantity of one table at a V_GS, or at the gm/Id asked, interpolated linearly in V_GS."""
    if (gm_id is None) == (vgs is None):
        raise GmIdError("give either gm_id or vgs")
    entry = find(document, device, l_um, corner)
    sweep = entry["vgs"]
    if gm_id is not None:
        vgs = crossing(entry, gm_id)
    if not sweep[0] <= vgs <= sweep[-1]:
        raise GmIdError(f"V_GS = {vgs:g} V is outside the sweep of {label(device, l_um, corner)}, "
                        f"{sweep[0]:g} to {sweep[-1]:g} V")

    # interpolate inside the segment that holds V_GS
    index = min(bisect.bisect_right(sweep, vgs) - 1, len(sweep) - 2)
    fraction = (vgs - sweep[index]) / (sweep[index + 1] - sweep[index])
    found = {name: entry[name][index] + fraction * (entry[name][index + 1] - entry[name][index]) for name in UNITS}
    found["vgs"] = vgs
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snalt.sizing.gmid",
                                     description="Sweep the kit's transistors and write their gm/Id tables.")
    parser.add_argument("kit", help="kit short name, sky130 or sg13g2")
    parser.add_argument("--out", type=Path, help="table file, by default build/sizing/KIT/gmid.json")
    arguments = parser.parse_args(argv)
    try:
        build(arguments.kit, arguments.out or default_path(arguments.kit))
    except (GmIdError, spice.SpiceError, kits.KitError, pdk.PdkError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
