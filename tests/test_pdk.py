"""Kit root tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from snalt import pdk

ROOT = Path(__file__).resolve().parents[1]

# Commands that read a kit file, each given a kit root that lacks the kits
COMMANDS = {
    "gm/Id tables": ["snalt.sizing.gmid", "sg13g2", "--out", "{tmp}/gmid.json"],
    "A_VT fit": ["snalt.sizing.avt", "sky130", "--out", "{tmp}/avt.json"],
    "netlisting": ["snalt.schematics", "--params", "{tmp}/primitives_sky130.json", "--work", "{tmp}/work",
                   "--netlist", "{tmp}/netlist", "--benches", "{tmp}/benches"],
}


def bare_environment(**extra):
    """The test's environment without PDK_ROOT, with the given variables added."""
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    return environment | extra


def test_unset_root_is_the_default(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert pdk.root() == Path("/opt/pdk")
    monkeypatch.setenv("PDK_ROOT", "")
    assert pdk.root() == Path("/opt/pdk")
    monkeypatch.setenv("PDK_ROOT", "/somewhere/else")
    assert pdk.root() == Path("/somewhere/else")


def test_unset_root_finds_the_kits(monkeypatch):
    if not Path(pdk.DEFAULT_ROOT, "sky130A").is_dir():
        pytest.fail(f"the default kit root {pdk.DEFAULT_ROOT} holds no kits on this machine")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    for kit, folder in pdk.FOLDERS.items():
        assert pdk.kit_folder(kit) == Path(pdk.DEFAULT_ROOT) / folder
    print(f"PDK_ROOT unset: kits found under {pdk.DEFAULT_ROOT}")


def test_root_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.PdkError) as caught:
        pdk.kit_file("sg13g2", "libs.tech/xschem/xschemrc")
    assert str(tmp_path) in str(caught.value) and "ihp-sg13g2" in str(caught.value) and "sg13g2" in str(caught.value)
    with pytest.raises(pdk.PdkError, match="no kit folder known for kit 'nokit'"):
        pdk.kit_folder("nokit")
    print(f"missing kit: {caught.value}")


@pytest.mark.parametrize("name", COMMANDS)
def test_command_names_the_missing_kit(name, tmp_path):
    """Each command stops with one plain line naming the root and the kit, not a traceback."""
    empty = tmp_path / "no_kits"
    empty.mkdir()
    if name == "netlisting":
        subprocess.run([sys.executable, "-m", "snalt.build", "params", "--kit", "sky130",
                        "--out", str(tmp_path / "primitives_sky130.json")], cwd=ROOT, check=True, capture_output=True)
    args = [argument.format(tmp=tmp_path) for argument in COMMANDS[name]]
    done = subprocess.run([sys.executable, "-m", *args], cwd=ROOT, capture_output=True, text=True, timeout=120,
                          env=bare_environment(PDK_ROOT=str(empty), HOME=str(tmp_path)))
    print(f"{name}: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode == 1
    assert "Traceback" not in done.stderr
    assert done.stderr.startswith("error: ") and str(empty) in done.stderr
    assert "sky130A" in done.stderr or "ihp-sg13g2" in done.stderr


def test_makefile_exports_the_root(tmp_path):
    """xschem, the klayout program and signoff, run from make's recipes, see the root that the package resolves."""
    for environment, expected in ((bare_environment(), pdk.DEFAULT_ROOT),
                                  (bare_environment(PDK_ROOT=str(tmp_path)), str(tmp_path))):
        done = subprocess.run(["make", "--no-print-directory", "--eval", "show-root: ; @echo \"root=$$PDK_ROOT\"",
                               "show-root"], cwd=ROOT, capture_output=True, text=True, env=environment, timeout=60)
        assert done.returncode == 0, done.stderr
        print(f"PDK_ROOT {environment.get('PDK_ROOT', 'unset')}: recipe sees {done.stdout.strip()}")
        assert done.stdout.strip() == f"root={expected}"
