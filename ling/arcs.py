"""Timing arcs of a cell, from its function and its legal line."""

import itertools
from dataclasses import dataclass

from . import logic
from .network import DescriptionError


@dataclass(frozen=True)
class Arc:
    pin: str                        # related input
    output: str
    sense: str                      # positive_unate or negative_unate
    states: tuple                   # sensitising side states, each a tuple of (pin, level)
    when: str | None = None         # None for a unate arc

    @property
    def name(self):
        return f"{self.pin}->{self.output}" + (f" when {self.when}" if self.when else "")


def pairs(cell):
    """follower -> leader for each input pair that the legal line ties together.

    The leader is the pin of the pair that the functions name; the follower
    switches with it to the other level.
    """
    if not cell.legal:
        return {}
    named = set()
    for tree in cell.trees.values():
        named |= logic.names(tree)
    followers = {}
    for term in _conjuncts(cell.legal_tree):
        if term[0] != "^" or term[1][0] != "pin" or term[2][0] != "pin":
            raise DescriptionError(f"{cell.name}: legal line {cell.legal!r} is not a conjunction of pin pairs A ^ A_N")
        first, second = term[1][1], term[2][1]
        if second in named and first not in named:
            first, second = second, first
        if first in followers or second in followers or second in followers.values():
            raise DescriptionError(f"{cell.name}: pin {first} or {second} is in two legal pairs")
        followers[second] = first
    return followers


def _conjuncts(tree):
    if tree[0] == "&":
        return _conjuncts(tree[1]) + _conjuncts(tree[2])
    return [tree]


def drivers(cell):
    """The inputs that are driven on their own: every input but the followers."""
    followers = pairs(cell)
    return [pin for pin in cell.inputs if pin not in followers]


def complete(cell, values):
    """The driven inputs' values with each follower set against its leader."""
    full = dict(values)
    for follower, leader in pairs(cell).items():
        full[follower] = 1 - values[leader]
    return full


def when_text(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state)


def sensitising(cell, pin, output):
    """(side state, sense) for each state of the other driven inputs in which output follows pin."""
    others = [name for name in drivers(cell) if name != pin]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = tuple(zip(others, levels))
        low = logic.evaluate(cell.trees[output], complete(cell, {**dict(state), pin: 0}))
        high = logic.evaluate(cell.trees[output], complete(cell, {**dict(state), pin: 1}))
        if low != high:
            found.append((state, "positive_unate" if high else "negative_unate"))
    return found


def arcs(cell):
    """Every arc of the cell: one per input and output where the output is unate
    in the input, else one per sensitising side state with its when."""
    result = []
    for output in cell.outputs:
        for pin in drivers(cell):
            found = sensitising(cell, pin, output)
            senses = {sense for _, sense in found}
            if len(senses) == 1:
                result.append(Arc(pin, output, senses.pop(), tuple(state for state, _ in found)))
            else:
                result += [Arc(pin, output, sense, (state,), when_text(state)) for state, sense in found]
    return result
