import re

import pytest

from ling import template
from ling.checks import CheckError, pin_tracks
from ling.lef import lef_file, width
from ling.library import CELLS, cell
from ling.network import DescriptionError
from ling.rules import rules


@pytest.mark.parametrize("name", sorted(CELLS))
def test_committed_pins_sit_on_metal2_tracks(root, name):
    text = (root / "lef" / f"{name}.lef").read_text()
    tracks = pin_tracks(text, rules())
    description = cell(name)
    signals = [pin for pin in description.pins if pin not in ("VDD", "VSS")]
    assert sorted(pin for _, pin in tracks) == sorted(signals)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_lef_pins_follow_the_schematic_order(root, name):
    text = (root / "lef" / f"{name}.lef").read_text()
    assert re.findall(r"^  PIN (\S+)", text, re.M) == cell(name).pins


LEF = """MACRO ling_test_1
  SIZE 1.44 BY 3.78 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT {left} 1 {right} 2 ;
    END
  END Y
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
END ling_test_1
"""


def test_a_pin_on_a_track_passes():
    assert pin_tracks(LEF.format(left=0.85, right=1.07), rules()) == {("ling_test_1", "Y"): [2]}


def test_a_pin_on_the_first_and_last_inner_track_passes():
    assert pin_tracks(LEF.format(left=0.37, right=0.59), rules()) == {("ling_test_1", "Y"): [1]}
    assert pin_tracks(LEF.format(left=0.85, right=1.07), rules()) == {("ling_test_1", "Y"): [2]}


def test_a_bar_across_two_tracks_holds_a_pad_on_each():
    assert pin_tracks(LEF.format(left=0.335, right=1.105), rules()) == {("ling_test_1", "Y"): [1, 2]}


SLABS = """MACRO ling_test_1
  SIZE 9.6 BY 3.78 ;
  PIN E_N
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.035 1.55 8.295 1.6 ;
        RECT 8.495 1.57 {right} 1.6 ;
        RECT 8.035 1.6 9.265 1.76 ;
        RECT 8.035 1.76 8.295 1.81 ;
        RECT 8.495 1.76 9.265 1.79 ;
    END
  END E_N
END ling_test_1
"""


@pytest.mark.parametrize("right, tracks", [(9.265, [18, 19]), (9.26, [18])])
def test_a_pin_written_as_slabs_of_one_polygon_holds_its_pads(right, tracks):
    assert pin_tracks(SLABS.format(right=right), rules()) == {("ling_test_1", "E_N"): tracks}


# the pad is 0.21 um across, so a 0.22 um bar holds it up to 0.005 um off the track
@pytest.mark.parametrize("left, right", [(0.86, 1.08), (0.84, 1.06)], ids=["right", "left"])
def test_a_pin_two_grid_steps_off_the_track_fails(left, right):
    with pytest.raises(CheckError, match="ling_test_1 pin Y holds a Via1 pad on no Metal2 track"):
        pin_tracks(LEF.format(left=left, right=right), rules())


@pytest.mark.parametrize("left, right", [(0.855, 1.075), (0.845, 1.065)], ids=["right", "left"])
def test_a_pin_one_grid_step_off_the_track_still_holds_the_pad(left, right):
    assert pin_tracks(LEF.format(left=left, right=right), rules()) == {("ling_test_1", "Y"): [2]}


@pytest.mark.parametrize("left, right", [(1.33, 1.55), (-0.11, 0.11)], ids=["right", "left"])
def test_a_pin_on_the_cell_edge_fails(left, right):
    with pytest.raises(CheckError, match="outside the cell"):
        pin_tracks(LEF.format(left=left, right=right), rules())


@pytest.mark.parametrize("text, message", [
    ("", "no MACRO"),
    ("VERSION 5.8 ;\n", "no MACRO"),
    ("MACRO ling_test_1\nEND ling_test_1\n", "ling_test_1 has no SIZE"),
    (LEF.format(left=0.85, right=1.07).replace("SIZE 1.44", "SIZE wide"), "ling_test_1 has no SIZE"),
    ("MACRO ling_test_1\n  SIZE 1.44 BY 3.78 ;\nEND ling_test_1\n", "ling_test_1 has no PIN"),
    (LEF.replace("RECT {left} 1 {right} 2 ;", ""), "ling_test_1 pin Y has no rectangle"),
], ids=["empty", "no macro", "no size", "garbled size", "no pin", "no rectangle"])
def test_garbled_lef_fails(text, message):
    with pytest.raises(CheckError, match=message):
        pin_tracks(text, rules())


def test_a_label_off_its_pin_fails(drawn, tmp_path):
    import klayout.db as db

    description, _, path = drawn["ling_mand_1"]
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(description.name)
    texts = top.shapes(layout.layer(*template.LAYERS["Metal1.text"]))
    for shape in list(texts.each()):
        if shape.text.string == "A":
            # off every pin, between the rows
            shape.text = db.Text("A", db.Trans(db.Point(100, 2700)))
    moved = tmp_path / "moved.gds"
    layout.write(str(moved))
    with pytest.raises(DescriptionError, match="label A"):
        lef_file([(description, moved)])


def test_the_width_is_read_from_the_cell_s_boundary(drawn):
    description, layout, path = drawn["ling_mand_1"]
    assert width(path, description.name) == pytest.approx(layout.width)
    with pytest.raises(DescriptionError, match="has no cell nokit_inv_1"):
        width(path, "nokit_inv_1")
