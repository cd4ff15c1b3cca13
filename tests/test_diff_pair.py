"""Differential pair layout tests"""

import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from snalt import kits, layout_check, params, primitives
from snalt.kits import sky130 as kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

GATE_LETTERS = {"INP": "A", "INN": "B"}
ROW_ORDER = ["DABBAD", "DBAABD"]

# Probe the diffusion this far outside a gate edge, well inside the licon spacing
PROBE_STEP = 10


def run_build(*args):
    command = [sys.executable, "-m", "snalt.build", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def extract(path):
    """Gates of one GDS with the nets of their poly and of the diffusion on both sides.

    The nets come from the layout check's own extraction, as (net, labels) pairs.
    """
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    cell = layout_check.Cell(layout, top, kit, {}, path)
    cell.connect()

    def probe(layer, point):
        net = cell.net(layer, point)
        return net, " ".join(sorted(cell.labels.get(net, ()))) if net is not None else None

    # probe the ring net just inside the tap's outer left edge
    ring_box = cell.region("tap").bbox()
    ring = probe("tap", db.Point(ring_box.left + PROBE_STEP, ring_box.center().y))

    found = []
    for polygon in (cell.region("poly") & cell.region("diff")).merged().each():
        box = polygon.bbox()
        middle = box.center().y
        found.append({
            "box": box,
            "area": polygon.area(),
            "gate": probe("poly", box.center()),
            "left": probe("diff", db.Point(box.left - PROBE_STEP, middle)),
            "right": probe("diff", db.Point(box.right + PROBE_STEP, middle)),
        })
    return {"cell": top.name, "ring": ring, "gates": found}


def letter(gate, ring):
    if all(gate[side][0] == ring[0] for side in ("gate", "left", "right")):
        return "D"
    return GATE_LETTERS.get(gate["gate"][1], "?")


def read_rows(extraction):
    """Gate letters of each row, upper row first, left to right."""
    rows = {}
    for gate in extraction["gates"]:
        rows.setdefault(gate["box"].bottom, []).append(gate)
    return ["".join(letter(gate, extraction["ring"]) for gate in sorted(rows[y], key=lambda gate: gate["box"].left))
            for y in sorted(rows, reverse=True)]


def gate_area_um2(extraction, net):
    return sum(gate["area"] for gate in extraction["gates"] if gate["gate"][1] == net) / 1e6


@pytest.fixture(scope="module")
def drawn(built_cells):
    """Every diff pair cell built from the sizing code's parameters, read back from GDS and extracted."""
    work, table = built_cells
    cells = {}
    for name, cell in table.items():
        if cell["primitive"] == "diff_pair":
            cells[name] = extract(work / "gds" / "sky130" / f"{name}.gds")
            print(f"extracted {name}: {len(cells[name]['gates'])} gates")
    return cells


@pytest.mark.parametrize("size", primitives.SIZES)
def test_common_centroid(drawn, size):
    name = f"diff_pair_{size}"
    extraction = drawn[name]
    assert extraction["cell"] == name
    assert extraction["ring"][1] == "VSS"

    rows = read_rows(extraction)
    print(f"{name}: rows {' '.join(rows)}")
    assert rows == ROW_ORDER


def test_gate_area(drawn):
    areas = {}
    for name, extraction in drawn.items():
        areas[name] = gate_area_um2(extraction, "INP")
        assert gate_area_um2(extraction, "INN") == pytest.approx(areas[name])
    print("INP gate area: " + ", ".join(f"{name} {area:g} um2" for name, area in areas.items()))

    assert areas["diff_pair_l"] >= 4.5
    assert max(areas.values()) >= 4 * min(areas.values())


@pytest.mark.parametrize("case, words", [
    ("params_bad_json.json", ["params_bad_json.json", "readable"]),
    ("params_no_w.json", ["'w'"]),
    ("params_nokit.json", ["nokit"]),
    ("params_missing.json", ["missing"]),
], ids=["bad-json", "no-w", "nokit", "missing"])
def test_garbled_params(tmp_path, case, words):
    path = CASES / case
    if case == "params_missing.json":
        assert not path.exists()

    # load the file directly
    with pytest.raises((params.ParamError, kits.KitError)):
        params.load(path)

    # run the build, which must stop with a message and no traceback
    result = run_build("gds", "--params", path, "--out", tmp_path / "gds", "--structure", tmp_path / "structure")
    assert result.returncode != 0
    assert result.stderr.startswith("error:")
    assert "Traceback" not in result.stderr
    for word in words:
        assert word in result.stderr


@pytest.mark.parametrize("case, words", [
    ("params_off_grid.json", ["width", "grid"]),
    ("params_narrow.json", ["width", "minimum"]),
    ("params_short.json", ["length", "minimum"]),
], ids=["off-grid", "narrow", "short"])
def test_bad_size_in_params(tmp_path, case, words):
    result = run_build("gds", "--params", CASES / case, "--out", tmp_path / "gds", "--structure", tmp_path / "structure")
    assert result.returncode != 0
    assert result.stderr.startswith("error:")
    assert "Traceback" not in result.stderr
    for word in words:
        assert word in result.stderr
    assert not list((tmp_path / "gds").glob("*.gds"))


def test_non_finite_size_in_params(tmp_path):
    result = run_build("gds", "--params", CASES / "params_nan.json", "--out", tmp_path / "gds",
                       "--structure", tmp_path / "structure")
    assert result.returncode != 0
    assert result.stderr.startswith("error:")
    assert "Traceback" not in result.stderr


def test_params_path_is_directory():
    with pytest.raises(params.ParamError):
        params.load(CASES)
