import pytest

from ling.layout import CellLayout, Rows, contact, gate_contact, wire
from ling.network import DescriptionError


def two_inverters(n="VSS A Y - Z B VSS", p="VDD A Y - Z B VDD"):
    rows = Rows(n=n, p=p)
    rows.routing = [wire("Y", contact(2, "n_high"), contact(2, "p1")),
                    wire("Z", contact(4, "n_high"), contact(4, "p1"))]
    return CellLayout("ling_test_1", rows, 0.74, 1.12)


def strips(layout, band):
    return sorted(box for box in layout.shapes["Activ"] if box[1] == band[0])


def test_a_free_column_breaks_both_rows_and_has_no_gate():
    layout = two_inverters().draw()
    assert len(strips(layout, layout.n_band)) == 2
    assert len(strips(layout, layout.p_band)) == 2
    free = layout.x_of(3)
    assert not [box for box in layout.shapes["GatPoly"] if box[0] <= free <= box[2]]


def test_a_column_free_in_one_row_only_fails():
    with pytest.raises(DescriptionError, match="only a gate column"):
        two_inverters(p="VDD A Y C Z B VDD")


def test_a_diffusion_column_cannot_be_free():
    with pytest.raises(DescriptionError, match="only a gate column"):
        two_inverters(n="VSS A - . Z B VSS", p="VDD A - . Z B VDD")


def test_a_gate_contact_across_its_wire_is_wider_than_tall():
    rows = Rows(n="VSS A Y", p="VDD A Y")
    rows.routing = [wire("A", gate_contact(1, "m_low", across=True))]
    layout = CellLayout("ling_test_1", rows, 0.74, 1.12).draw()
    y = layout.tracks["m_low"]
    pads = [box for box in layout.shapes["Metal1"] if box[1] < y < box[3] and box[3] - box[1] < 0.5]
    assert pads
    left, bottom, right, top = pads[0]
    assert right - left > top - bottom
