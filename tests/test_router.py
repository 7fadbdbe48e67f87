import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from ling import router, template
from ling.kit import stdcell_folder
from ling.layout import CellLayout, Rows, free_column
from ling.library import cell
from ling.network import DescriptionError
from ling.router import Collision, Grid, Net, Resource, Router, RouteError, Terminal, check_spacing

ROOT = Path(__file__).resolve().parent.parent
ROUTED = ["ling_mand_1", "ling_pg_1"]


def routed(name):
    description = cell(name)
    return CellLayout(name, description.rows, description.nmos_width, description.pmos_width,
                      pins=description.inputs + list(description.outputs))


@pytest.fixture(scope="module")
def layouts():
    return {name: routed(name) for name in ROUTED}


def technology_pitch(layer):
    text = (stdcell_folder() / "lef/sg13g2_tech.lef").read_text()
    found = re.search(rf"^LAYER {layer}\s*$(.*?)^END {layer}", text, re.M | re.S)
    return float(re.search(r"PITCH\s+([0-9.]+) ;", found.group(1)).group(1))


# the grid

def test_the_tracks_are_on_the_technology_lef_s_metal1_pitch(layouts):
    pitch = router.nm(technology_pitch("Metal1"))
    assert router.nm(template.HEIGHT) % pitch == 0
    for layout in layouts.values():
        grid = Grid(layout, layout.pins)
        assert all(y % pitch == 0 for y in grid.metal_y)
        assert grid.metal_y[0] == 0 and grid.metal_y[-1] == router.nm(template.HEIGHT)


def fits(box, x, y, half_x, half_y):
    return box[0] <= x - half_x and x + half_x <= box[2] and box[1] <= y - half_y and y + half_y <= box[3]


def test_pins_hold_via1_pads_at_two_track_crossings(layouts):
    site = router.nm(template.SITE_WIDTH)
    pitch = router.nm(template.METAL1_PITCH)
    rules = next(iter(layouts.values())).rules
    side = router.nm(rules.via1_size / 2 + rules.via1_enclosure)
    end = router.nm(rules.via1_size / 2 + rules.via1_endcap)
    for name, layout in layouts.items():
        for net, box in layout.routed.pins.items():
            points = [(x, y) for x in range(0, router.nm(layout.width) + 1, site)
                      for y in range(0, router.nm(template.HEIGHT) + 1, pitch)
                      if fits(box, x, y, side, end) or fits(box, x, y, end, side)]
            assert len(points) >= 2, (name, net, box)
            assert router.on_grid_points(box, layout.rules) == [(x // site, y // pitch) for x, y in points]


def test_a_pin_a_grid_step_short_of_its_second_pad_holds_one(layouts):
    rules = next(iter(layouts.values())).rules
    assert router.on_grid_points((335, 1570, 1105, 1790), rules) == [(1, 4), (2, 4)]
    assert router.on_grid_points((340, 1570, 1105, 1790), rules) == [(2, 4)]
    assert router.on_grid_points((370, 1535, 590, 2245), rules) == [(1, 4), (1, 5)]
    assert router.on_grid_points((370, 1535, 590, 2240), rules) == [(1, 4)]


def test_the_track_pitch_leaves_the_metal1_space_between_wires(layouts):
    rules = next(iter(layouts.values())).rules
    assert template.METAL1_PITCH - rules.metal1_width >= rules.metal1_space
    assert template.SITE_WIDTH - rules.metal1_width >= rules.metal1_space


def test_a_contact_off_its_track_still_covers_the_track_s_wire(layouts):
    rules = next(iter(layouts.values())).rules
    for layout in layouts.values():
        grid = Grid(layout, layout.pins)
        for (row, track), middle in grid.contact_at.items():
            pad = router.nm(rules.contact_size / 2 + rules.metal1_endcap)
            wire = router.nm(rules.metal1_width / 2)
            assert middle - pad <= track - wire and track + wire <= middle + pad


def test_the_routed_cells_carry_no_hand_routing():
    for name in ROUTED:
        assert cell(name).rows.routing is None, name


def test_the_cells_are_no_wider_than_by_hand(layouts):
    hand = {"ling_mand_1": 20, "ling_pg_1": 21}
    for name, layout in layouts.items():
        assert round(layout.width / template.SITE_WIDTH) <= hand[name], name


# spacing, one grid step either side

def spaced_grid(gap, layer="Metal1"):
    grid = Grid.__new__(Grid)
    grid.spaces = {"Metal1": 180, "GatPoly": 180, "Cont": 180}
    grid.resources = [Resource(0, "metal", (0, 0), ((layer, (0, 0, 160, 160)),), 1),
                      Resource(1, "metal", (0, 0), ((layer, (160 + gap, 0, 320 + gap, 160)),), 1)]
    return grid


def test_a_space_one_grid_step_too_close_is_a_conflict():
    assert spaced_grid(175).conflicts() == {0: {1}, 1: {0}}


def test_a_space_at_the_rule_is_no_conflict():
    assert spaced_grid(180).conflicts() == {0: set(), 1: set()}


def test_shapes_on_different_layers_never_conflict():
    grid = spaced_grid(0)
    grid.resources[1] = Resource(1, "poly", (0, 0), (("GatPoly", (0, 0, 160, 160)),), 1)
    assert grid.conflicts() == {0: set(), 1: set()}


def test_a_corner_is_measured_across_the_diagonal():
    # 130 nm each way is 184 nm across the corner, 125 each way is 177
    grid = Grid.__new__(Grid)
    grid.spaces = {"Metal1": 180}
    grid.resources = [Resource(0, "metal", (0, 0), (("Metal1", (0, 0, 100, 100)),), 1),
                      Resource(1, "metal", (0, 0), (("Metal1", (230, 230, 330, 330)),), 1),
                      Resource(2, "metal", (0, 0), (("Metal1", (-225, -225, -125, -125)),), 1)]
    assert grid.conflicts() == {0: {2}, 1: set(), 2: {0}}


def test_the_final_check_refuses_two_nets_one_step_too_close():
    with pytest.raises(RouteError, match="closer than 180 nm"):
        check_spacing("ling_test_1", "Metal1", [("X", (0, 0, 160, 160)), ("Y", (335, 0, 495, 160))], 180)
    check_spacing("ling_test_1", "Metal1", [("X", (0, 0, 160, 160)), ("Y", (340, 0, 500, 160))], 180)
    check_spacing("ling_test_1", "Metal1", [("X", (0, 0, 160, 160)), ("X", (170, 0, 330, 160))], 180)


# negotiation on a graph small enough to read

class Small:
    """Sources and targets of two nets, a shared track and a detour."""

    def __init__(self, detour=10):
        self.layout = SimpleNamespace(name="ling_test_1")
        names = ["x_source", "x_target", "y_source", "y_target", "track", "detour"]
        costs = [0, 0, 0, 0, 1, detour]
        self.resources = [Resource(index, name, (index,), (), cost) for index, (name, cost) in
                          enumerate(zip(names, costs))]
        for end in range(4):
            self.join(end, 4)
        self.join(0, 5)
        self.join(5, 1)

    def join(self, first, second):
        self.resources[first].neighbours.append(second)
        self.resources[second].neighbours.append(first)

    def conflicts(self):
        return {resource.index: set() for resource in self.resources}


def small_nets():
    return [Net("X", [Terminal("X", "x source", (0,), False), Terminal("X", "x target", (1,), False)], set()),
            Net("Y", [Terminal("Y", "y source", (2,), False), Terminal("Y", "y target", (3,), False)], set())]


def test_two_nets_that_want_one_track_are_resolved_by_negotiation():
    nets = small_nets()
    iterations = Router(Small(), nets).route()
    assert iterations > 1
    assert nets[0].used == {0, 5, 1}
    assert nets[1].used == {2, 4, 3}


def test_the_first_iteration_puts_both_nets_on_the_track():
    nets = small_nets()
    with pytest.raises(Collision) as failure:
        Router(Small(), nets, iterations=1).route()
    assert "nets X, Y still collide" in str(failure.value)
    assert "track at (4,)" in str(failure.value)


def test_a_net_with_no_way_to_its_target_names_itself():
    grid = Small()
    grid.resources[1].neighbours.clear()
    grid.resources[4].neighbours.remove(1)
    grid.resources[5].neighbours.remove(1)
    with pytest.raises(Collision, match="net X cannot reach x target") as failure:
        Router(grid, small_nets()).route()
    assert failure.value.net == "X"


def test_a_blocked_resource_is_never_used():
    nets = small_nets()
    nets[0].blocked = {4}
    Router(Small(), nets).route()
    assert 4 not in nets[0].used


# cells and descriptions that cannot route

def test_a_garbled_column_string_fails():
    with pytest.raises(DescriptionError, match="columns"):
        CellLayout("ling_test_1", Rows(n="VSS A Y B", p="VDD A Y"), 0.74, 1.12, pins=["A", "Y"])


def test_a_gate_column_that_breaks_fails():
    with pytest.raises(DescriptionError, match="cannot break"):
        CellLayout("ling_test_1", Rows(n="VSS A|B Y", p="VDD A Y"), 0.74, 1.12, pins=["A", "Y"])


def test_a_pin_on_an_unknown_net_fails():
    with pytest.raises(RouteError, match="pin Q is on no gate and no diffusion"):
        CellLayout("ling_test_1", Rows(n="VSS A Y", p="VDD A Y"), 0.74, 1.12, pins=["A", "Y", "Q"])


def test_a_cell_that_does_not_route_names_its_net_and_draws_nothing(monkeypatch):
    # The inverter's two pins need a third site, which no free column may give here.
    monkeypatch.setattr(router, "FREE_COLUMNS", 0)
    with pytest.raises(RouteError, match=r"ling_test_1: net Y cannot reach N diffusion at column 2 after 4 pin "
                                         r"placements, with free columns after \[\]"):
        CellLayout("ling_test_1", Rows(n="VSS A Y", p="VDD A Y"), 0.74, 1.12, pins=["A", "Y"])


def test_a_cell_that_needs_a_free_column_gets_one_and_says_where():
    layout = CellLayout("ling_test_1", Rows(n="VSS A Y", p="VDD A Y"), 0.74, 1.12, pins=["A", "Y"])
    assert layout.added == [0]
    assert layout.rows.n.split() == ["VSS", "-", "VSS", "A", "Y"]


def test_a_free_column_repeats_the_right_half_of_a_broken_diffusion():
    rows = free_column(Rows(n="VSS A Y|VSS B Z", p="VDD A Y B Z"), 2)
    assert rows.n.split() == ["VSS", "A", "Y|VSS", "-", "VSS", "B", "Z"]
    assert rows.p.split() == ["VDD", "A", "Y", "-", "Y", "B", "Z"]


def test_a_node_between_two_devices_in_series_takes_no_contact():
    found = router.regions(CellLayout("ling_test_1", Rows(n="Y A n1 B VSS", p="VDD A Y|VDD B Y", routing=[]),
                                      0.74, 1.12).columns)
    assert [(region.row, region.net) for region in found] == [
        ("n", "Y"), ("n", "n1"), ("n", "VSS"), ("p", "VDD"), ("p", "Y"), ("p", "VDD"), ("p", "Y")]
    assert router.needs_contact(found, [], ["Y"]) == {0, 2, 3, 4, 5, 6}


# the same source draws the same layout

def shapes_of(path):
    layout = db.Layout()
    layout.read(str(path))
    found = {}
    for top in layout.top_cells():
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            found[top.name, info.layer, info.datatype] = sorted(str(shape) for shape in top.shapes(index).each())
    return found


def test_two_hash_seeds_draw_the_same_gds(tmp_path):
    outputs = []
    for seed in ("1", "2"):
        folder = tmp_path / seed
        environment = dict(os.environ, PYTHONHASHSEED=seed)
        subprocess.run([sys.executable, "-m", "ling.generate", "cells", *ROUTED, "--gds", str(folder / "gds"),
                        "--schematics", str(folder / "cells")], cwd=ROOT, env=environment, check=True,
                       capture_output=True)
        outputs.append({name: shapes_of(folder / "gds" / f"{name}.gds") for name in ROUTED})
    assert outputs[0] == outputs[1]
    assert all(outputs[0][name] for name in ROUTED)
