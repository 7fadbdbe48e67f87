import pytest
import z3

from ling import logic
from ling.library import CELLS
from ling.proofs import (ProofError, model_files, model_to_z3, prove, prove_equal, prove_model,
                         prove_model_file, to_z3, verilog_expression, verilog_outputs)

# The Cells table of the plan: function name -> (output functions, legal inputs)
TABLE = {
    "ling_pg": ({"G_N": "!(A&B)", "T_N": "!(A|B)", "P": "A^B"}, None),
    "ling_h": ({"H_N": "!(A3&B3 | A2&B2 | (A2|B2)&(A1&B1 | (A1|B1)&A0&B0))"}, None),
    "ling_mand": ({"Y": "A & !B_N & !C_N & !D_N & !E_N"}, None),
    "ling_sumsel": ({"S": "E ^ (G | !T_N & C)"}, "C ^ C_N"),
    "ling_mandf": ({"Y_N": "!(A & !B_N & !C_N & !D_N & !E_N)"}, None),
    "ling_sum0": ({"S": "E ^ C"}, "C ^ C_N"),
    "ling_lac5o": ({"Y": "!(G1_N & (T1_N | G0_N & (T0_N | C_N)))"}, None),
    "ling_lac5a": ({"Y": "!(G1 | T1 & (G0 | T0 & C))"}, None),
    "ling_lac3o": ({"Y": "!(G1_N & (T1_N | C_N))"}, None),
    "ling_lac3a": ({"Y": "!(G1 | T1 & C)"}, None),
    "ling_tg": ({"T_N": "!((A0|B0) & (A1|B1) & (A2|B2) & (A3|B3))"}, None),
    "ling_drv": ({"Y": "!A"}, None),
}


def table_function(cell, output, variables):
    return to_z3(logic.parse(TABLE[cell][0][output]), variables)


# equation (1)

def operands():
    variables = {f"{side}{bit}": z3.Bool(f"{side}{bit}") for side in "AB" for bit in range(4)}
    a = [variables[f"A{bit}"] for bit in range(4)]
    b = [variables[f"B{bit}"] for bit in range(4)]
    return variables, a, b


def equation_1(a, b, propagate, top=z3.Or, drop_p2g1=False):
    g = [z3.And(a[i], b[i]) for i in range(4)]
    p = [propagate(a[i], b[i]) for i in range(4)]
    p3 = top(a[3], b[3])
    group_generate = z3.Or(g[3], z3.And(p3, g[2]), z3.And(p3, p[2], g[1]), z3.And(p3, p[2], p[1], g[0]))
    terms = [g[3], g[2], z3.And(p[2], g[1]), z3.And(p[2], p[1], g[0])]
    if drop_p2g1:
        terms.remove(terms[2])
    return group_generate, p3, z3.Or(*terms)


@pytest.mark.parametrize("propagate", [z3.Or, z3.Xor], ids=["or", "xor"])
def test_equation_1_group_generate_is_p3_h(propagate):
    variables, a, b = operands()
    group_generate, p3, h = equation_1(a, b, propagate)
    assert prove_equal(group_generate, z3.And(p3, h), variables) is None
    assert prove_equal(h, z3.Not(table_function("ling_h", "H_N", variables)), variables) is None


@pytest.mark.parametrize("propagate", [z3.Or, z3.Xor], ids=["or", "xor"])
def test_equation_1_without_p2g1_is_refuted(propagate):
    variables, a, b = operands()
    group_generate, p3, h = equation_1(a, b, propagate, drop_p2g1=True)
    assert prove_equal(group_generate, z3.And(p3, h), variables) is not None
    assert prove_equal(h, z3.Not(table_function("ling_h", "H_N", variables)), variables) is not None


def test_equation_1_with_p3_as_xor_is_refuted():
    variables, a, b = operands()
    group_generate, p3, h = equation_1(a, b, z3.Or, top=z3.Xor)
    counterexample = prove_equal(group_generate, z3.And(p3, h), variables)
    assert counterexample["A3"] == counterexample["B3"] == 1


# equation (5)

def equation_5(swap_first_term=False):
    e3, g20, p20, c = z3.Bools("E3 G20 P20 C")
    variables = {"E3": e3, "G20": g20, "P20": p20, "C": c}
    first = z3.And(e3 if swap_first_term else z3.Not(e3), z3.Not(g20), z3.Not(p20))
    not_s3 = z3.Or(first,
                   z3.And(z3.Not(e3), z3.Not(g20), z3.Not(c)),
                   z3.And(e3, g20),
                   z3.And(e3, p20, c))
    c3 = z3.Or(g20, z3.And(p20, c))
    return variables, not_s3, z3.Not(z3.Xor(e3, c3))


def test_equation_5_is_e3_xnor_c3():
    variables, not_s3, xnor = equation_5()
    assert prove_equal(not_s3, xnor, variables) is None


def test_equation_5_with_e3_swapped_is_refuted():
    variables, not_s3, xnor = equation_5(swap_first_term=True)
    assert prove_equal(not_s3, xnor, variables) is not None


@pytest.mark.parametrize("function, holds", [(TABLE["ling_sumsel"][0]["S"], True), ("E ^ (G | T_N & C)", False)])
def test_sumsel_is_s3(function, holds):
    variables, not_s3, _ = equation_5()
    pins = {"E": variables["E3"], "G": variables["G20"], "T_N": z3.Not(variables["P20"]), "C": variables["C"]}
    counterexample = prove_equal(to_z3(logic.parse(function), pins), z3.Not(not_s3), variables)
    assert (counterexample is None) == holds


@pytest.mark.parametrize("function, equal", [("A & 1 | 0", "A"), ("A & 0 | 1", "1"), ("A | !1", "A")])
def test_constants_in_a_function(function, equal):
    variables = {"A": z3.Bool("A")}
    assert prove_equal(to_z3(logic.parse(function), variables), to_z3(logic.parse(equal), variables), variables) is None


# the cells' Verilog models

def test_committed_models_equal_the_table(root):
    failures = {}
    for path in model_files(root / "verilog", CELLS):
        failures[path.name] = prove_model_file(path, TABLE)
    assert failures and not any(failures.values()), failures


@pytest.mark.parametrize("case, claim", [
    ("ling_pg_1_and_in_t_n", "equals the function"),
    ("ling_mand_1_or_for_and", "equals the function"),
    ("ling_h_1_and_for_or", "equals the function"),
    ("ling_sumsel_1_or_for_and", "equals the function where legal"),
    ("ling_sumsel_1_x_on_or", "gives X where not legal"),
    ("ling_sumsel_1_no_x", "gives X where not legal"),
])
def test_wrong_models_are_refuted(root, case, claim):
    failures = prove_model((root / "tests" / "cases" / f"{case}.v").read_text(), TABLE)
    assert [failure[1] for failure in failures] == [claim]


SUMSEL = """module ling_sumsel_1 (S, E, G, T_N, C, C_N);
  output S;
  input E;
  input G;
  input T_N;
  input C;
  input C_N;

  assign S = (C ^ C_N) ? ((E ^ (G | (~T_N & C)))) : 1'bx;
endmodule
"""


def test_model_with_a_legal_condition():
    assert prove_model(SUMSEL, TABLE) == []


@pytest.mark.parametrize("text, known, value", [
    ("1'bx & 1'b0", True, False),
    ("1'bx & 1'b1", False, None),
    ("1'bx | 1'b1", True, True),
    ("1'bx | 1'b0", False, None),
    ("1'bx ^ A", False, None),
    ("~1'bx", False, None),
    ("1'bx ? A : A", True, "A"),
    ("1'bx ? A : ~A", False, None),
    ("A ? 1'bx : 1'b1", "~A", None),
])
def test_x_propagation(text, known, value):
    a = z3.Bool("A")
    variables = {"A": a}
    model_known, model_value = model_to_z3(verilog_expression(text), variables)
    expected_known = z3.Not(a) if known == "~A" else z3.BoolVal(known)
    assert prove_equal(model_known, expected_known, variables) is None
    if value is not None:
        expected = a if value == "A" else z3.BoolVal(value)
        assert prove(z3.Implies(model_known, model_value == expected), variables) is None


def pg_text(root):
    return (root / "verilog" / "ling_pg_1.v").read_text()


@pytest.mark.parametrize("garbled", [
    "  assign P = (A ^^ B);",
    "  assign P = (A + B);",
    "  assign P = (A ^ B;",
    "  assign P = A ^ C;",
    "  assign P = 1'bz;",
    "  assign P = (A ^ B)",
    "  assign Q = (A ^ B);",
    "  assign P = A; assign P = B;",
    "  always @(A) P = A;",
])
def test_garbled_assign_fails(root, garbled):
    text = pg_text(root).replace("  assign P = (A ^ B);", garbled)
    with pytest.raises(ProofError):
        prove_model(text, TABLE)


def test_an_output_assigned_twice_fails(root):
    text = pg_text(root).replace("  assign P = (A ^ B);", "  assign P = (A ^ B);\n  assign P = A;")
    with pytest.raises(ProofError, match="line 14: assign to 'P', not a declared output or assigned twice"):
        verilog_outputs(text)


def test_trailing_term_fails(root):
    text = pg_text(root).replace("  assign P = (A ^ B);", "  assign P = (A ^ B) A;")
    with pytest.raises(ProofError, match="unexpected 'A'"):
        verilog_outputs(text)


@pytest.mark.parametrize("old, new", [
    ("module ling_pg_1", "input C;\nmodule ling_pg_1"),
    ("endmodule", "endmodule\nmodule ling_pg_2 (A);"),
    ("endmodule", "endmodule\ninput C;"),
    ("  output G_N;", "module ling_pg_2 (G_N);\n  output G_N;"),
], ids=["line before", "second module", "line after", "module inside"])
def test_a_line_outside_the_one_module_fails(root, old, new):
    with pytest.raises(ProofError, match="outside the one module"):
        verilog_outputs(pg_text(root).replace(old, new))


def test_an_incomplete_module_fails(root):
    for text in ("", "`timescale 1ns/1ps\n", pg_text(root).replace("endmodule", "")):
        with pytest.raises(ProofError, match="no complete module"):
            verilog_outputs(text)


@pytest.mark.parametrize("ports, inputs", [
    ("G_N, T_N, A, B", "B"),
    ("G_N, T_N, P, A, B, C", "B"),
    ("G_N, T_N, P, A, B, B", "B"),
    ("G_N, T_N, P, A, B, B", "B;\n  input B"),
], ids=["port missing", "port undeclared", "port twice", "port and input twice"])
def test_ports_unlike_the_declarations_fail(root, ports, inputs):
    text = pg_text(root).replace("(G_N, T_N, P, A, B)", f"({ports})").replace("input B", f"input {inputs}")
    with pytest.raises(ProofError, match="differ from the declared inputs and outputs"):
        verilog_outputs(text)


def test_missing_assign_fails(root):
    text = pg_text(root).replace("  assign P = (A ^ B);\n", "")
    with pytest.raises(ProofError, match="no assign"):
        verilog_outputs(text)


def test_output_missing_from_the_table_fails(root):
    table = dict(TABLE, ling_pg=({"G_N": "!(A&B)", "T_N": "!(A|B)"}, None))
    with pytest.raises(ProofError, match="differ"):
        prove_model(pg_text(root), table)


@pytest.mark.parametrize("name", ["ling_foo_1", "ling_pg", "ling_pg_3", "pg_1"])
def test_cell_without_a_row_fails(root, name):
    with pytest.raises(ProofError):
        prove_model(pg_text(root).replace("module ling_pg_1", f"module {name}"), TABLE)


def test_pin_missing_from_the_model_fails(root):
    text = pg_text(root).replace("B", "Q")
    with pytest.raises(ProofError, match="unknown pin 'B'"):
        prove_model(text, TABLE)


def test_module_named_unlike_its_file_fails(root, tmp_path):
    path = tmp_path / "ling_mand_1.v"
    path.write_text(pg_text(root))
    with pytest.raises(ProofError, match="holds module"):
        prove_model_file(path, TABLE)


def test_too_small_rlimit_is_an_error(root):
    variables, a, b = operands()
    group_generate, p3, h = equation_1(a, b, z3.Or)
    with pytest.raises(ProofError, match="undecided"):
        prove_equal(group_generate, z3.And(p3, h), variables, rlimit=1)
    with pytest.raises(ProofError, match="undecided"):
        prove_model(pg_text(root), TABLE, rlimit=1)


def test_missing_verilog_folder_or_file_fails(root, tmp_path):
    with pytest.raises(ProofError, match="no Verilog folder"):
        model_files(tmp_path / "verilog", CELLS)
    with pytest.raises(ProofError, match="no Verilog models"):
        model_files(tmp_path, [])
    (tmp_path / "ling_pg_1.v").write_text(pg_text(root))
    with pytest.raises(ProofError, match="ling_mand_1"):
        model_files(tmp_path, ["ling_pg_1", "ling_mand_1"])


def test_a_delay_path_from_an_undeclared_pin_fails(root):
    text = pg_text(root).replace("endmodule", "  specify\n    (C => P) = (0.1, 0.1);\n  endspecify\nendmodule")
    with pytest.raises(ProofError, match="delay path C => P"):
        verilog_outputs(text)
