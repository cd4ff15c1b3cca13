"""Datasheet runner tests"""

import math
import subprocess

import numpy as np
import pytest

from snalt.benches import noise
from snalt.views import datasheet
from snalt.views.datasheet import DatasheetError

CONTROL = """C {devices/code_shown.sym} 200 600 0 0 {name=RUN only_toplevel=true
value=".control
tran 1p 1n
wrdata delay.txt v(clk)
.endc"}
"""


def small_sheet(seeds=(1, 2), corners=("tt", "ss")):
    offset = {"tool": {"ngspice": {"template": "tb_offset.sch", "collate": "seed", "suffix": ".data",
                                   "variables": ["offset_mv", "offset_clipped"]}},
              "conditions": {"seed": {"enumerate": list(seeds)}},
              "spec": {"offset_high_mv": {"maximum": {"value": 15}}}}
    delay = {"tool": {"ngspice": {"template": "tb_delay.sch", "suffix": ".data",
                                  "variables": ["delay_ps", "delay_alternating_ps", "delay_after_full_scale_ps",
                                                "trip_uv"]}},
             "spec": {"delay_ps": {"maximum": {"value": 500}}}}
    return {"default_conditions": {"corner": {"enumerate": list(corners)}},
            "parameters": {"offset": offset, "delay": delay}}


def noise_sheet(corners=("tt", "ss")):
    parameter = {"tool": {"ngspice": {"template": "tb_noise_density.sch", "suffix": ".data",
                                      "variables": datasheet.COLUMNS["noise"]}},
                 "spec": {"noise_mv": {"maximum": {"value": 0.8}}}}
    return {"default_conditions": {"corner": {"enumerate": list(corners)}}, "parameters": {"noise": parameter}}


def draw(sigma, mean, count, span, seed):
    """Decisions of a comparator with Gaussian noise against an even ramp over span either side of zero."""
    rng = np.random.default_rng(seed)
    levels = np.linspace(-span, span, count)
    return levels, (levels + sigma * rng.standard_normal(count) > mean).astype(float)


def printed_for(levels, ones, estimate_mv=0.5):
    """The figures that the noise bench would print for these decisions, rounded as it prints them."""
    fit = noise.probit_fit(levels, ones)
    found = {"noise_mv": fit["sigma"] * 1e3, "noise_error_pct": fit["sigma_error"] / fit["sigma"] * 100,
             "noise_mean_uv": fit["mean"] * 1e6, "noise_estimate_mv": estimate_mv}
    return {name: float(f"{value:.6g}") for name, value in found.items()}


def noise_text(sigma=0.5e-3, seed=5):
    levels, ones = draw(sigma, 0.0, 1091, 2 * sigma, seed)
    rows = datasheet.s_curve(levels, ones, (-2 * sigma, 2 * sigma), printed_for(levels, ones))
    return "".join(" ".join(f"{value:.9g}" for value in row) + "\n" for row in rows)


def write_run(run, name, stem, index, conditions, text, collate_index=None):
    """One CACE run folder, laid out as CACE lays it: run_<N>, and run_<sample> inside it when collated."""
    folder = run / "parameters" / name / f"run_{index}"
    if collate_index is not None:
        folder = folder / f"run_{collate_index}"
    folder.mkdir(parents=True)
    (folder / "conditions.yaml").write_text("".join(f"{key}: {value}\n" for key, value in conditions.items()) +
                                            f"N: {index}\n")
    if text is not None:
        (folder / f"{stem}_{index}.data").write_text(text)


# make templates

@pytest.fixture
def filled(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "filled_folder", lambda kit_name: tmp_path)
    return tmp_path


def test_template_writes_the_result_before_the_control_block_ends(filled):
    (filled / "tb_delay.sch").write_text("v {xschem version=3.4.7 file_version=1.2}\n" + CONTROL)
    text = datasheet.template("sky130", "delay", "/usr/bin/python3")
    print(text)
    control = text[text.index(".control"):text.index('.endc"}')]
    assert "wrdata delay.txt" in control
    assert "-m snalt.views.datasheet figures sky130 delay --corner CACE\\{corner\\}" in control
    assert "--out CACE\\{simpath\\}/CACE\\{filename\\}_CACE\\{N\\}.data" in control

    # include the corner's models and CACE's netlist, without a seed
    block = text[text.index("{name=CACE"):]
    assert "/build/cace/sky130/models/CACE\\{corner\\}.spice" in block
    assert ".include CACE\\{DUT_path\\}" in block
    assert "seed" not in block


def test_offset_template_draws_mismatch_with_the_run_seed(filled):
    control = CONTROL.replace("wrdata delay.txt v(clk)", "echo offset_mv = $&offset_mv")
    (filled / "tb_offset.sch").write_text("v {xschem version=3.4.7 file_version=1.2}\n" + control)
    text = datasheet.template("sky130", "offset", "/usr/bin/python3")
    print(text)
    assert "echo $&offset_mv $&offset_clipped > CACE\\{simpath\\}/CACE\\{filename\\}_CACE\\{N\\}.data" in text
    assert "models/CACE\\{corner\\}_mismatch.spice" in text
    assert ".option seed=CACE\\{seed\\}" in text


def test_noise_template_calls_the_bench_with_the_captured_netlist(filled):
    control = CONTROL.replace("wrdata delay.txt v(clk)", "wrdata noise_density.txt inoise_spectrum onoise_spectrum")
    (filled / "tb_noise_density.sch").write_text("v {xschem version=3.4.7 file_version=1.2}\n" + control)
    text = datasheet.template("sky130", "noise_density", "/usr/bin/python3")
    print(text)
    control = text[text.index(".control"):text.index('.endc"}')]
    assert control.index("wrdata noise_density.txt") < control.index("shell env")
    assert ("-m snalt.views.datasheet noise sky130 --corner CACE\\{corner\\} --folder CACE\\{simpath\\} "
            "--netlist CACE\\{DUT_path\\} --out CACE\\{simpath\\}/CACE\\{filename\\}_CACE\\{N\\}.data") in control
    block = text[text.index("{name=CACE"):]
    assert "/build/cace/sky130/models/CACE\\{corner\\}.spice" in block
    assert "seed" not in block


def test_template_without_one_control_block_is_refused(filled):
    (filled / "tb_delay.sch").write_text("v {xschem version=3.4.7 file_version=1.2}\n")
    with pytest.raises(DatasheetError, match="one control block"):
        datasheet.template("sky130", "delay", "python3")
    (filled / "tb_delay.sch").write_text(CONTROL + CONTROL)
    with pytest.raises(DatasheetError, match="found 2"):
        datasheet.template("sky130", "delay", "python3")


def test_missing_filled_testbench_names_its_path(filled):
    with pytest.raises(DatasheetError, match="tb_kickback.sch: the filled testbench is missing"):
        datasheet.template("sky130", "kickback", "python3")


# read result files

def test_rows_must_match_the_variables_and_be_finite(tmp_path):
    path = tmp_path / "tb_delay_0.data"
    path.write_text("254.7 253.2 254.7 0.12\n")
    assert datasheet.read_rows(path, ["a", "b", "c", "d"]) == [{"a": 254.7, "b": 253.2, "c": 254.7, "d": 0.12}]
    for text, message in (("1 2 3\n", "has 3 values, expected 4"), ("1 2 nan 4\n", "not finite"),
                          ("1 2 x 4\n", "not a number"), ("\n", "no figures")):
        path.write_text(text)
        with pytest.raises(DatasheetError, match=message):
            datasheet.read_rows(path, ["a", "b", "c", "d"])
        print(f"{text.strip() or '(empty)'}: refused")


def test_every_corner_and_sample_without_a_result_is_reported(tmp_path):
    run = tmp_path / "RUN_1"

    # tt complete; ss with one sample's file missing; delay never run at ss
    write_run(run, "offset", "tb_offset", 0, {"corner": "tt", "seed": 1}, "1.25 0\n", 0)
    write_run(run, "offset", "tb_offset", 0, {"corner": "tt", "seed": 2}, "-0.75 0\n", 1)
    write_run(run, "offset", "tb_offset", 1, {"corner": "ss", "seed": 1}, "0.5 0\n", 0)
    write_run(run, "offset", "tb_offset", 1, {"corner": "ss", "seed": 2}, None, 1)
    write_run(run, "delay", "tb_delay", 0, {"corner": "tt"}, "254.7 253.2 254.7 0.12\n")
    corners, results, missing = datasheet.collect(small_sheet(), run)
    print("\n".join(missing))
    assert corners == ["tt", "ss"]
    assert len(missing) == 2
    assert missing[0].startswith("offset at ss, seed 2: no result file")
    assert missing[1] == "delay at ss: CACE ran no simulation"
    assert results["offset"][("tt", "2")] == [{"offset_mv": -0.75, "offset_clipped": 0.0}]

    # keep the complete corner's figures
    table = datasheet.corner_figures(corners, results)
    assert math.isclose(table["tt"]["offset_mean"], 0.25)
    assert math.isclose(table["tt"]["offset_high"], 0.25 + 3 * math.sqrt(2))
    assert table["tt"]["delay"] == 254.7
    assert table["ss"]["delay"] is None


# run the noise bench inside a CACE run

def test_printed_figures_of_the_noise_bench():
    stdout = "noise_mv = 0.674812\nnoise_error_pct = 5.62344\nnoise_mean_uv = 36.9929\nnoise_estimate_mv = 0.499808\n" \
             "noise_gain = 3.93295\n"
    found = datasheet.read_printed(stdout)
    print(found)
    assert found == {"noise_mv": 0.674812, "noise_error_pct": 5.62344, "noise_mean_uv": 36.9929,
                     "noise_estimate_mv": 0.499808}
    for text, message in ((stdout.replace("noise_estimate_mv", "noise_guess"), "printed no noise_estimate_mv"),
                          (stdout.replace("0.674812", "0.67.4"), "noise_mv that is not a number"),
                          ("", "printed no noise_mv")):
        with pytest.raises(DatasheetError, match=message):
            datasheet.read_printed(text)
        print(f"refused: {message}")


def test_ramp_ends_from_the_transient_deck(tmp_path):
    path = tmp_path / "run.spice"
    path.write_text("* comparator noise\n.param noise_input=0.00115\n.param ramp_low=-0.000999615\n"
                    ".param ramp_high=0.000999615\n.option seed=4001\n")
    assert datasheet.read_ramp(path) == (-0.000999615, 0.000999615)
    for text, message in (("* no ramp\n.param ramp_low=-0.001\n", "no .param ramp_high"),
                          (".param ramp_low=-0.001\n.param ramp_high=x\n", "ramp_high is not a number"),
                          (".param ramp_low=0.001\n.param ramp_high=-0.001\n", "not upward")):
        path.write_text(text)
        with pytest.raises(DatasheetError, match=message):
            datasheet.read_ramp(path)
        print(f"refused: {message}")
    with pytest.raises(DatasheetError, match="left no transient deck"):
        datasheet.read_ramp(tmp_path / "missing.spice")


def test_bins_hold_every_decision():
    levels = np.linspace(-1e-3, 1e-3, 1091)
    ones = (levels > 0.1e-3).astype(float)
    found = datasheet.bin_decisions(levels, ones, (-1e-3, 1e-3))
    print(" ".join(f"{centre * 1e3:.3f}:{fraction:.2f}/{count}" for centre, fraction, count in found))
    assert len(found) == datasheet.NOISE_BINS
    assert sum(count for _, _, count in found) == 1091
    assert found[datasheet.NOISE_BINS // 2][0] == pytest.approx(0.0, abs=1e-15)
    assert [fraction for _, fraction, _ in found[:10]] == [0.0] * 10
    assert [fraction for _, fraction, _ in found[12:]] == [1.0] * 9

    # leave out a bin without decisions
    assert len(datasheet.bin_decisions(levels[levels > -0.5e-3], ones[levels > -0.5e-3], (-1e-3, 1e-3))) == 16


def test_s_curve_rows_carry_the_fit_and_the_printed_figures():
    sigma = 0.5e-3
    levels, ones = draw(sigma, 0.05e-3, 1091, 2 * sigma, 11)
    printed = printed_for(levels, ones)
    rows = datasheet.s_curve(levels, ones, (-2 * sigma, 2 * sigma), printed)
    print(f"fitted {printed['noise_mv']:.4f} mV, {len(rows)} bins")
    assert len(rows) == datasheet.NOISE_BINS and all(len(row) == len(datasheet.COLUMNS["noise"]) for row in rows)
    assert sum(row[3] for row in rows) == 1091
    for row in rows:
        expected = 0.5 * math.erfc(-(row[0] * 1e-3 - printed["noise_mean_uv"] * 1e-6) / (printed["noise_mv"] * 1e-3)
                                   / math.sqrt(2))
        assert row[2] == pytest.approx(expected, rel=1e-12)
        assert row[4:] == [printed[name] for name in datasheet.NOISE_PRINTED]
    assert abs(printed["noise_mv"] - 0.5) < 3 * printed["noise_error_pct"] / 100 * 0.5

    # a printed sigma that the decisions don't give is refused
    with pytest.raises(DatasheetError, match="but the noise bench printed"):
        datasheet.s_curve(levels, ones, (-2 * sigma, 2 * sigma), printed | {"noise_mv": printed["noise_mv"] * 1.001})
    print("a wrong printed sigma refused")


def write_spectrum(path, scale=1.0):
    frequency = np.logspace(5, 11, 121)
    path.write_text("".join(f"{f:.9e} {10e-9 * scale:.9e} {f:.9e} {40e-9:.9e}\n" for f in frequency))
    return path


def test_spectra_must_agree(tmp_path):
    (tmp_path / "density").mkdir()
    ours = write_spectrum(tmp_path / "noise_density.txt")
    theirs = write_spectrum(tmp_path / "density" / "noise_density.txt")
    datasheet.compare_spectra(ours, theirs)
    write_spectrum(theirs, 1.001)
    with pytest.raises(DatasheetError, match="inoise of .* differs"):
        datasheet.compare_spectra(ours, theirs)
    print("a different spectrum refused")


@pytest.fixture
def noise_work(tmp_path, monkeypatch):
    """A prepared work folder with tt's model file and the noise bench's description."""
    work = tmp_path / "work"
    (work / "models").mkdir(parents=True)
    (work / "benches").mkdir()
    (work / "models" / "tt.spice").write_text("* tt\n")
    about = {"bench": "noise", "kit": "sky130", "period_s": 2e-9, "decisions": 1091, "stop_s": 2.184e-6,
             "search_range_v": 0.0, "search_steps": 0, "seed": 4001, "schematic": "build/netlist/x.spice",
             "density_deck": "d.spice", "deck": "n.spice"}
    (work / "benches" / "noise.json").write_text(datasheet.json.dumps(about))
    monkeypatch.setattr(datasheet, "work_folder", lambda kit_name: work)
    return tmp_path


def fake_bench(sigma, returncode=0, seen=None):
    """A stand-in for the noise bench's process: it writes the files that the bench writes and prints its figures."""

    def run(command, cwd, env, **options):
        if seen is not None:
            seen.update(command=command, cwd=cwd, env=env)
        folder = datasheet.Path(env["SIGNOFF_DIR"])
        (folder / "transient").mkdir(parents=True)
        (folder / "density").mkdir()
        span = 2 * sigma
        (folder / "transient" / "run.spice").write_text(f".param ramp_low={-span:.6g}\n.param ramp_high={span:.6g}\n")
        period, count = 2e-9, 1091
        edges = (np.arange(count) + 0.5) * period
        levels = -span + 2 * span * edges / 2.184e-6
        ones = (levels + sigma * np.random.default_rng(3).standard_normal(count) > 0).astype(float)
        (folder / "transient" / "noise.txt").write_text("".join(
            f"{(cycle + 1) * period:.9e} {1.8 * one:.3f} {(cycle + 1) * period:.9e} {1.8 * (1 - one):.3f}\n"
            for cycle, one in enumerate(ones)))
        write_spectrum(folder / "noise_density.txt")
        write_spectrum(folder / "density" / "noise_density.txt")
        stdout = "".join(f"{name} = {value:.6g}\n" for name, value in printed_for(levels, ones).items())
        return subprocess.CompletedProcess(command, returncode, stdout if returncode == 0 else "",
                                           "" if returncode == 0 else "error: the balanced point printed no gm\n")

    return run


def test_noise_bench_runs_with_the_variables_of_signoff(noise_work, monkeypatch):
    seen = {}
    monkeypatch.setattr(datasheet.subprocess, "run", fake_bench(0.6e-3, seen=seen))
    folder = noise_work / "run_0"
    folder.mkdir()
    rows = datasheet.noise_figures("sky130", "tt", folder, noise_work / "comparator.spice")
    print(f"{len(rows)} bins, noise {rows[0][4]:.4f} mV")
    environment = seen["env"]
    assert seen["command"][1:3] == ["-m", "snalt.benches.noise"]
    assert seen["cwd"] == datasheet.ROOT
    assert environment["SIGNOFF_DIR"] == str(folder.resolve())
    assert environment["SIGNOFF_HEADER"] == str(noise_work / "work" / "models" / "tt.spice")
    assert environment["SIGNOFF_NETLIST"] == str((noise_work / "comparator.spice").resolve())
    assert (environment["SIGNOFF_TEMP"], environment["SIGNOFF_VDD"]) == ("27", "1.8")

    # name CACE's netlist in the run's description
    about = datasheet.json.loads((folder / "noise.json").read_text())
    assert about["schematic"] == environment["SIGNOFF_NETLIST"]
    assert len(rows) == datasheet.NOISE_BINS
    assert sum(row[3] for row in rows) == 1091


def test_noise_bench_failure_is_reported(noise_work, monkeypatch):
    monkeypatch.setattr(datasheet.subprocess, "run", fake_bench(0.6e-3, returncode=1))
    folder = noise_work / "run_0"
    folder.mkdir()
    with pytest.raises(DatasheetError, match="exited with 1\n  error: the balanced point printed no gm"):
        datasheet.noise_figures("sky130", "tt", folder, noise_work / "comparator.spice")
    assert "printed no gm" in (folder / "noise.log").read_text()
    print("the bench's failure reported")


def test_missing_or_garbled_noise_result_is_reported(tmp_path):
    run = tmp_path / "RUN_1"
    good = [line.split() for line in noise_text().splitlines()]

    def text(rows):
        return "".join(" ".join(row) + "\n" for row in rows)

    # tt complete; ss never wrote its file; ff has a column too many; sf a fraction above 1; fs a row whose noise
    # differs; ts an empty file; and corner sm never ran
    cases = {"tt": text(good),
             "ss": None,
             "ff": text([good[0] + ["1"]] + good[1:]),
             "sf": text([good[0][:1] + ["1.5"] + good[0][2:]] + good[1:]),
             "fs": text(good[:-1] + [good[-1][:4] + ["0.9"] + good[-1][5:]]),
             "ts": ""}
    for index, (corner, result) in enumerate(cases.items()):
        write_run(run, "noise", "tb_noise_density", index, {"corner": corner}, result)
    corners, results, missing = datasheet.collect(noise_sheet(list(cases) + ["sm"]), run)
    print("\n".join(missing))
    assert list(results["noise"]) == [("tt", None)]
    assert len(missing) == 6
    assert missing[0].startswith("noise at ss: no result file")
    assert missing[1].startswith("noise at ff:") and missing[1].endswith("line 1 has 9 values, expected 8")
    assert missing[2] == f"noise at sf: at {float(good[0][0]):.4g} mV a fraction lies outside 0 to 1"
    assert missing[3] == "noise at fs: noise_mv differs between the rows"
    assert missing[4].startswith("noise at ts:") and missing[4].endswith("no figures")
    assert missing[5] == "noise at sm: CACE ran no simulation"

    # carry the complete corner's figures into the table
    table = datasheet.corner_figures(corners, results)
    assert table["tt"]["noise"] == results["noise"][("tt", None)][0]["noise_mv"]
    assert table["tt"]["noise_decisions"] == 1091
    assert table["ss"]["noise"] is None
    lines = datasheet.verdicts(noise_sheet(), {"tt": table["tt"], "ss": table["ss"]})
    print(lines[-1])
    assert lines[-1] == "| Input-referred noise | at most 0.8 | no result | mV | | missing |"


@pytest.mark.parametrize("case, change, message", [
    ("too few bins", lambda rows: rows[:2], "2 bins"),
    ("falling inputs", lambda rows: rows[::-1], "do not rise"),
    ("a fraction of a decision", lambda rows: [rows[0] | {"bin_decisions": 2.5}] + rows[1:], "holds 2.5 decisions"),
    ("no decisions", lambda rows: [rows[0] | {"bin_decisions": 0.0}] + rows[1:], "holds 0 decisions"),
    ("negative sigma", lambda rows: [row | {"noise_mv": -0.5} for row in rows], "noise_mv is -0.5, not positive"),
])
def test_noise_rows_are_checked(tmp_path, case, change, message):
    path = tmp_path / "tb_noise_density_0.data"
    path.write_text(noise_text())
    rows = datasheet.read_rows(path, datasheet.COLUMNS["noise"])
    datasheet.check_noise(rows)
    with pytest.raises(DatasheetError, match=message):
        datasheet.check_noise(change(rows))
    print(f"{case}: refused")


def test_datasheet_without_the_noise_row_fails():
    sheet = small_sheet()
    found = datasheet.unlisted(sheet)
    print(found)
    assert "noise: the datasheet has no such parameter" in found
    assert not any(line.startswith(("offset", "delay")) for line in found)


def test_noise_plot_and_section(tmp_path):
    pytest.importorskip("matplotlib")
    run = tmp_path / "RUN_1"
    for index, (corner, sigma) in enumerate((("tt", 0.5e-3), ("ss", 0.7e-3))):
        write_run(run, "noise", "tb_noise_density", index, {"corner": corner}, noise_text(sigma, index))
    corners, results, missing = datasheet.collect(noise_sheet(), run)
    assert missing == []
    datasheet.plot_noise(corners, results, tmp_path / "noise_s_curve.png")
    assert (tmp_path / "noise_s_curve.png").stat().st_size > 10000
    lines = datasheet.noise_section(noise_sheet(), corners, datasheet.corner_figures(corners, results), {"seed": 4001})
    print("\n".join(lines))
    assert "tb_noise_density.sch" in lines[2] and "seed 4001" in lines[2]
    ss = next(line for line in lines if line.startswith("| ss |"))
    assert ss.endswith("| 1091 |")


def test_run_that_cace_never_started_is_an_error(tmp_path):
    with pytest.raises(DatasheetError, match="CACE left no run"):
        datasheet.newest_run(tmp_path)


# hold the datasheet to the locked limits

def test_committed_datasheet_holds_the_locked_limits():
    pytest.importorskip("yaml")
    sheet = datasheet.load_datasheet(datasheet.ROOT / "cace" / "comparator_sky130.yaml")
    print(f"parameters: {', '.join(sheet['parameters'])}")
    assert datasheet.check_limits(sheet, "sky130") == []
    for name, parameter in sheet["parameters"].items():
        assert datasheet.tool(parameter, name)["template"].removeprefix("tb_").removesuffix(".sch") in datasheet.BENCHES
    assert datasheet.unlisted(sheet) == []
    assert datasheet.tool(sheet["parameters"]["noise"], "noise")["variables"] == datasheet.COLUMNS["noise"]


def test_changed_limit_is_caught():
    sheet = small_sheet()
    sheet["parameters"]["delay"]["spec"]["delay_ps"]["maximum"]["value"] = 600
    wrong = datasheet.check_limits(sheet, "sky130")
    print(wrong)
    assert wrong == ["delay.delay_ps maximum is 600, the locked row delay has 500.0"]
