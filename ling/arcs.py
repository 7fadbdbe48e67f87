"""Timing arcs of a cell, from its function, its legal line and its networks."""

import itertools
from dataclasses import dataclass

from . import logic
from .cell import SUPPLIES
from .network import DescriptionError, gates

# Most side states simulated for one unate arc
CANDIDATES = 3

# Rough values for ranking side states only: hole against electron mobility,
# and diffusion and gate capacitance of sg13_lv devices per um of width
PMOS_RESISTANCE = 2.0
DIFFUSION_FF_PER_UM = 0.8
GATE_FF_PER_UM = 1.2
RANK_LOAD_FF = 15.0

# A device whose gate is still on its way conducts less than one fully on,
# for much of the edge. The factor was set by the side-state screen of
# ling_h_1 at the typical corner, from 1, 1.5, 2 and 3.
SWITCHING_RESISTANCE = 1.5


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


# Ranking of side states by the networks

def _on(device, values):
    return bool(values[device.gate]) == (device.kind == "nmos")


def _groups(devices, values):
    """Node -> a representative of the nodes that on devices join to it."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for device in devices:
        find(device.drain), find(device.source)
        if _on(device, values):
            parent[find(device.drain)] = find(device.source)
    return find


def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting, for the small node matrices of one stage."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise DescriptionError("a node of the stage has no path to its rail")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column and rows[row][column]:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[row][size] / rows[row][row] for row in range(size)]


def _elmore(cell, stage, before, after, load):
    """Elmore delay of one switching stage, in resistance units times fF."""
    devices = stage.devices
    target = after[stage.output]
    rail = "VDD" if target else "VSS"
    joined_after, joined_before = _groups(devices, after), _groups(devices, before)

    # nodes that move with the output, and the capacitance on each
    nodes = sorted({node for device in devices for node in (device.drain, device.source)
                    if node not in SUPPLIES and joined_after(node) == joined_after(stage.output)})
    capacitance = dict.fromkeys(nodes, 0.0)
    for device in devices:
        for node in (device.drain, device.source):
            if node in capacitance:
                capacitance[node] += DIFFUSION_FF_PER_UM * device.width * device.fingers
    capacitance[stage.output] += load if stage.output in cell.outputs else 0.0
    for device in cell.devices:
        if device.gate == stage.output:
            capacitance[stage.output] += GATE_FF_PER_UM * device.width * device.fingers

    # A node already at the target level takes no charge.
    for node in nodes:
        if joined_before(node) == joined_before(rail):
            capacitance[node] = 0.0

    # transfer resistance from the output to each node, the rail held
    index = {node: number for number, node in enumerate(nodes)}
    matrix = [[0.0] * len(nodes) for _ in nodes]
    for device in devices:
        if not _on(device, after):
            continue
        resistance = (PMOS_RESISTANCE if device.kind == "pmos" else 1.0) / (device.width * device.fingers)
        if before[device.gate] != after[device.gate]:
            resistance *= SWITCHING_RESISTANCE
        conductance = 1.0 / resistance
        ends = [index.get(device.drain), index.get(device.source)]
        for end in ends:
            if end is not None:
                matrix[end][end] += conductance
        if None not in ends:
            matrix[ends[0]][ends[1]] -= conductance
            matrix[ends[1]][ends[0]] -= conductance
    if joined_after(rail) != joined_after(stage.output):
        raise DescriptionError(f"{cell.name}: stage {stage.output} switches with no network on")
    unit = [1.0 if node == stage.output else 0.0 for node in nodes]
    transfer = _solve(matrix, unit)
    return sum(capacitance[node] * transfer[index[node]] for node in nodes)


def _fan_in(cell, output):
    """Stages that the output depends on, the output's own included."""
    by_output = {stage.output: stage for stage in cell.stages}
    wanted, queue = set(), [output]
    while queue:
        node = queue.pop()
        if node in wanted or node not in by_output:
            continue
        wanted.add(node)
        stage = by_output[node]
        queue += sorted(gates(stage.pulldown) | gates(stage.pullup))
    return [stage for stage in cell.stages if stage.output in wanted]


def path_weight(cell, arc, state, input_level, load=RANK_LOAD_FF):
    """Elmore delay of the stages that switch on the way to the output, for the
    related pin moving to input_level, with load fF on the outputs."""
    before = cell.resolve(complete(cell, {**dict(state), arc.pin: 1 - input_level}))
    after = cell.resolve(complete(cell, {**dict(state), arc.pin: input_level}))
    return sum(_elmore(cell, stage, before, after, load)
               for stage in _fan_in(cell, arc.output) if before[stage.output] != after[stage.output])


def candidates(cell, arc, input_level, load=RANK_LOAD_FF):
    """The side states of the largest Elmore delay, at most CANDIDATES; ties go to the earlier state."""
    ranked = sorted(arc.states, key=lambda state: -round(path_weight(cell, arc, state, input_level, load), 6))
    return ranked[:CANDIDATES]
