import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from ling import arcs
from ling.characterise import CORNERS, LOADS, SLEWS, Bench, Job, edge_window
from ling.library import cell
from liberty_text import table_entry, timing_group

# At slow input edges the B1 fall of ling_h_1 is slowest in a state whose
# path holds B1 deeper in the stack than the state that is slowest at the
# middle of the grid. These tests simulate every sensitising state there and
# hold the Liberty to the rule that signoff's arcs check states.
TOLERANCE_PS, TOLERANCE_SHARE = 2.0, 0.05

CELL, PIN, OUTPUT, EDGE = "ling_h_1", "B1", "H_N", "fall"
POINTS = [("typ_1p20V_25C", (4, 0)), ("typ_1p20V_25C", (4, 3)), ("slow_1p08V_125C", (4, 0))]


def within(value, reference):
    return abs(value - reference) <= max(TOLERANCE_PS * 1e-12, TOLERANCE_SHARE * reference)


def side_state_misses(delay, transition, states):
    """What a table entry misses of the side-state rule, as text, or nothing.

    states maps each sensitising state to its simulated (delay, transition)
    in s. The delay must lie near the slowest state's, and the transition near
    that of some state whose delay lies near the slowest.
    """
    if not states:
        raise ValueError("no side state was simulated")
    for state, figures in states.items():
        if len(figures) != 2 or not all(isinstance(value, float) and math.isfinite(value) and 0 < value < 1e-7
                                        for value in figures):
            raise ValueError(f"state {state!r} has no plausible delay and transition: {figures!r}")
    slowest = max(delay for delay, _ in states.values())
    misses = []
    if not within(delay, slowest):
        misses.append(f"delay {delay * 1e12:.1f} ps against {slowest * 1e12:.1f} ps of the slowest state")
    near = sorted(state_transition for state_delay, state_transition in states.values() if within(state_delay, slowest))
    if not any(within(transition, state_transition) for state_transition in near):
        shown = ", ".join(f"{value * 1e12:.1f}" for value in near)
        misses.append(f"transition {transition * 1e12:.1f} ps against {shown} ps of the states near the slowest delay")
    return misses


@pytest.fixture(scope="module")
def simulated(built, tmp_path_factory):
    """(corner, point) -> {state: (delay, transition)} for every sensitising state."""
    description = cell(CELL)
    (arc,) = [arc for arc in arcs.arcs(description) if arc.pin == PIN and arc.output == OUTPUT]
    window = edge_window(arc, EDGE)
    netlist = built(f"build/extracted/{CELL}.spice")
    folder = tmp_path_factory.mktemp("slow_edges")

    def run(task):
        number, (corner, point), states = task
        jobs = [Job(state, SLEWS[point[0]], LOADS[point[1]], windows=window) for state in states]
        results = Bench(description, CORNERS[corner], netlist, PIN).run(jobs, folder / str(number))
        return (corner, point), {state: (result.delays[OUTPUT, window], result.slews[OUTPUT, window])
                                 for state, result in zip(states, results)}

    # two processes for each point, one for each half of the states
    half = len(arc.states) // 2
    tasks = [(2 * number + part, key, states) for number, key in enumerate(POINTS)
             for part, states in enumerate((arc.states[:half], arc.states[half:]))]
    found = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for key, figures in pool.map(run, tasks):
            found.setdefault(key, {}).update(figures)
    return found


@pytest.mark.parametrize("corner, point", POINTS, ids=[f"{corner}-{SLEWS[row]}ns-{LOADS[column]}pF"
                                                       for corner, (row, column) in POINTS])
def test_the_b1_fall_of_ling_h_carries_its_slowest_state(built, simulated, corner, point):
    group = timing_group(built(f"build/lib/ling_{corner}.lib").read_text(), CELL, PIN)
    delay = table_entry(group, f"cell_{EDGE}", *point) * 1e-9
    transition = table_entry(group, f"{EDGE}_transition", *point) * 1e-9
    misses = side_state_misses(delay, transition, simulated[corner, point])
    assert not misses, "; ".join(misses)


# The rule

SLOW, FAST = "slow state", "fast state"


def test_an_entry_of_the_slowest_state_meets_the_rule():
    assert side_state_misses(400e-12, 200e-12, {SLOW: (400e-12, 200e-12), FAST: (300e-12, 150e-12)}) == []


@pytest.mark.parametrize("order", ["slowest first", "slowest last"])
def test_the_slowest_state_is_found_in_either_order(order):
    states = [(SLOW, (400e-12, 200e-12)), (FAST, (300e-12, 150e-12))]
    states = dict(states if order == "slowest first" else states[::-1])
    assert side_state_misses(400e-12, 200e-12, states) == []
    assert len(side_state_misses(300e-12, 150e-12, states)) == 2


@pytest.mark.parametrize("delay, passes", [(380.1e-12, True), (379.9e-12, False), (419.9e-12, True), (420.1e-12, False)],
                         ids=["just inside 5% below", "just past 5% below", "just inside 5% above", "just past 5% above"])
def test_the_delay_limit_is_five_percent(delay, passes):
    misses = side_state_misses(delay, 200e-12, {SLOW: (400e-12, 200e-12)})
    assert (misses == []) == passes


@pytest.mark.parametrize("delay, passes", [(28.1e-12, True), (27.9e-12, False)],
                         ids=["just inside 2 ps", "just past 2 ps"])
def test_the_delay_limit_of_a_short_delay_is_two_picoseconds(delay, passes):
    assert (side_state_misses(delay, 20e-12, {SLOW: (30e-12, 20e-12)}) == []) == passes


@pytest.mark.parametrize("transition, passes", [(190.1e-12, True), (189.9e-12, False)],
                         ids=["just inside 5%", "just past 5%"])
def test_the_transition_limit_is_five_percent(transition, passes):
    misses = side_state_misses(400e-12, transition, {SLOW: (400e-12, 200e-12)})
    assert (misses == []) == passes


@pytest.mark.parametrize("order", ["tying state first", "tying state last"])
def test_a_state_that_ties_in_delay_lends_its_transition(order):
    # 390 ps lies within 5% of 400 ps, so its 250 ps transition is allowed too
    states = [("tying state", (390e-12, 250e-12)), (SLOW, (400e-12, 200e-12))]
    states = dict(states if order == "tying state first" else states[::-1])
    assert side_state_misses(400e-12, 250e-12, states) == []


def test_a_state_outside_the_delay_limit_lends_no_transition():
    states = {FAST: (370e-12, 250e-12), SLOW: (400e-12, 200e-12)}
    (miss,) = side_state_misses(400e-12, 250e-12, states)
    assert "transition" in miss


@pytest.mark.parametrize("states", [{}, {SLOW: (400e-12,)}, {SLOW: (float("nan"), 200e-12)},
                                    {SLOW: (-400e-12, 200e-12)}, {SLOW: ("400 ps", 200e-12)}],
                         ids=["none", "no transition", "not a number", "negative", "text"])
def test_missing_or_garbled_figures_fail(states):
    with pytest.raises(ValueError):
        side_state_misses(400e-12, 200e-12, states)
