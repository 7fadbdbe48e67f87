from concurrent.futures import ThreadPoolExecutor

import pytest

from ling import arcs
from ling.characterise import CORNERS, SCREEN_POINT, Bench, grid_job
from ling.library import CELLS, cell

# The screen: every sensitising state of each unate arc, simulated at one grid
# point, against the candidates that the networks pick
TOLERANCE_PS, TOLERANCE_SHARE = 2.0, 0.02

# Listed misses: they stay in, and do not fail CI
MISSES = {
    ("typ_1p20V_25C", "ling_h_1", "B1->H_N", "rise"):
        "the state A0&!B0&A1&!A2&B2&!A3&!B3 is 2.7% slower than the candidates, which come from the A0-B0 chain",
    ("slow_1p08V_125C", "ling_h_1", "B1->H_N", "rise"):
        "the state A0&!B0&A1&!A2&B2&!A3&!B3 is 4.4% slower than the candidates, which come from the A0-B0 chain",
}

# the factors that the switching device's resistance was chosen from, at the typical corner
FACTORS = (1.0, 1.5, 2.0, 3.0)

CASES = [(corner, name, arc.name, edge) for corner in sorted(CORNERS) for name in sorted(CELLS)
         for arc in arcs.arcs(cell(name)) if len(arc.states) > 1 for edge in ("rise", "fall")]


def case(corner, name, arc_name, edge):
    key = (corner, name, arc_name, edge)
    marks = [pytest.mark.xfail(reason=MISSES[key], strict=True)] if key in MISSES else []
    return pytest.param(*key, marks=marks, id=f"{corner}-{name}-{arc_name}-input {edge}")


@pytest.fixture(scope="module")
def screens(root, tmp_path_factory):
    """corner -> cell name -> pin -> state -> Result, at the screen point, run once per corner."""
    found = {}

    def screen(corner):
        if corner not in found:
            found[corner] = simulate(root, tmp_path_factory, CORNERS[corner])
        return found[corner]

    return screen


def simulate(root, tmp_path_factory, corner):
    found = {}

    def run(job):
        name, pin, states = job
        netlist = root / "build/extracted" / f"{name}.spice"
        work = tmp_path_factory.mktemp(f"{corner.name}_{name}_{pin}")
        results = Bench(cell(name), corner, netlist, pin).run([grid_job(state, SCREEN_POINT) for state in states], work)
        return name, pin, dict(zip(states, results))

    jobs = []
    for name in sorted(CELLS):
        netlist = root / "build/extracted" / f"{name}.spice"
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing; run make extract first")
        several = [arc for arc in arcs.arcs(cell(name)) if len(arc.states) > 1]
        for pin in sorted({arc.pin for arc in several}):
            states = []
            for arc in several:
                if arc.pin == pin:
                    states += [state for state in arc.states if state not in states]
            jobs.append((name, pin, states))
    with ThreadPoolExecutor(max_workers=2) as pool:
        for name, pin, results in pool.map(run, jobs):
            found.setdefault(name, {})[pin] = results
    return found


def miss(screened, name, arc, edge):
    """(delay of the best candidate, of the slowest state) if the candidates miss it, else None."""
    level, window = (1, "r") if edge == "rise" else (0, "f")
    delays = {state: result.delays[arc.output, window] for state, result in screened[name][arc.pin].items()}
    worst = max(delays.values())
    picked = max(delays[state] for state in arcs.candidates(cell(name), arc, level))
    if worst - picked > max(TOLERANCE_PS * 1e-12, TOLERANCE_SHARE * worst):
        return picked, worst
    return None


def arc_named(name, arc_name):
    (arc,) = [arc for arc in arcs.arcs(cell(name)) if arc.name == arc_name]
    return arc


@pytest.mark.parametrize("corner, name, arc_name, edge", [case(*entry) for entry in CASES])
def test_a_candidate_is_the_slowest_side_state(screens, corner, name, arc_name, edge):
    found = miss(screens(corner), name, arc_named(name, arc_name), edge)
    assert found is None, f"candidates {found[0] * 1e12:.1f} ps, slowest state {found[1] * 1e12:.1f} ps"


def test_the_switching_factor_misses_least_of_those_tried(screens, monkeypatch):
    screened = screens("typ_1p20V_25C")
    typical = [(name, arc_name, edge) for corner, name, arc_name, edge in CASES if corner == "typ_1p20V_25C"]
    chosen, counts = arcs.SWITCHING_RESISTANCE, {}
    for factor in FACTORS:
        monkeypatch.setattr(arcs, "SWITCHING_RESISTANCE", factor)
        counts[factor] = sum(miss(screened, name, arc_named(name, arc_name), edge) is not None
                             for name, arc_name, edge in typical)
    assert chosen in FACTORS
    assert counts[chosen] == min(counts.values()), counts


def test_only_ling_h_has_unate_arcs_of_several_states():
    # the other three cells have one sensitising state per unate arc, so they need no screen
    assert {name for _, name, _, _ in CASES} == {"ling_h_1"}
