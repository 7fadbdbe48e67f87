from ling import logic
from ling.cell import Cell
from ling.checks import check_sizing
from ling.network import Stage, fet, parallel, series
from ling.proofs import prove_model
from ling.verilog import verilog
from test_proofs import TABLE


def sum_select():
    # The single-stage form of ling_sumsel, not drawn yet. NEG = !(E|G) stands
    # for EN&GN, so E and G need one inner gate between them.
    stages = [
        Stage("NEG", pulldown=parallel("E", "G"), pullup=series("E", "G")),
        Stage("T", pulldown="T_N", pullup="T_N"),
        Stage("S",
              pulldown=parallel(series("E", parallel("G", series(fet("T", 2), fet("C", 2)))),
                                series("NEG", parallel("T_N", "C_N"))),
              pullup=series(parallel("E", series(fet("G", 2), parallel(fet("T", 2), fet("C", 2)))),
                            parallel("NEG", series(fet("T_N", 2), fet("C_N", 2))))),
    ]
    return Cell(name="ling_sumsel_1", inputs=["E", "G", "T_N", "C", "C_N"], outputs={"S": "E^(G|!T_N&C)"},
                stages=stages, nmos_width=0.74, pmos_width=1.12, rows=None, legal="C^C_N",
                about="sum select of bit 3, carry in both polarities")


def test_the_transistors_compute_the_function_on_legal_inputs():
    cell = sum_select()
    vectors = list(cell.vectors())
    assert len(vectors) == 16
    for values in vectors:
        assert cell.resolve(values)["S"] == logic.evaluate(cell.trees["S"], values), values


def test_the_networks_meet_the_sizing_rule():
    check_sizing(sum_select())


def test_the_model_gives_x_where_c_equals_c_n():
    text = verilog(sum_select())
    assert "? " in text and "1'bx" in text
    assert prove_model(text, TABLE) == []


def test_a_model_without_the_legal_pair_is_refuted():
    cell = sum_select()
    cell.legal = None
    assert prove_model(verilog(cell), TABLE) != []
