import pytest

from ling.layout import CellLayout, Rows, contact, wire
from ling.network import DescriptionError


def gapped(n):
    rows = Rows(n=n, p="VDD A Y B Z")
    rows.routing = [wire("Y", contact(2, "n_high"), contact(2, "p1"))]
    return CellLayout("ling_test_1", rows, 0.74, 1.12)


def test_an_empty_gate_between_two_nets_gives_two_strips():
    layout = gapped("VSS A Y . Z").draw()
    strips = sorted(box for box in layout.shapes["Activ"] if box[1] == layout.n_band[0])
    assert len(strips) == 2
    assert strips[1][0] - strips[0][2] >= layout.rules.activ_space - 1e-9


def test_one_net_across_an_empty_gate_stays_one_strip():
    layout = gapped("VSS A Y . Y").draw()
    strips = [box for box in layout.shapes["Activ"] if box[1] == layout.n_band[0]]
    assert len(strips) == 1


def test_a_row_that_starts_under_a_gate_fails():
    with pytest.raises(DescriptionError, match="starts inside a gate"):
        gapped(". A Y B Z").draw()
