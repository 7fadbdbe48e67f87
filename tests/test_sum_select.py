from ling import logic
from ling.checks import check_sizing
from ling.library import cell as load_cell
from ling.proofs import prove_model
from ling.verilog import verilog
from test_proofs import TABLE


def sum_select():
    return load_cell("ling_sumsel_1")


def test_the_transistors_compute_the_function_on_legal_inputs():
    cell = sum_select()
    vectors = list(cell.vectors())
    assert len(vectors) == 16
    for values in vectors:
        assert cell.resolve(values)["S"] == logic.evaluate(cell.trees["S"], values), values


def test_the_networks_meet_the_sizing_rule():
    check_sizing(sum_select())


def test_no_carry_edge_passes_an_inner_stage():
    cell = sum_select()
    inner = {stage.output for stage in cell.stages} - set(cell.outputs)
    for stage in cell.stages:
        if stage.output in inner:
            assert not {"C", "C_N"} & {device.gate for device in cell.devices if device.drain == stage.output
                                       or device.source == stage.output}, stage.output


def test_the_model_gives_x_where_c_equals_c_n():
    text = verilog(sum_select())
    assert "? " in text and "1'bx" in text
    assert prove_model(text, TABLE) == []


def test_a_model_without_the_legal_pair_is_refuted():
    cell = sum_select()
    cell.legal = None
    assert prove_model(verilog(cell), TABLE) != []
