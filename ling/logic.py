"""Boolean functions in Liberty syntax: ! & | ^ and parentheses."""

import re

from .network import DescriptionError

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()01]))")


def tokenize(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise DescriptionError(f"cannot read function {text!r} at {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    return tokens


class _Parser:
    # precedence, loosest first: | ^ &, then !
    def __init__(self, text):
        self.text = text
        self.tokens = tokenize(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None or (expected and token != expected):
            raise DescriptionError(f"function {self.text!r}: expected {expected or 'a term'}")
        self.position += 1
        return token

    def parse(self):
        tree = self.either()
        if self.peek() is not None:
            raise DescriptionError(f"function {self.text!r}: unexpected {self.peek()!r}")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() == "|":
            self.take()
            tree = ("|", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == "^":
            self.take()
            tree = ("^", tree, self.both())
        return tree

    def both(self):
        tree = self.unary()
        while self.peek() == "&":
            self.take()
            tree = ("&", tree, self.unary())
        return tree

    def unary(self):
        token = self.take()
        if token == "!":
            return ("!", self.unary())
        if token == "(":
            tree = self.either()
            self.take(")")
            return tree
        if token in ("0", "1"):
            return ("const", int(token))
        if token in "&|^)":
            raise DescriptionError(f"function {self.text!r}: unexpected {token!r}")
        return ("pin", token)


def parse(text):
    return _Parser(text).parse()


def names(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    result = set()
    for child in tree[1:]:
        result |= names(child)
    return result


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return int(values[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "!":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def to_verilog(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "!":
        return f"~{to_verilog(tree[1])}"
    return f"({to_verilog(tree[1])} {kind} {to_verilog(tree[2])})"


def to_liberty(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return str(tree[1])
    if kind == "!":
        return f"!{to_liberty(tree[1])}"
    return f"({to_liberty(tree[1])}{kind}{to_liberty(tree[2])})"
