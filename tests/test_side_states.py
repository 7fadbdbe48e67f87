import json

import pytest

from ling import arcs
from ling.characterise import (CORNERS, LOADS, SCREEN_FILE, SCREEN_POINTS, SLEWS, MeasurementError, edge_window,
                               read_screen, screen_points, slowest)
from ling.library import CELLS, cell
from liberty_text import table_entry, timing_group

# The characteriser screens every sensitising state of each unate arc of
# several states at its screen points, once per cell and corner, and each
# table entry takes the slowest of the candidates found there. These tests
# read its screen file and the fresh Liberty, so they simulate nothing.
TOLERANCE_PS, TOLERANCE_SHARE = 2.0, 0.02

CASES = [(corner, name, arc.name, edge, point) for corner in sorted(CORNERS) for name in sorted(CELLS)
         for arc in arcs.arcs(cell(name)) if len(arc.states) > 1 for edge in ("rise", "fall") for point in SCREEN_POINTS]
IDS = [f"{corner}-{arc_name}-{edge}-{SLEWS[row]}ns-{LOADS[column]}pF" for corner, _, arc_name, edge, (row, column) in CASES]


@pytest.fixture(scope="module")
def screened(built):
    try:
        return read_screen(built(f"build/characterise/{SCREEN_FILE}"))
    except MeasurementError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def liberty(built):
    return {corner: built(f"build/lib/ling_{corner}.lib").read_text() for corner in CORNERS}


def arc_named(name, arc_name):
    (arc,) = [arc for arc in arcs.arcs(cell(name)) if arc.name == arc_name]
    return arc


@pytest.mark.parametrize("corner, name, arc_name, edge, point", CASES, ids=IDS)
def test_every_sensitising_state_is_screened(screened, corner, name, arc_name, edge, point):
    arc = arc_named(name, arc_name)
    found = screened.get((name, corner, arc_name, edge_window(arc, edge), point), {})
    assert sorted(found) == sorted(arcs.when_text(state) for state in arc.states)


@pytest.mark.parametrize("corner, name, arc_name, edge, point", CASES, ids=IDS)
def test_the_table_carries_the_slowest_screened_state(screened, liberty, corner, name, arc_name, edge, point):
    arc = arc_named(name, arc_name)
    delays = screened[name, corner, arc_name, edge_window(arc, edge), point]
    worst = delays[slowest(delays)]
    table = table_entry(timing_group(liberty[corner], name, arc.pin), f"cell_{edge}", *point) * 1e-9
    assert abs(table - worst) <= max(TOLERANCE_PS * 1e-12, TOLERANCE_SHARE * worst), \
        f"table {table * 1e12:.1f} ps, slowest state {worst * 1e12:.1f} ps"


def test_only_ling_h_has_unate_arcs_of_several_states():
    # the other three cells have one sensitising state per unate arc, so they need no screen
    assert {case[1] for case in CASES} == {"ling_h_1"}


# The screen file

def screen_document(**changes):
    row = {"cell": "ling_h_1", "corner": "typ_1p20V_25C", "arc": "A0->H_N", "window": "r",
           "slew": SLEWS[4], "load": LOADS[0], "state": "B0&!A1&B1&!A2&B2&!A3&!B3", "delay": 2e-10}
    row.update(changes)
    return {"points": screen_points(), "rows": [row]}


def test_a_screen_file_reads_back(tmp_path):
    path = tmp_path / SCREEN_FILE
    path.write_text(json.dumps(screen_document()))
    assert read_screen(path) == {("ling_h_1", "typ_1p20V_25C", "A0->H_N", "r", (4, 0)):
                                 {"B0&!A1&B1&!A2&B2&!A3&!B3": 2e-10}}


@pytest.mark.parametrize("text", [
    None,
    "{",
    json.dumps({**screen_document(), "points": screen_points()[:2]}),
    json.dumps({**screen_document(), "rows": []}),
    json.dumps(screen_document(window="x")),
    json.dumps(screen_document(load=LOADS[1])),
    json.dumps(screen_document(delay="fast")),
    json.dumps(screen_document(delay=-1e-12)),
    json.dumps(screen_document(delay=1.01e-7)),
    json.dumps({"points": screen_points(), "rows": [{"cell": "ling_h_1"}]}),
], ids=["missing", "garbled", "other points", "no rows", "no window", "unscreened point", "text delay",
        "negative delay", "delay past 100 ns", "short row"])
def test_a_missing_or_garbled_screen_file_fails(tmp_path, text):
    path = tmp_path / SCREEN_FILE
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError):
        read_screen(path)
