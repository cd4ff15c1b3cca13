"""Corner crossing tests"""

import math
import re
import time
from pathlib import Path

import numpy as np
import pytest
from decks import run_module

from snalt.benches import clocked, crossings, stimulus
from snalt.sizing import spice

ROOT = Path(__file__).resolve().parents[1]
KIT = "sky130"
PARAMS = ROOT / "build" / "params" / f"comparator_{KIT}.json"
SETTING = ("process", "vdd", "temp", "res", "cap")
PERIOD = 2e-9
CLOAD = 3.678e-15

DELAY_LIMIT = {"name": "delay", "min": None, "max": 500.0, "unit": "ps", "mismatch": False}
OFFSET_LIMIT = {"name": "offset", "min": -15.0, "max": 15.0, "unit": "mV", "mismatch": True}


def setting(at):
    """Devices, supply, temperature and passives of a corner, with absent passives as nominal."""
    return tuple(at.get(key) or "nominal" for key in SETTING)


def numbers(text):
    """Numbers of a printed row outside its parenthesized reason and limit."""
    return re.findall(r"\d", re.sub(r"\(.*\)", "", text))


# The table

def test_names_are_unique():
    names = [found["name"] for found in crossings.CROSSINGS]
    assert len(names) == len(set(names)) == 4


def test_each_crossing_differs_from_every_locked_corner():
    locked = spice.corners(KIT)
    for found in crossings.CROSSINGS:
        for name, at in locked.items():
            print(f"{found['name']} against {name}: {setting(found)} and {setting(at)}")
            assert setting(found) != setting(at)
            assert found["name"] != name


def test_crossings_hold_the_issue_settings():
    expected = {("ss", 1.62, -40, "high", "high"), ("ff", 1.62, 125, "low", "low"), ("ss", 1.62, 125, "low", "low"),
                ("ff", 1.98, -40, "high", "high")}
    assert {setting(found) for found in crossings.CROSSINGS} == expected


@pytest.mark.parametrize("name", [found["name"] for found in crossings.CROSSINGS])
def test_header_takes_each_crossing(name):
    found = crossings.crossing(name)
    at = crossings.corner(found)
    assert set(at) == {"name", *SETTING}
    lines = spice.header(KIT, at)
    text = "\n".join(lines)
    assert lines[0] == f"* {KIT} at {name}, {found['vdd']} V, {found['temp']} C"
    assert ".param MC_MM_SWITCH=0" in lines
    assert f".temp {found['temp']}" in lines and f".param vdd={found['vdd']}" in lines
    assert f"parameters_fet_{found['process']}.spice" in text
    assert f"parameters_res_{found['res']}.spice" in text and f"parameters_cap_{found['cap']}.spice" in text
    assert f"rescap/res_{found['res']}__cap_{found['cap']}.spice" in text
    assert f"corners/{found['process']}.spice" in text


def test_unknown_crossing_is_refused():
    with pytest.raises(crossings.CrossingError, match="no crossing 'tt'"):
        crossings.crossing("tt")


def test_limits_come_from_the_locked_file():
    table = crossings.limits()
    assert {bench: table[bench]["max"] for bench in crossings.FIGURES} == {
        "offset": 15.0, "delay": 500.0, "regeneration": 40.0, "kickback": 10.0, "supply": 300.0}
    assert table["offset"]["mismatch"] and not table["delay"]["mismatch"]


def test_limits_without_a_row_are_refused(tmp_path):
    text = crossings.LIMITS.read_text().replace('figure = "regeneration.tau_ps"', 'figure = "regeneration.other"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(crossings.CrossingError, match="tau_ps"):
        crossings.limits(path)


# Judging a figure

def test_figure_against_its_limit():
    assert crossings.judge("delay", 466.1, DELAY_LIMIT)["status"] == "met"
    assert crossings.judge("delay", 500.5, DELAY_LIMIT)["status"] == "missed"
    assert crossings.judge("offset", 0.03, OFFSET_LIMIT)["status"] == "not judged"
    assert crossings.judge("offset", -20.0, OFFSET_LIMIT)["status"] == "missed"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None, "466.1", True])
def test_garbled_figure_is_a_failure(value):
    row = crossings.judge("delay", value, DELAY_LIMIT)
    text = crossings.row_text(row)
    print(text)
    assert row["status"] == "failed" and row["value"] is None
    assert not numbers(text)


@pytest.mark.parametrize("stdout, status", [
    ("offset_mv = 0.03125\noffset_clipped = 0\n", "not judged"),
    ("offset_mv = 18.5\noffset_clipped = 0\n", "missed"),
    ("offset_mv = 32\noffset_clipped = 1\n", "missed"),
    ("offset_mv = nan\noffset_clipped = 0\n", "failed"),
    ("offset_mv = 1-e3\noffset_clipped = 0\n", "failed"),
    ("offset_mv = 0.5\n", "failed"),
    ("offset_mv = 0.5\noffset_clipped = 0.5\n", "failed"),
    ("", "failed"),
], ids=["systematic", "beyond", "clipped", "nan", "garbled", "no_clip_flag", "odd_clip_flag", "empty"])
def test_offset_row_from_the_printed_lines(stdout, status):
    description = stimulus.description("offset", PERIOD, CLOAD)
    row = crossings.offset_row(stdout, description, OFFSET_LIMIT)
    text = crossings.row_text(row)
    print(text)
    assert row["status"] == status
    if status == "failed" or "offset_clipped = 1" in stdout:
        assert row["value"] is None and not numbers(text)


def write_waves(folder, description, columns):
    """A wrdata file of the clocked bench: time and one value column per vector."""
    time_s = np.linspace(0, description["stop_s"], 400)
    names = clocked.WAVES + clocked.EXTRA.get(description["bench"], [])
    rows = []
    for index, moment in enumerate(time_s):
        row = []
        for name in names:
            row += [f"{moment:.9e}", columns(name, index, moment)]
        rows.append(" ".join(row))
    (Path(folder) / f"{description['bench']}.txt").write_text("\n".join(rows) + "\n")


def test_missing_waveform_is_a_failure(tmp_path):
    description = stimulus.description("delay", PERIOD, CLOAD)
    row = crossings.clocked_row("delay", description, tmp_path, 1.62, DELAY_LIMIT)
    print(crossings.row_text(row))
    assert row["status"] == "failed" and "missing" in row["reason"] and row["value"] is None


def test_garbled_waveform_is_a_failure(tmp_path):
    description = stimulus.description("delay", PERIOD, CLOAD)
    write_waves(tmp_path, description, lambda name, index, moment: "nan" if index == 7 else "0.0")
    row = crossings.clocked_row("delay", description, tmp_path, 1.62, DELAY_LIMIT)
    print(crossings.row_text(row))
    assert row["status"] == "failed" and row["value"] is None


def test_outputs_that_never_move_are_no_decision(tmp_path):
    description = stimulus.description("delay", PERIOD, CLOAD)

    def columns(name, index, moment):
        if name == "clk":
            return "1.62" if (moment % PERIOD) >= PERIOD / 2 else "0.0"
        return "0.0"

    write_waves(tmp_path, description, columns)
    row = crossings.clocked_row("delay", description, tmp_path, 1.62, DELAY_LIMIT)
    text = crossings.row_text(row)
    print(text)
    assert row["status"] == "no decision" and row["value"] is None
    assert text.startswith("delay no decision (") and not numbers(text)


# Assembling a run

def test_deck_keeps_one_copy_of_the_cell_and_one_end(tmp_path):
    (tmp_path / "comparator.spice").write_text(".subckt comparator a b\nRCELL a b 1k\n.ends\n.end\n\n")
    (tmp_path / "delay.spice").write_text("** bench title\nxdut a 0 comparator\n.subckt comparator a b\nRCOPY a b 2k\n"
                                          ".ends\n.subckt helper a\nRHELP a 0 1k\n.ends\n.GLOBAL GND\n.end\n")
    at = crossings.corner(crossings.crossing("ss_cold"))
    text = crossings.deck("delay", at, tmp_path, tmp_path / "comparator.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* delay bench") and lines[1:len(spice.header(KIT, at)) + 1] == spice.header(KIT, at)
    assert "RCELL" in text and "RCOPY" not in text and "RHELP" in text
    assert [line for line in lines if line.strip().lower() == ".end"] == [".end"] and lines[-1] == ".end"


# The command

def rows(status):
    row = crossings.judge("delay", 466.1, DELAY_LIMIT)
    if status != "met":
        row = crossings.unjudged("delay", DELAY_LIMIT, status, "a reason")
    return [crossings.crossing("ss_cold") | {"rows": [row | {"seconds": 1.0}]}]


@pytest.mark.parametrize("status, code", [("met", 0), ("no decision", 0), ("failed", 1)])
def test_command_exits_one_only_on_a_failed_run(monkeypatch, capsys, tmp_path, status, code):
    monkeypatch.setattr(crossings, "run", lambda *args: rows(status))
    assert crossings.main(["--crossing", "ss_cold", "--out", str(tmp_path / "rows.json")]) == code
    printed = capsys.readouterr().out
    print(printed)
    assert ("delay 466.1 ps (<= 500 ps) met" if status == "met" else f"delay {status} (a reason") in printed
    assert (tmp_path / "rows.json").is_file()


# Simulation on the comparator netlisted from the build's parameter file

@pytest.fixture(scope="module")
def netlisted(tmp_path_factory):
    if not PARAMS.is_file():
        pytest.fail(f"{PARAMS} is missing, make it with 'make sizing'")
    folder = tmp_path_factory.mktemp("crossings")
    run_module("snalt.comparator_schematics", KIT, "--params", PARAMS, "--work", folder / "work",
               "--netlist", folder / "netlist", "--benches", folder / "benches")
    return folder


@pytest.mark.simulation
def test_delay_bench_at_the_slow_cold_crossing(netlisted):
    """The delay bench at ss, 1.62 V and -40 C runs and gives a judged number."""
    start = time.monotonic()
    benches = netlisted / "benches"
    descriptions = {"delay": stimulus.read_description(benches / "delay.json")}
    row = crossings.run_one(crossings.crossing("ss_cold"), "delay", descriptions, crossings.limits(), benches,
                            netlisted / "netlist" / "comparator.spice", netlisted / "runs")
    print(f"delay at ss_cold in {time.monotonic() - start:.1f} s")
    assert row["status"] in ("met", "missed"), row["reason"]
    assert 0 < row["value"] < descriptions["delay"]["period_s"] * 1e12
    assert "redefinition" not in (netlisted / "runs" / "ss_cold" / "delay" / "delay.log").read_text()


@pytest.mark.simulation
@pytest.mark.xfail(strict=True, reason="at ss, 1.62 V and -40 C the latch's two thresholds add to more than the supply, "
                                       "so it regenerates with tau near 158 ps against 40 ps")
def test_tau_at_the_slow_cold_crossing(netlisted):
    """The regeneration bench at ss, 1.62 V and -40 C against the tau row's 40 ps."""
    benches = netlisted / "benches"
    descriptions = {"regeneration": stimulus.read_description(benches / "regeneration.json")}
    row = crossings.run_one(crossings.crossing("ss_cold"), "regeneration", descriptions, crossings.limits(), benches,
                            netlisted / "netlist" / "comparator.spice", netlisted / "runs")
    print(f"tau at ss_cold: {row.get('value')} ps, {row['status']}")
    assert row["status"] == "met"
