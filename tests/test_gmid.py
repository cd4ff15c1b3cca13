"""gm/Id table tests"""

import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from snalt import kits
from snalt.sizing import gmid, spice

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")
BOLTZMANN_V_PER_K = 8.617333e-5

# One transistor of W = 1 um and L = 0.5 um, written out by hand as the cell netlists write it
HAND_INSTANCES = {
    "sky130": ("XM1 d g s s sky130_fd_pr__{device}_01v8 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' "
               "as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' "
               "ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1"),
    "sg13g2": "XM1 d g s s sg13_lv_{device} w=1u l=0.5u ng=1 m=1",
}
HAND_MODELS = {"sky130": {"nfet": "nfet", "pfet": "pfet"}, "sg13g2": {"nfet": "nmos", "pfet": "pmos"}}
HAND_VECTORS = {
    "sky130": ("@m.xm1.msky130_fd_pr__{model}_01v8", {"id": "id", "gm": "gm", "cgg": "cgg", "cgso": "cgso",
                                                       "cgdo": "cgdo", "cgbo": "cgbo"}),
    "sg13g2": ("@n.xm1.nsg13_lv_{model}", {"id": "ids", "gm": "gm", "cgg": "cgg", "cgso": "cgsol",
                                           "cgdo": "cgdol", "cgbo": "lp_cgbov"}),
}
AC_HZ = 1e6


def run_command(*args, environment=None):
    start = time.monotonic()
    done = subprocess.run([sys.executable, "-m", "snalt.sizing.gmid", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300, env=environment)
    print(f"gmid {' '.join(map(str, args))}: exit {done.returncode} after {time.monotonic() - start:.1f} s")
    return done


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    """Tables of both kits, built by the command into folders of their own: {kit: (path, document)}."""
    found = {}
    for kit in KITS:
        out = tmp_path_factory.mktemp(f"gmid_{kit}") / "gmid.json"
        done = run_command(kit, "--out", out)
        assert done.returncode == 0, f"gmid {kit} failed:\n{done.stdout}{done.stderr}"
        assert "sweeping 20 tables" in done.stdout and f"wrote {out}" in done.stdout
        found[kit] = (out, gmid.load(kit, out))
    return found


def hand_reading(kit, device, folder):
    """One op of the device at V_GS = VDD/2 at tt, read from the op, and Cgg from an ac run at that point."""
    corner = spice.corner(kit, "tt")
    vdd = corner["vdd"]
    model = HAND_MODELS[kit][device]
    path, names = HAND_VECTORS[kit]
    path = path.format(model=model)
    rail, gate = ("0", "VG g s") if device == "nfet" else (f"{vdd}", "VG s g")
    lines = [f"* hand reading of {kit} {device} at V_GS = {vdd / 2} V", *spice.header(kit, corner),
             HAND_INSTANCES[kit].format(device=model), f"VS s 0 {rail}", f"VD d 0 {vdd / 2}",
             f"{gate} dc {vdd / 2} ac 1", ".control", "op"]
    lines += [f"let {name} = {path}[{vector}]" for name, vector in names.items()]
    lines += [f"print {' '.join(names)}", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
              f"let cgg_ac = abs(imag(i(vg))) / (2 * pi * {AC_HZ:g})", "print cgg_ac", ".endc", ".end"]
    figures = dict(spice.figures(spice.run(kit, "\n".join(lines), folder, "hand")))
    print(f"{kit} {device} by hand: " + ", ".join(f"{name} {value:.5g}" for name, value in figures.items()))
    return vdd, figures


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("device", ("nfet", "pfet"))
def test_table_agrees_with_one_op(tables, kit, device, tmp_path):
    vdd, hand = hand_reading(kit, device, tmp_path)
    point = gmid.at(tables[kit][1], device, 0.5, "tt", vgs=vdd / 2)
    cgg = hand["cgg"] + hand["cgso"] + hand["cgdo"] + hand["cgbo"]
    expected = {"gm_id": abs(hand["gm"] / hand["id"]), "id_per_um": abs(hand["id"]), "cgg_per_um": cgg}
    for name, value in expected.items():
        print(f"{kit} {device} {name}: table {point[name]:.5g}, op {value:.5g}")
        assert point[name] == pytest.approx(value, rel=0.01), name

    # The ac run sees the gate at its terminals. On SKY130 the diffusion resistance degenerates the source,
    # so the terminal Cgg is lower than the model's by about 1.5 % at this point.
    print(f"{kit} {device} Cgg: model {cgg:.5g} F, ac {hand['cgg_ac']:.5g} F")
    assert cgg == pytest.approx(hand["cgg_ac"], rel=0.02)


@pytest.mark.parametrize("kit", KITS)
def test_gm_id_is_physical(tables, kit):
    for entry in tables[kit][1]["tables"]:
        # check against 1/UT, which no n of at least 1 can beat
        limit = 1 / (BOLTZMANN_V_PER_K * (entry["temp"] + 273.15))
        peak = max(entry["gm_id"])
        print(f"{kit} {gmid.label(entry['device'], entry['l_um'], entry['corner'])}: "
              f"gm/Id peak {peak:.2f} /V, 1/UT {limit:.2f} /V")
        assert peak < limit
        assert min(entry["gm_id"]) > 0
        if entry["corner"] == "tt":
            assert 20 < peak < 38


@pytest.mark.parametrize("kit", KITS)
def test_at_inside_and_outside(tables, kit):
    document = tables[kit][1]
    entry = gmid.find(document, "nfet", 0.5, "tt")
    peak, low = max(entry["gm_id"]), entry["gm_id"][-1]
    print(f"{kit} nfet L = 0.5 um at tt: gm/Id {low:.3f} to {peak:.3f} /V")

    # ask just inside the range
    for asked in (peak - 0.01, 12.0, low + 0.01):
        point = gmid.at(document, "nfet", 0.5, "tt", gm_id=asked)
        print(f"  gm/Id {asked:.3f}: V_GS {point['vgs']:.4f} V, {point['id_per_um'] * 1e6:.3f} uA/um")
        assert point["gm_id"] == pytest.approx(asked, rel=1e-6)
        assert entry["vgs"][0] <= point["vgs"] <= entry["vgs"][-1]

    # ask just outside it
    for asked in (peak + 0.01, low - 0.01):
        with pytest.raises(gmid.GmIdError, match="outside the table"):
            gmid.at(document, "nfet", 0.5, "tt", gm_id=asked)
    for vgs in (-0.01, entry["vdd"] + 0.01):
        with pytest.raises(gmid.GmIdError, match="outside the sweep"):
            gmid.at(document, "nfet", 0.5, "tt", vgs=vgs)
    with pytest.raises(gmid.GmIdError, match="no table of nfet L = 0.3 um"):
        gmid.at(document, "nfet", 0.3, "tt", gm_id=12)


def test_at_takes_the_moderate_inversion_crossing(tables):
    """SKY130's short PMOS has a hump in weak inversion, where gm/Id falls through 14.5 /V twice."""
    document = tables["sky130"][1]
    entry = gmid.find(document, "pfet", 0.15, "tt")
    falls = [vgs for vgs, upper, lower in zip(entry["vgs"], entry["gm_id"], entry["gm_id"][1:])
             if upper >= 14.5 > lower]
    point = gmid.at(document, "pfet", 0.15, "tt", gm_id=14.5)
    print(f"gm/Id falls through 14.5 /V near {', '.join(f'{vgs:.3f}' for vgs in falls)} V; at() takes "
          f"{point['vgs']:.3f} V")
    assert len(falls) == 2
    assert point["vgs"] == pytest.approx(falls[-1], abs=gmid.STEP_V)


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(gmid.GmIdError, match="no gm/Id tables, make them with"):
        gmid.load("sky130", tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"kit": "sky130", "tables": [')
    with pytest.raises(gmid.GmIdError, match="not readable JSON"):
        gmid.load("sky130", garbled)
    print("missing and garbled files refused")


def test_nan_in_a_table(tables, tmp_path):
    path, document = tables["sg13g2"]
    spoiled = json.loads(path.read_text())
    spoiled["tables"][3]["cgg_per_um"][40] = math.nan
    copy = tmp_path / "gmid.json"
    copy.write_text(json.dumps(spoiled))
    with pytest.raises(gmid.GmIdError, match="NaN .* in cgg_per_um"):
        gmid.load("sg13g2", copy)
    with pytest.raises(gmid.GmIdError, match="tables of kit 'sg13g2', not sky130"):
        gmid.load("sky130", path)
    print("a NaN and the wrong kit refused")


def test_short_or_nan_sweep(tables, tmp_path):
    path, _ = tables["sky130"]
    corner = spice.corner("sky130", "tt")
    sweep = (path.parent / "runs" / "nfet_l0.5_tt" / gmid.SWEEP_FILE).read_text().splitlines()

    # cut the sweep short
    (tmp_path / gmid.SWEEP_FILE).write_text("\n".join(sweep[:100]) + "\n")
    with pytest.raises(gmid.GmIdError, match=f"printed 99 points, {gmid.points(1.8)} were asked"):
        gmid.table("sky130", "nfet", 0.5, corner, tmp_path)

    # spoil one gm
    words = sweep[50].split()
    words[sweep[0].split().index(gmid.vectors("sky130", "nfet")["gm"])] = "nan"
    (tmp_path / gmid.SWEEP_FILE).write_text("\n".join([*sweep[:50], " ".join(words), *sweep[51:]]) + "\n")
    with pytest.raises(gmid.GmIdError, match="gm is NaN at V_GS = 0.245 V"):
        gmid.table("sky130", "nfet", 0.5, corner, tmp_path)
    print("short and NaN sweeps refused")


def test_wrong_kit():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        gmid.load("nokit")
    done = run_command("nokit")
    assert done.returncode == 1
    assert done.stderr.startswith("error: unknown kit 'nokit'")


def test_ngspice_failure(tmp_path):
    (tmp_path / "empty_pdk" / "sky130A").mkdir(parents=True)
    done = run_command("sky130", "--out", tmp_path / "gmid.json",
                       environment=os.environ | {"PDK_ROOT": str(tmp_path / "empty_pdk")})
    assert done.returncode == 1
    assert done.stderr.startswith("error: ") and "ngspice exited" in done.stderr
    assert not (tmp_path / "gmid.json").exists()
