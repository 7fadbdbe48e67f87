from ling.library import cell as load_cell
from ling.network import gates


def test_only_legal_carry_pairs_are_vectors():
    vectors = list(load_cell("ling_sumsel_1").vectors())
    assert len(vectors) == 16
    assert all(values["C"] != values["C_N"] for values in vectors)


def test_no_carry_drives_an_inner_stage():
    cell = load_cell("ling_sumsel_1")
    for stage in cell.stages:
        if stage.output not in cell.outputs:
            assert not {"C", "C_N"} & (gates(stage.pulldown) | gates(stage.pullup)), stage.output
        else:
            assert {"C", "C_N"} <= gates(stage.pulldown) & gates(stage.pullup)
