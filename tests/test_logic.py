import itertools

import pytest

from ling import logic
from ling.network import DescriptionError


def table(text, pins):
    tree = logic.parse(text)
    return [logic.evaluate(tree, dict(zip(pins, levels))) for levels in itertools.product((0, 1), repeat=len(pins))]


def test_and_binds_before_or():
    assert table("A|B&C", "ABC") == table("A|(B&C)", "ABC")
    assert table("A|B&C", "ABC") != table("(A|B)&C", "ABC")


def test_xor_and_not():
    assert table("A^B", "AB") == [0, 1, 1, 0]
    assert table("!(A&B)", "AB") == [1, 1, 1, 0]


@pytest.mark.parametrize("text", ["A&", "(A|B", "A B", "A+B", "", "A&&B"])
def test_garbled_functions_fail(text):
    with pytest.raises(DescriptionError):
        logic.parse(text)


def test_verilog_and_liberty_keep_the_function():
    text = "A&!B_N&!(C_N|D_N)^E_N"
    pins = ["A", "B_N", "C_N", "D_N", "E_N"]
    tree = logic.parse(text)
    liberty = logic.parse(logic.to_liberty(tree))
    verilog = logic.to_verilog(tree).replace("~", "!")
    for levels in itertools.product((0, 1), repeat=len(pins)):
        values = dict(zip(pins, levels))
        assert logic.evaluate(liberty, values) == logic.evaluate(tree, values)
        assert logic.evaluate(logic.parse(verilog), values) == logic.evaluate(tree, values)
