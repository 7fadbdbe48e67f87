import itertools

import pytest

from ling import generate, logic
from ling.cell import Cell
from ling.layout import CellLayout, Rows, contact, wire
from ling.library import CELLS, cell
from ling.network import DescriptionError, Stage


@pytest.mark.parametrize("name", sorted(CELLS))
def test_stages_compute_the_function(name):
    description = cell(name)
    for values in description.vectors():
        nodes = description.resolve(values)
        for output, tree in description.trees.items():
            assert nodes[output] == logic.evaluate(tree, values), (name, output, values)


def test_transistor_counts():
    assert len(cell("ling_pg_1").devices) == 18
    assert len(cell("ling_mand_1").devices) == 12
    assert len(cell("ling_h_1").devices) == 24
    assert len(cell("ling_sumsel_1").devices) == 20


def test_unknown_cell_names_the_library():
    with pytest.raises(DescriptionError, match="ling_mand_1"):
        cell("ling_nokit_1")


def inverter(rows):
    return Cell(name="ling_test_1", inputs=["A"], outputs={"Y": "!A"},
                stages=[Stage("Y", pulldown="A", pullup="A")],
                nmos_width=0.74, pmos_width=1.12, rows=rows)


def good_rows():
    rows = Rows(n="VSS A Y", p="VDD A Y")
    rows.routing = [wire("Y", contact(2, "n_high"), contact(2, "p1"))]
    return rows


def test_a_good_inverter_draws():
    description = inverter(good_rows())
    CellLayout(description.name, description.rows, 0.74, 1.12).draw()


@pytest.mark.parametrize("n, p", [
    ("VSS A Y", "VDD A"),          # rows of unequal length
    ("VSS A|B Y", "VDD A Y"),      # a gate that breaks
    ("VSS . Y", "VDD . Y"),        # a gate column with no gate
    ("VSS A", "VDD A"),            # a row that ends on a gate
])
def test_garbled_rows_fail(n, p):
    rows = Rows(n=n, p=p)
    with pytest.raises(DescriptionError):
        CellLayout("ling_test_1", rows, 0.74, 1.12).draw()


def test_a_contact_on_the_wrong_net_fails():
    rows = good_rows()
    rows.routing = [wire("Y", contact(0, "n_low"), contact(2, "n_low"))]
    with pytest.raises(DescriptionError, match="VSS"):
        CellLayout("ling_test_1", rows, 0.74, 1.12).draw()


def test_a_column_out_of_range_fails():
    rows = good_rows()
    rows.routing = [wire("Y", contact(9, "n_high"), contact(2, "p1"))]
    with pytest.raises(DescriptionError, match="column"):
        CellLayout("ling_test_1", rows, 0.74, 1.12).draw()


def test_a_finger_just_past_the_limit_fails():
    with pytest.raises(DescriptionError, match="NMOS finger"):
        Cell(name="ling_test_1", inputs=["A"], outputs={"Y": "!A"}, stages=[Stage("Y", pulldown="A", pullup="A")],
             nmos_width=0.745, pmos_width=1.12, rows=good_rows())


def test_a_row_too_wide_for_its_channel_fails():
    rows = good_rows()
    rows.channel_n = True
    with pytest.raises(DescriptionError, match="does not fit"):
        CellLayout("ling_test_1", rows, 0.74, 1.12)


def test_a_function_on_an_unknown_pin_fails():
    with pytest.raises(DescriptionError, match="unknown pins"):
        Cell(name="ling_test_1", inputs=["A"], outputs={"Y": "!B"},
             stages=[Stage("Y", pulldown="A", pullup="A")], nmos_width=0.74, pmos_width=1.12, rows=good_rows())


def test_a_failing_cell_leaves_no_file(tmp_path, monkeypatch):
    def broken():
        rows = good_rows()
        rows.routing = [wire("Y", contact(0, "n_low"), contact(2, "n_low"))]
        return inverter(rows)

    monkeypatch.setitem(CELLS, "ling_broken_1", broken)
    with pytest.raises(DescriptionError):
        generate.cells_step(["ling_mand_1", "ling_broken_1"], tmp_path / "gds", tmp_path / "cells")
    assert not list(tmp_path.rglob("*.*"))


def test_the_command_reports_an_unknown_cell(capsys):
    assert generate.main(["cells", "ling_nokit_1", "--gds", "/nonexistent"]) == 1
    assert "unknown cell" in capsys.readouterr().err
