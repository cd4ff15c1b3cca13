"""Comparator schematic tests"""

import json
import re
from pathlib import Path

import pytest

from snalt import comparator_schematics
from snalt.benches import stimulus
from snalt.schematics import SchematicError
from snalt.sizing import comparator, latch_study

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "xschem" / "sky130" / "study" / "strongarm_saff.sch"

# Ports of the architecture's table, in the symbol's order
PORTS = ["INP", "INN", "CLK", "IBIAS", "OUTP", "OUTN", "VDD", "VSS"]

# Each device of the block: its subcircuit, and the model name a kit device carries
DEVICE = re.compile(r"^X\S+ .* (sky130_fd_pr__\w+)", re.MULTILINE)


@pytest.fixture(scope="module")
def sized():
    """The preamplifier that the first sizing step would give, with the chosen latch's sizes."""
    path = ROOT / "build" / "params" / "comparator_sky130.json"
    found = json.loads(path.read_text())
    return found | {"latch_sizes": comparator.latch_sizes("sky130")}


@pytest.fixture(scope="module")
def netlisted(sized, tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparator")
    params = folder / "comparator_sky130.json"
    params.write_text(json.dumps(sized))
    comparator_schematics.build("sky130", params, folder / "work", folder / "netlist", folder / "benches")
    return folder


# latch sizes from the chosen attempt

def test_latch_sizes_of_the_chosen_attempt():
    """Read by hand from the chosen attempt's schematic: clock buffer 4/8 and 8/16 um, tail 16 um, input pair 6 um at
    0.15 um, output stage up to 2 um."""
    found = comparator.latch_sizes("sky130", wired=False)
    print(found)
    assert found["clock_buffer"] == {"wn1": 4.0, "wp1": 8.0, "wn2": 8.0, "wp2": 16.0}
    assert found["strongarm"]["wt"] == 16.0 and found["strongarm"]["wi"] == 6.0 and found["strongarm"]["li"] == 0.15
    assert max(found["saff_output"].values()) == 2.0


def test_latch_sizes_for_the_wiring():
    """The sizes for the drawn wiring replace the attempt's tail, precharge switches and output thresholds alone."""
    attempt, wired = comparator.latch_sizes("sky130", wired=False), comparator.latch_sizes("sky130")
    changed = {(block, field) for block in wired for field in wired[block] if wired[block][field] != attempt[block][field]}
    print(sorted(changed))
    assert changed == {("strongarm", "wt"), ("strongarm", "wr"), ("saff_output", "win"), ("saff_output", "wip"),
                       ("saff_output", "wsn"), ("saff_output", "wsp")}
    assert wired["strongarm"]["wt"] == 10.0 and wired["saff_output"]["wip"] == 2.0


def test_attempt_schematic_resized():
    text = STUDY.read_text()
    resized = latch_study.resized(text, {"strongarm": {"wt": 10.0}, "saff_output": {"wsp": 0.42}}, STUDY)
    print([line for line in resized.splitlines() if "strongarm.sym" in line or "saff_output.sym" in line])
    assert " wt=10 " in resized and " wt=16 " not in resized and " wsp=0.42" in resized
    assert resized.count("\n") == text.count("\n")
    with pytest.raises(latch_study.StudyError, match="no size wq"):
        latch_study.resized(text, {"strongarm": {"wq": 1.0}}, STUDY)
    with pytest.raises(latch_study.StudyError, match="found 0"):
        latch_study.resized(text, {"nothing": {"wt": 1.0}}, STUDY)


@pytest.mark.parametrize("case, change, message", [
    ("no instance", lambda text: text.replace("{strongarm.sym}", "{other.sym}"), "expected one instance of strongarm"),
    ("two instances", lambda text: text + text[text.index("C {saff_output.sym}"):], "found 2"),
    ("a missing size", lambda text: text.replace(" wt=16", ""), "no readable size 'wt'"),
    ("a garbled size", lambda text: text.replace(" wi=6", " wi=6u"), "no readable size"),
    ("a zero size", lambda text: text.replace(" wn1=4", " wn1=0"), "not positive"),
])
def test_latch_sizes_refuse(case, change, message, tmp_path):
    path = tmp_path / "latch.sch"
    path.write_text(change(STUDY.read_text()))
    with pytest.raises(comparator.SizingError, match=message):
        comparator.latch_sizes("sky130", path)
    print(f"{case}: refused")


def test_latch_sizes_of_a_missing_file(tmp_path):
    with pytest.raises(comparator.SizingError, match="can't be read"):
        comparator.latch_sizes("sky130", tmp_path / "none.sch")
    print("missing schematic refused")


# the block's netlist

def test_ports_in_the_architecture_order(netlisted):
    text = (netlisted / "netlist" / "comparator.spice").read_text()
    head = re.search(r"^\.subckt comparator (.*)$", text, re.MULTILINE)
    print(f"ports: {head[1]}")
    assert head[1].split() == PORTS


def test_no_ideal_element_in_the_block(netlisted):
    """Every element of the block is a kit device or a subcircuit of its own: no source, resistor, capacitor or
    behavioural element."""
    text = (netlisted / "netlist" / "comparator.spice").read_text()
    elements = [line.split()[0] for line in text.splitlines() if line and line[0].isalpha()]
    print(f"{len(elements)} elements: {sorted({name[0].upper() for name in elements})}")
    assert elements and all(name[0].upper() == "X" for name in elements)
    models = set(DEVICE.findall(text))
    print(f"kit devices: {sorted(models)}")
    assert models <= {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_high_po_1p41"}


def test_sizes_reach_the_netlist(netlisted, sized):
    text = (netlisted / "netlist" / "comparator.spice").read_text()
    pair = sized["input_pair"]
    line = re.search(r"^XMA .*$(\n\+.*$)*", text, re.MULTILINE)[0]
    print(line.splitlines()[0])
    assert f"W={pair['finger_w_um']:g}" in line and f"m={pair['fingers']}" in line
    assert re.search(r"^x2 .* strongarm wt=10 wi=6 li=0\.15 wl=4 wx=2 ll=0\.15 wr=1\.4 wrx=1$", text, re.MULTILINE)
    assert re.search(r"^x3 .* saff_output win=0\.42 wip=2 wsn=1 wsp=0\.42 wdn=0\.8 wdp=2 wkn=0\.42 wkp=0\.42$", text,
                     re.MULTILINE)
    units = round(sized["tail_current_ua"] / latch_study.IBIAS_UA)
    tail = re.search(r"^XMT TAIL IBIAS VSS VSS .*$(\n\+.*$)*", text, re.MULTILINE)[0]
    assert tail.endswith(f" m={units}")


def test_every_bench_and_its_description(netlisted):
    for bench in stimulus.BENCHES:
        deck = netlisted / "benches" / f"{bench}.spice"
        about = stimulus.read_description(deck.with_suffix(".json"))
        print(f"{bench}: {deck.stat().st_size} bytes, {about['stop_s'] * 1e9:.1f} ns")
        assert "xdut INP INN CLK IBIAS OUTP OUTN VDD GND comparator" in deck.read_text()


def test_missing_latch_sizes(sized, tmp_path):
    params = tmp_path / "comparator_sky130.json"
    params.write_text(json.dumps({key: value for key, value in sized.items() if key != "latch_sizes"}))
    with pytest.raises(SchematicError, match="no latch sizes"):
        comparator_schematics.build("sky130", params, tmp_path / "work", tmp_path / "netlist", tmp_path / "benches")
    print("parameters without latch sizes refused")


@pytest.mark.parametrize("text, message", [("{", "not a readable parameter file"), (None, "no comparator parameters")])
def test_garbled_or_missing_parameters(text, message, tmp_path):
    params = tmp_path / "comparator_sky130.json"
    if text is not None:
        params.write_text(text)
    with pytest.raises(SchematicError, match=message):
        comparator_schematics.build("sky130", params, tmp_path / "work", tmp_path / "netlist", tmp_path / "benches")
    print(f"{message}: refused")
