"""Layout pictures"""

import struct

import klayout.db as db
import pytest

from snalt.views import picture


def small_gds(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 2000, 1000))
    layout.write(str(path))


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", "not a PNG file"
    return struct.unpack(">II", data[16:24])


def test_picture_has_the_asked_size(tmp_path):
    gds, png = tmp_path / "top.gds", tmp_path / "top.png"
    small_gds(gds)
    assert picture.main([str(gds), str(png), "--width", "120", "--height", "80"]) == 0
    print(f"picture of {png.stat().st_size} bytes")
    assert png_size(png) == (120, 80)


def test_missing_gds_fails(tmp_path, capsys):
    assert picture.main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")]) == 1
    assert "no GDS file" in capsys.readouterr().err
    assert not (tmp_path / "none.png").exists()


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "bad.gds"
    gds.write_bytes(b"not a layout")
    with pytest.raises(RuntimeError):
        picture.draw(gds, tmp_path / "bad.png", 50, 50)
