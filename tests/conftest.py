"""Fixtures shared by the test modules: each built once for the whole run"""

import json
import os
import subprocess

import pytest
from decks import ROOT, netlist_all, run_module

from snalt import pdk

KIT = "sky130"


@pytest.fixture(scope="session")
def built_cells(tmp_path_factory):
    """Every cell of the sizing table, drawn by the project's build: (folder, cells of the parameter file).

    The GDS files are in <folder>/gds/<kit> and the declared structures in <folder>/params/<kit>.
    Tests read them and write their changed copies elsewhere.
    """
    work = tmp_path_factory.mktemp("built")
    table = work / f"primitives_{KIT}.json"
    run_module("snalt.build", "params", "--kit", KIT, "--out", table)
    run_module("snalt.build", "gds", "--params", table, "--out", work / "gds" / KIT, "--structure", work / "params" / KIT)
    return work, json.loads(table.read_text())["cells"]


@pytest.fixture(scope="session")
def netlisted(tmp_path_factory):
    """Parameters, cell netlists and the bench decks, built from source into a folder of their own."""
    return netlist_all(tmp_path_factory.mktemp("netlisted"))


@pytest.fixture(scope="session")
def built_sg13g2(tmp_path_factory):
    """Every SG13G2 cell, drawn by the project's build inside the klayout program, where the kit's PCells load.

    Returns the folder and the cells of the parameter file, laid out as built_cells does.
    """
    work = tmp_path_factory.mktemp("built_sg13g2")
    table = work / "primitives_sg13g2.json"
    run_module("snalt.build", "params", "--kit", "sg13g2", "--out", table)
    (work / "tmp").mkdir()
    environment = os.environ | {"KLAYOUT_PATH": str(pdk.kit_folder("sg13g2") / "libs.tech/klayout"), "TMPDIR": str(work / "tmp")}
    args = f"gds --params {table} --out {work / 'gds' / 'sg13g2'} --structure {work / 'params' / 'sg13g2'}"
    done = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "snalt" / "inside_klayout.py"), "-rd", f"args={args}"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, f"SG13G2 build failed:\n{done.stdout}{done.stderr}"
    return work, json.loads(table.read_text())["cells"]
