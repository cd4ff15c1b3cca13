"""Fixtures shared by the test modules: each built once for the whole run"""

import json

import pytest
from decks import netlist_all, run_module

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
