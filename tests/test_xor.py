"""GDS XOR tests"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from snalt import xor

ROOT = Path(__file__).resolve().parents[1]

# One grid step of both kits, in nm at a 1 nm database unit
STEP = 5

# A small cell in nm: diffusion, two gates over it and a met1 strap, as (layer, datatype, box)
SHAPES = (
    (65, 20, db.Box(0, 0, 2000, 1000)),
    (66, 20, db.Box(400, -200, 600, 1200)),
    (66, 20, db.Box(1400, -200, 1600, 1200)),
    (68, 20, db.Box(-100, 1500, 2100, 1800)),
)


def write(path, name="probe", shapes=SHAPES, nested=False):
    """Write a small layout to a GDS file, its shapes in a child cell where nested."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    holder = layout.create_cell(f"{name}_child") if nested else top
    for number, datatype, box in shapes:
        holder.shapes(layout.layer(number, datatype)).insert(box)
    holder.shapes(layout.layer(68, 5)).insert(db.Text("VSS", 0, 1650))
    if nested:
        top.insert(db.CellInstArray(holder.cell_index(), db.Trans()))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def compare(tmp_path, *cells):
    """Run the XOR on the old and new folders; returns the exit status and the lines printed."""
    old, new = tmp_path / "old", tmp_path / "new"
    old.mkdir(exist_ok=True)
    new.mkdir(exist_ok=True)
    lines, _ = xor.run(old, new, cells)
    status = xor.main([str(old), str(new), *cells])
    print(f"exit {status}")
    return status, lines


def test_identical_cells_pass(tmp_path):
    write(tmp_path / "old" / "probe.gds")
    write(tmp_path / "new" / "probe.gds", nested=True)
    status, lines = compare(tmp_path)
    assert status == 0
    assert lines == ["probe: same"]


def test_shape_moved_one_step_fails(tmp_path):
    write(tmp_path / "old" / "probe.gds")
    moved = [*SHAPES[:3], (68, 20, SHAPES[3][2].moved(STEP, 0))]
    write(tmp_path / "new" / "probe.gds", shapes=moved)
    status, lines = compare(tmp_path)
    assert status == 1
    assert len(lines) == 1 and "differs on 1 layer(s)" in lines[0]

    # expect the strap's two end slivers, each one step wide and 300 nm tall
    assert "68/20 0.003 um2 in 2 piece(s)" in lines[0]
    assert "65/20" not in lines[0] and "66/20" not in lines[0]


def test_shape_on_extra_layer_fails(tmp_path):
    write(tmp_path / "old" / "probe.gds")
    write(tmp_path / "new" / "probe.gds", shapes=[*SHAPES, (67, 44, db.Box(0, 0, 170, 170))])
    status, lines = compare(tmp_path)
    assert status == 1
    assert "67/44 0.0289 um2" in lines[0] and "only in new" in lines[0]


def test_other_datatype_fails(tmp_path):
    write(tmp_path / "old" / "probe.gds")
    write(tmp_path / "new" / "probe.gds", shapes=[*SHAPES[:3], (68, 16, SHAPES[3][2])])
    status, lines = compare(tmp_path)
    assert status == 1
    assert "68/16" in lines[0] and "68/20" in lines[0]


@pytest.mark.parametrize("side", ["old", "new"])
def test_missing_file_fails(tmp_path, side):
    other = "new" if side == "old" else "old"
    write(tmp_path / other / "probe.gds")
    (tmp_path / side).mkdir()
    if side == "old":
        write(tmp_path / "old" / "kept.gds")
        write(tmp_path / "new" / "kept.gds")
    status, lines = compare(tmp_path)
    assert status == 1
    if side == "old":
        assert f"probe: missing in {tmp_path / 'old'}" in lines
        assert "kept: same" in lines
    else:
        assert lines == [f"probe: error: {tmp_path / 'new' / 'probe.gds'}: GDS file is missing"]


def test_named_cell_missing_on_both_sides_fails(tmp_path):
    write(tmp_path / "old" / "probe.gds")
    write(tmp_path / "new" / "probe.gds")
    status, lines = compare(tmp_path, "probe", "absent.gds")
    assert status == 1
    assert lines[0] == "probe: same"
    assert "absent: error:" in lines[1] and "GDS file is missing" in lines[1]


@pytest.mark.parametrize("garble, words", [
    (lambda data: b"not a layout\n", "no GDSII header"),
    (lambda data: data[: len(data) // 2], "not a readable GDS file"),
    (lambda data: b"", "GDS file is empty"),
], ids=["text", "truncated", "empty"])
def test_garbled_file_fails(tmp_path, garble, words):
    write(tmp_path / "old" / "probe.gds")
    path = write(tmp_path / "new" / "probe.gds")
    path.write_bytes(garble(path.read_bytes()))
    status, lines = compare(tmp_path)
    assert status == 1
    assert lines[0].startswith("probe: error:") and words in lines[0]


def test_other_top_cell_name_fails(tmp_path):
    write(tmp_path / "old" / "probe.gds")
    write(tmp_path / "new" / "probe.gds", name="renamed")
    status, lines = compare(tmp_path)
    assert status == 1
    assert "top cell probe" in lines[0] and "renamed" in lines[0]


def test_two_top_cells_fail(tmp_path):
    write(tmp_path / "old" / "probe.gds")
    layout = db.Layout()
    layout.read(str(write(tmp_path / "new" / "probe.gds")))
    layout.create_cell("stray").shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "new" / "probe.gds"))
    status, lines = compare(tmp_path)
    assert status == 1
    assert "2 top cells (probe, stray)" in lines[0]


def test_command(tmp_path):
    write(tmp_path / "old" / "probe.gds")
    write(tmp_path / "new" / "probe.gds")
    write(tmp_path / "new" / "moved.gds", shapes=[(65, 20, SHAPES[0][2].moved(0, STEP))])
    write(tmp_path / "old" / "moved.gds", shapes=[(65, 20, SHAPES[0][2])])

    # run the module as a user would: the named cell, then the whole folder, then no folders
    results = {}
    for label, args in (("named", ["probe"]), ("folder", []), ("usage", None)):
        folders = [] if args is None else [tmp_path / "old", tmp_path / "new", *args]
        done = subprocess.run([sys.executable, "-m", "snalt.xor", *map(str, folders)], cwd=ROOT,
                              capture_output=True, text=True, timeout=60)
        print(f"{label}: exit {done.returncode}\n{done.stdout}{done.stderr}")
        assert "Traceback" not in done.stderr
        results[label] = done
    assert results["named"].returncode == 0 and results["named"].stdout.startswith("probe: same")
    assert results["folder"].returncode == 1
    assert results["folder"].stdout.splitlines()[0].startswith("moved: differs on 1 layer(s): 65/20 0.02 um2")
    assert "1 of 2 cell(s) differ" in results["folder"].stderr
    assert results["usage"].returncode == 2 and "usage:" in results["usage"].stderr


def test_empty_old_folder_is_refused(tmp_path):
    (tmp_path / "old").mkdir()
    write(tmp_path / "new" / "probe.gds")
    status = xor.main([str(tmp_path / "old"), str(tmp_path / "new")])
    print(f"exit {status}")
    assert status == 2
