"""z3 proofs of Boolean functions and of the cells' Verilog models."""

import re
from pathlib import Path

import z3

from . import logic

# z3 resource count per proof, not seconds. Each proof of today's cells and
# equations needs about a thousand at most.
RLIMIT = 1_000_000

_DRIVE = re.compile(r"^(ling_\w+?)_([124])$")


class ProofError(Exception):
    pass


def to_z3(tree, variables):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in variables:
            raise ProofError(f"unknown pin {tree[1]!r}")
        return variables[tree[1]]
    if kind == "const":
        return z3.BoolVal(bool(tree[1]))
    if kind == "!":
        return z3.Not(to_z3(tree[1], variables))
    left, right = to_z3(tree[1], variables), to_z3(tree[2], variables)
    return {"&": z3.And, "|": z3.Or, "^": z3.Xor}[kind](left, right)


def prove(claim, variables, rlimit=RLIMIT):
    """None when the claim holds for all values, else a counterexample."""
    solver = z3.Solver()
    solver.set("rlimit", rlimit)
    solver.add(z3.Not(claim))
    result = solver.check()
    if result == z3.unsat:
        return None
    if result == z3.sat:
        model = solver.model()
        return {name: int(z3.is_true(model.eval(variable, model_completion=True)))
                for name, variable in sorted(variables.items())}
    raise ProofError(f"undecided within rlimit {rlimit}: {solver.reason_unknown()}")


def prove_equal(left, right, variables, rlimit=RLIMIT):
    return prove(left == right, variables, rlimit)


# Verilog models

_VERILOG_TOKEN = re.compile(r"\s*(?:(1'b[01x])|([A-Za-z_][A-Za-z0-9_]*)|([~&|^()?:]))")


def _tokens(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = _VERILOG_TOKEN.match(text, position)
        if not match:
            raise ProofError(f"cannot read {text!r} at {text[position:]!r}")
        tokens.append(match.group(match.lastindex))
        position = match.end()
    return tokens


class _Expression:
    # precedence, loosest first: ?: | ^ &, then ~
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None or (expected and token != expected):
            raise ProofError(f"{self.text!r}: expected {expected or 'a term'}")
        self.position += 1
        return token

    def parse(self):
        tree = self.choice()
        if self.peek() is not None:
            raise ProofError(f"{self.text!r}: unexpected {self.peek()!r}")
        return tree

    def choice(self):
        condition = self.either()
        if self.peek() != "?":
            return condition
        self.take()
        when_true = self.choice()
        self.take(":")
        return ("?", condition, when_true, self.choice())

    def binary(self, operator, operand):
        tree = operand()
        while self.peek() == operator:
            self.take()
            tree = (operator, tree, operand())
        return tree

    def either(self):
        return self.binary("|", self.exclusive)

    def exclusive(self):
        return self.binary("^", self.both)

    def both(self):
        return self.binary("&", self.unary)

    def unary(self):
        token = self.take()
        if token == "~":
            return ("~", self.unary())
        if token == "(":
            tree = self.choice()
            self.take(")")
            return tree
        if token.startswith("1'b"):
            return ("const", token[3:])
        if not (token[0].isalpha() or token[0] == "_"):
            raise ProofError(f"{self.text!r}: unexpected {token!r}")
        return ("pin", token)


def verilog_expression(text):
    return _Expression(text).parse()


_LINES = [
    ("timescale", re.compile(r"`timescale\s+\S+\s*/\s*\S+$")),
    ("module", re.compile(r"module\s+(\w+)\s*\(([\w\s,]*)\)\s*;$")),
    ("output", re.compile(r"output\s+(\w+)\s*;$")),
    ("input", re.compile(r"input\s+(\w+)\s*;$")),
    ("assign", re.compile(r"assign\s+(\w+)\s*=(.*);$")),
    ("endmodule", re.compile(r"endmodule$")),
    ("specify", re.compile(r"specify$")),
    ("path", re.compile(r"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*[0-9.]+\s*,\s*[0-9.]+\s*\)\s*;$")),
    ("endspecify", re.compile(r"endspecify$")),
]


def verilog_outputs(text):
    """Name, inputs and {output: expression tree} of the one module in a cell's Verilog model."""
    name, ports, inputs, outputs, assigns, ended = None, None, [], [], {}, False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("//")[0].strip()
        if not line:
            continue
        for kind, pattern in _LINES:
            match = pattern.match(line)
            if match:
                break
        else:
            raise ProofError(f"line {number}: cannot read {line!r}")
        if ended or (kind not in ("timescale", "module") and name is None) or (kind == "module" and name):
            raise ProofError(f"line {number}: {line!r} outside the one module")

        if kind == "module":
            name = match.group(1)
            ports = [port.strip() for port in match.group(2).split(",")]
        elif kind == "output":
            outputs.append(match.group(1))
        elif kind == "input":
            inputs.append(match.group(1))
        elif kind == "assign":
            target = match.group(1)
            if target not in outputs or target in assigns:
                raise ProofError(f"line {number}: assign to {target!r}, not a declared output or assigned twice")
            tree = verilog_expression(match.group(2))
            unknown = logic.names(tree) - set(inputs)
            if unknown:
                raise ProofError(f"line {number}: {target} reads undeclared {sorted(unknown)}")
            assigns[target] = tree
        elif kind == "endmodule":
            ended = True
        elif kind == "path" and (match.group(1) not in inputs or match.group(2) not in outputs):
            raise ProofError(f"line {number}: delay path {match.group(1)} => {match.group(2)} is not input to output")

    if name is None or not ended:
        raise ProofError("no complete module")
    if sorted(ports) != sorted(outputs + inputs) or len(set(ports)) != len(ports):
        raise ProofError(f"{name}: ports {ports} differ from the declared inputs and outputs")
    missing = [output for output in outputs if output not in assigns]
    if missing:
        raise ProofError(f"{name}: no assign for {missing}")
    return name, inputs, assigns


def model_to_z3(tree, variables):
    """(known, value) of a Verilog expression. Value means nothing where known is false."""
    kind = tree[0]
    if kind == "pin":
        return z3.BoolVal(True), variables[tree[1]]
    if kind == "const":
        return z3.BoolVal(tree[1] != "x"), z3.BoolVal(tree[1] == "1")
    if kind == "~":
        known, value = model_to_z3(tree[1], variables)
        return known, z3.Not(value)
    if kind == "?":
        (known, value), (true_known, true_value), (false_known, false_value) = (
            model_to_z3(child, variables) for child in tree[1:])
        # An X condition gives X unless both branches are known and equal.
        both_agree = z3.And(true_known, false_known, true_value == false_value)
        return (z3.If(known, z3.If(value, true_known, false_known), both_agree),
                z3.If(known, z3.If(value, true_value, false_value), true_value))

    (left_known, left), (right_known, right) = (model_to_z3(child, variables) for child in tree[1:])
    both_known = z3.And(left_known, right_known)
    if kind == "&":
        known = z3.Or(both_known, z3.And(left_known, z3.Not(left)), z3.And(right_known, z3.Not(right)))
        return known, z3.And(left, right)
    if kind == "|":
        known = z3.Or(both_known, z3.And(left_known, left), z3.And(right_known, right))
        return known, z3.Or(left, right)
    return both_known, z3.Xor(left, right)


def cell_function(name):
    """The cell's function name: its name without the drive suffix."""
    match = _DRIVE.match(name)
    if not match:
        raise ProofError(f"{name}: not a ling cell name with a drive suffix _1, _2 or _4")
    return match.group(1)


def prove_model(text, table, rlimit=RLIMIT):
    """Failures of a cell's Verilog model against its row of the cell table, as (output, claim, counterexample).

    The table maps a function name to (outputs, legal): the Liberty function of
    each output, and the legal condition of the inputs or None. Where the legal
    condition fails, the model must give X.
    """
    name, inputs, assigns = verilog_outputs(text)
    function = cell_function(name)
    if function not in table:
        raise ProofError(f"{name}: no row {function!r} in the cell table")
    functions, legal = table[function]
    if set(functions) != set(assigns):
        raise ProofError(f"{name}: outputs {sorted(assigns)} differ from the table's {sorted(functions)}")

    variables = {pin: z3.Bool(pin) for pin in inputs}
    failures = []
    for output, text_function in functions.items():
        expected = to_z3(logic.parse(text_function), variables)
        known, value = model_to_z3(assigns[output], variables)
        claims = [("equals the function", z3.And(known, value == expected))]
        if legal:
            condition = to_z3(logic.parse(legal), variables)
            claims = [("equals the function where legal", z3.Implies(condition, claims[0][1])),
                      ("gives X where not legal", z3.Implies(z3.Not(condition), z3.Not(known)))]
        for claim_name, claim in claims:
            counterexample = prove(claim, variables, rlimit)
            if counterexample is not None:
                failures.append((output, claim_name, counterexample))
    return failures


def prove_model_file(path, table, rlimit=RLIMIT):
    text = Path(path).read_text()
    name = verilog_outputs(text)[0]
    if name != Path(path).stem:
        raise ProofError(f"{path}: holds module {name}")
    return prove_model(text, table, rlimit)


def model_files(folder, cells):
    """Every Verilog model in the folder. Each of the cells must have one."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ProofError(f"no Verilog folder {folder}")
    files = sorted(folder.glob("*.v"))
    missing = sorted(set(cells) - {path.stem for path in files})
    if missing:
        raise ProofError(f"no Verilog model for {missing} in {folder}")
    if not files:
        raise ProofError(f"no Verilog models in {folder}")
    return files
