import pytest

from ling import arcs
from ling.cell import Cell
from ling.library import cell
from ling.network import DescriptionError, Stage


def names(found):
    return sorted(arc.name for arc in found)


def test_unate_arcs_carry_no_when():
    found = arcs.arcs(cell("ling_mand_1"))
    assert names(found) == ["A->Y", "B_N->Y", "C_N->Y", "D_N->Y", "E_N->Y"]
    senses = {arc.pin: arc.sense for arc in found}
    assert senses == {"A": "positive_unate", "B_N": "negative_unate", "C_N": "negative_unate",
                      "D_N": "negative_unate", "E_N": "negative_unate"}
    assert all(arc.when is None for arc in found)


def test_the_xor_of_ling_pg_gets_one_arc_per_side_state():
    found = [arc for arc in arcs.arcs(cell("ling_pg_1")) if arc.output == "P"]
    assert [(arc.pin, arc.when, arc.sense) for arc in found] == [
        ("A", "!B", "positive_unate"), ("A", "B", "negative_unate"),
        ("B", "!A", "positive_unate"), ("B", "A", "negative_unate")]


def test_the_carry_pair_of_ling_sumsel_switches_together():
    description = cell("ling_sumsel_1")
    assert arcs.pairs(description) == {"C_N": "C"}
    found = arcs.arcs(description)
    assert {arc.pin for arc in found} == {"E", "G", "T_N", "C"}
    assert not any("C_N" in (arc.when or "") for arc in found)
    assert len(found) == 18
    assert all(arc.when for arc in found)


def test_each_side_state_of_ling_sumsel_has_the_sense_of_the_function():
    # S = E ^ (G | !T_N & C): with G high, S falls as E rises
    found = {arc.when: arc.sense for arc in arcs.arcs(cell("ling_sumsel_1")) if arc.pin == "E"}
    assert found["G&T_N&C"] == "negative_unate"
    assert found["!G&T_N&!C"] == "positive_unate"


def inverter(function):
    return Cell(name="ling_test_1", inputs=["A"], outputs={"Y": function},
                stages=[Stage("Y", pulldown="A", pullup="A")], nmos_width=0.74, pmos_width=1.12, rows=None)


@pytest.mark.parametrize("function, sense", [("!A", "negative_unate"), ("A", "positive_unate")])
def test_the_sense_follows_the_function(function, sense):
    (arc,) = arcs.arcs(inverter(function))
    assert arc.sense == sense


def test_an_unreadable_legal_line_fails():
    description = cell("ling_sumsel_1")
    description.legal = "C | C_N"
    description.legal_tree = ("|", ("pin", "C"), ("pin", "C_N"))
    with pytest.raises(DescriptionError, match="not a conjunction of pin pairs"):
        arcs.pairs(description)
