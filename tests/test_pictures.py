import struct

import klayout.db as db
import klayout.lay as lay
import pytest

from ling import pictures, template
from ling.pictures import PictureError, picture

BOUNDARY_COLOUR = 0x9900e6


def png_header(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    length, kind = struct.unpack(">I4s", data[8:16])
    assert (length, kind) == (13, b"IHDR")
    width, height = struct.unpack(">II", data[16:24])
    return width, height, data


def test_a_cell_picture_has_the_asked_size(drawn, tmp_path):
    png = tmp_path / "ling_pg_1.png"
    picture(drawn["ling_pg_1"][2], png, 420, 180, "ling_pg_1", "ling_pg_1")
    width, height, data = png_header(png)
    assert (width, height) == (420, 180)
    assert b"tEXtSoftware\0ling.pictures with KLayout" in data


def test_the_boundary_crosses_the_rails(drawn, tmp_path):
    png = tmp_path / "ling_pg_1.png"
    box = pictures.read(drawn["ling_pg_1"][2])
    width, height = pictures.size(box, 100)
    picture(drawn["ling_pg_1"][2], png, width, height, "ling_pg_1")
    pixels = lay.PixelBuffer.read_png(str(png))
    top = round((box.top - template.HEIGHT) * 100)
    across = [x for x in range(width) for y in (top - 1, top) if pixels.pixel(x, y) & 0xffffff == BOUNDARY_COLOUR]
    assert len(across) > width // 2


def test_a_missing_gds_fails(tmp_path, capsys):
    assert pictures.main(["cells", "ling_pg_1", "--gds", str(tmp_path), "--folder", str(tmp_path)]) == 1
    assert f"{tmp_path / 'ling_pg_1.gds'} is missing" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_a_garbled_gds_fails(tmp_path):
    gds = tmp_path / "ling_pg_1.gds"
    gds.write_bytes(b"not a layout")
    with pytest.raises(PictureError, match="cannot be read"):
        picture(gds, tmp_path / "ling_pg_1.png", 100, 50, "ling_pg_1")


def test_a_missing_layer_properties_file_fails(drawn, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_kit"))
    with pytest.raises(PictureError, match="sg13g2.lyp is missing"):
        picture(drawn["ling_pg_1"][2], tmp_path / "ling_pg_1.png", 100, 50, "ling_pg_1")
    assert not (tmp_path / "ling_pg_1.png").exists()


def test_a_gds_without_a_boundary_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("ling_pg_1")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    gds = tmp_path / "ling_pg_1.gds"
    layout.write(str(gds))
    with pytest.raises(PictureError, match="has no boundary on 189/4"):
        picture(gds, tmp_path / "ling_pg_1.png", 100, 50, "ling_pg_1")


# the block picture

def labelled_die(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ling_test_block")
    top.shapes(layout.layer(*template.LAYERS["prBoundary"])).insert(db.Box(0, 0, 10000, 10000))
    top.shapes(layout.layer(8, 0)).insert(db.Box(4000, -500, 6000, 10000))
    top.shapes(layout.layer(8, 25)).insert(db.Text("a_long_port_label", db.Trans(db.Vector(5000, 5000))))
    gds = tmp_path / "block.gds"
    layout.write(str(gds))
    return gds


def white_pixels(png):
    pixels = lay.PixelBuffer.read_png(str(png))
    return sum(pixels.pixel(x, y) & 0xffffff == 0xffffff for x in range(pixels.width()) for y in range(pixels.height()))


def test_the_block_picture_is_cropped_to_the_die(tmp_path):
    gds = labelled_die(tmp_path)
    assert pictures.read(gds, crop=True) == db.DBox(0, 0, 10, 10)
    assert pictures.read(gds).bottom < -0.5


@pytest.mark.parametrize("labels", [True, False])
def test_the_block_picture_draws_labels_only_when_asked(tmp_path, labels):
    png = tmp_path / "block.png"
    picture(labelled_die(tmp_path), png, 200, 200, "ling_test_block", crop=True, labels=labels)
    assert (white_pixels(png) > 0) == labels
