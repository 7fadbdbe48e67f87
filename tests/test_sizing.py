import pytest

from ling.cell import INVERTER_NMOS_WIDTH, INVERTER_PMOS_WIDTH
from ling.checks import CheckError, check_sizing, sizing
from ling.library import CELLS, cell
from ling.network import DescriptionError, Stage, fet, parallel, resistance, series


@pytest.mark.parametrize("name", sorted(CELLS))
def test_library_cells_meet_the_sizing_rule(name):
    check_sizing(cell(name))


def test_ling_h_like_stack_needs_fingers():
    five = series(*[fet(gate, 3) for gate in "ABCDE"])
    assert resistance(five, 1.12) * INVERTER_PMOS_WIDTH <= 2.0
    single = series(*"ABCDE")
    assert resistance(single, 1.12) * INVERTER_PMOS_WIDTH > 2.0


class Sized:
    """A cell-like holder for one stage with given finger widths."""

    def __init__(self, pulldown, nmos_width, pullup=None, pmos_width=1.12):
        self.name = "sized"
        self.stages = [Stage("Y", pulldown=pulldown, pullup=pullup or fet("A", 2))]
        self.nmos_width = nmos_width
        self.pmos_width = pmos_width


def test_two_high_stack_at_the_limit_passes():
    check_sizing(Sized(series("A", "B"), INVERTER_NMOS_WIDTH))


def test_two_high_stack_just_past_the_limit_fails():
    with pytest.raises(CheckError, match="Y nmos"):
        check_sizing(Sized(series("A", "B"), INVERTER_NMOS_WIDTH - 0.005))


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_parallel_takes_the_weakest_branch_in_either_order(order):
    widths = {"A": 0.5, "B": 1.0}
    network = parallel(*[fet(gate, width=widths[gate]) for gate in order])
    assert resistance(network, None) == pytest.approx(2.0)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_series_adds_in_either_order(order):
    widths = {"A": 0.5, "B": 1.0}
    network = series(*[fet(gate, width=widths[gate]) for gate in order])
    assert resistance(network, None) == pytest.approx(3.0)


def test_worst_of_two_networks_is_reported_in_either_order():
    strong, weak = fet("A", 2), fet("B", 1)
    for pulldown in (parallel(strong, weak), parallel(weak, strong)):
        ratios = sizing(Sized(pulldown, INVERTER_NMOS_WIDTH))
        assert ratios[("Y", "nmos")] == pytest.approx(1.0)


def test_a_device_without_width_fails():
    with pytest.raises(DescriptionError):
        resistance(fet("A"), None)
