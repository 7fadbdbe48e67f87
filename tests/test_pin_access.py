import hashlib

import pytest

from flow import pin_access
from flow.pin_access import PinAccessError
from ling.checks import covered
from ling.library import cell
from ling.rules import rules

# one master, ling_test_1, with an input bar on track 1 and an output bar on track 3
RECORDS = """units 1000
orientation {orientation}
track Metal1 Y 0 40 420
track Metal2 X 0 100 480
track Metal2 Y 0 40 420
instance left sg13g2_inv_1 {orientation} 960 0 0
instance cell ling_test_1 {orientation} 1440 0 1
master sg13g2_inv_1 480 3780
master ling_test_1 1920 3780
shape sg13g2_inv_1 A Metal1 100 1500 580 2200
shape ling_test_1 A Metal1 370 1330 590 1890
shape ling_test_1 Y Metal1 1330 1070 1550 2330
{points}end {count}
"""


def records(points, orientation="R0"):
    lines = "".join(f"point {line}\n" for line in points)
    return RECORDS.format(orientation=orientation, points=lines, count=len(points))


def counted(points, orientation="R0"):
    return counted_text(records(points, orientation))


def counted_text(text):
    return pin_access.count([pin_access.read_records(text)])


KIT_POINT = "sg13g2_inv_1 A 480 1680 Metal1 1"


# reading OpenROAD's list

def test_a_whole_list_is_read():
    found = pin_access.read_records(records([KIT_POINT, "ling_test_1 A 480 1680 Metal1 1"]))
    assert found.units == 1000 and len(found.instances) == 2 and len(found.points) == 2


@pytest.mark.parametrize("text", [
    "",
    records([KIT_POINT]).replace("end 1\n", ""),
    records([KIT_POINT]).replace("end 1", "end 2"),
    records([KIT_POINT]).replace("point sg13g2_inv_1 A 480 1680 Metal1 1", "point sg13g2_inv_1 A 480 1680 Metal1"),
    records([KIT_POINT]).replace("units 1000", "units thousand"),
    records([KIT_POINT]) + "point sg13g2_inv_1 A 480 1680 Metal1 1\n",
    records([]),
], ids=["empty", "no end", "short count", "garbled point", "garbled units", "after end", "no points"])
def test_a_missing_cut_or_garbled_list_fails(text):
    with pytest.raises(PinAccessError):
        pin_access.read_records(text)


def test_an_instance_of_the_other_orientation_fails():
    text = records([KIT_POINT]).replace("instance cell ling_test_1 R0", "instance cell ling_test_1 MX")
    with pytest.raises(PinAccessError, match="MX"):
        pin_access.read_records(text)


def test_a_master_in_two_classes_fails():
    text = records([KIT_POINT]).replace("end 1", "instance other ling_test_1 R0 9000 0 2\nend 1")
    with pytest.raises(PinAccessError, match="classes"):
        counted_text(text)


def test_a_point_off_its_pin_fails():
    with pytest.raises(PinAccessError, match="no shape"):
        counted([KIT_POINT, "ling_test_1 A 480 2100 Metal1 1"])


def test_the_openroad_run_fails_without_a_database(tmp_path):
    with pytest.raises(PinAccessError, match="missing"):
        pin_access.measure(tmp_path / "none.odb", tmp_path / "report")


# counting

Count = pin_access.PinCount


def test_one_point_misses_and_two_pass():
    counts = counted([KIT_POINT, "ling_test_1 A 480 1680 Metal1 1",
                      "ling_test_1 Y 1440 1260 Metal1 1", "ling_test_1 Y 1440 1680 Metal1 1"])
    assert counts[("ling_test_1", "R0", "A")] == Count(1, 1, 1)
    assert counts[("ling_test_1", "R0", "Y")] == Count(2, 2, 1)
    ours = {key: value for key, value in counts.items() if key[0] == "ling_test_1"}
    assert pin_access.below(ours) == [(("ling_test_1", "R0", "A"), 1)]


def test_a_pin_without_points_counts_zero():
    counts = counted([KIT_POINT])
    assert counts[("ling_test_1", "R0", "A")] == Count(0, 0, 0)


def test_points_off_the_tracks_or_without_a_via_up_are_not_counted():
    counts = counted([KIT_POINT, "ling_test_1 A 480 1680 Metal1 1", "ling_test_1 A 485 1680 Metal1 1",
                      "ling_test_1 A 480 1475 Metal1 0"])
    assert counts[("ling_test_1", "R0", "A")] == Count(1, 1, 1)


@pytest.mark.parametrize("y, points", [(1675, 0), (1680, 1), (1685, 0)])
def test_a_point_5_nm_off_a_metal1_track_is_not_on_grid(y, points):
    counts = counted([KIT_POINT, f"ling_test_1 A 480 {y} Metal1 1"])
    assert counts[("ling_test_1", "R0", "A")] == Count(points, 1, points)


def test_two_points_on_one_metal2_track_reach_one_track():
    counts = counted([KIT_POINT, "ling_test_1 Y 1440 1260 Metal1 1", "ling_test_1 Y 1440 2100 Metal1 1",
                      "ling_test_1 Y 1440 1475 Metal1 1"])
    assert counts[("ling_test_1", "R0", "Y")] == Count(2, 3, 1)


def test_the_tracks_are_read_from_the_block_and_not_from_the_cell():
    # the whole block moved by half a Metal1 pitch: the same points are off the grid now
    text = records([KIT_POINT, "ling_test_1 A 480 1680 Metal1 1"]).replace(" 0 0\n", " 210 0\n").replace(
        " 0 1\n", " 210 1\n")
    assert counted_text(text)[("ling_test_1", "R0", "A")] == Count(0, 1, 0)
    moved = text.replace("track Metal1 Y 0 40 420", "track Metal1 Y 210 40 420")
    assert counted_text(moved)[("ling_test_1", "R0", "A")] == Count(1, 1, 1)


def test_a_point_past_the_last_track_is_not_on_grid():
    text = records([KIT_POINT, "ling_test_1 A 480 1680 Metal1 1"]).replace("track Metal1 Y 0 40 420",
                                                                          "track Metal1 Y 0 4 420")
    assert counted_text(text)[("ling_test_1", "R0", "A")] == Count(0, 1, 0)


@pytest.mark.parametrize("grid", ["track Metal1 Y 0 40 420\n", "track Metal2 X 0 100 480\n"])
def test_a_track_grid_missing_from_the_block_fails(grid):
    text = records([KIT_POINT, "ling_test_1 A 480 1680 Metal1 1"]).replace(grid, "")
    with pytest.raises(PinAccessError, match="no Metal"):
        counted_text(text)


@pytest.mark.parametrize("line", ["track Metal1 Y 0 40 0", "track Metal1 Z 0 40 420", "track Metal1 Y 0 forty 420"])
def test_a_garbled_track_record_fails(line):
    text = records([KIT_POINT]).replace("track Metal1 Y 0 40 420", line)
    with pytest.raises(PinAccessError):
        pin_access.read_records(text)


def test_instances_of_one_master_at_two_phases_fail():
    text = records([KIT_POINT, "ling_test_1 A 480 1680 Metal1 1"]).replace(
        "end 2", "instance other ling_test_1 R0 1440 210 1\nend 2")
    with pytest.raises(PinAccessError, match="phases"):
        counted_text(text)
    # the same phase a row higher is one class
    text = records([KIT_POINT, "ling_test_1 A 480 1680 Metal1 1"]).replace(
        "end 2", "instance other ling_test_1 R0 1440 3780 1\nend 2")
    assert counted_text(text)[("ling_test_1", "R0", "A")] == Count(1, 1, 1)


def test_a_point_listed_twice_counts_once():
    counts = counted([KIT_POINT, "ling_test_1 A 480 1680 Metal1 1", "ling_test_1 A 480 1680 Metal1 1"])
    assert counts[("ling_test_1", "R0", "A")] == Count(1, 1, 1)


def test_points_of_a_flipped_instance_lie_on_the_flipped_pin():
    # the input spans 1.89 to 2.45 um when flipped about the x axis
    counts = counted([KIT_POINT.replace("1680", "2100"), "ling_test_1 A 480 2100 Metal1 1"], "MX")
    assert counts[("ling_test_1", "MX", "A")] == Count(1, 1, 1)
    with pytest.raises(PinAccessError):
        counted([KIT_POINT.replace("1680", "2100"), "ling_test_1 A 480 1475 Metal1 1"], "MX")


@pytest.mark.parametrize("first, second", [(1, 3), (3, 1)])
def test_the_least_count_is_found_in_either_order(first, second):
    counts = {("a", "R0", "X"): Count(first, 5, 1), ("b", "R0", "X"): Count(second, 5, 1)}
    value, pins = pin_access.least(counts)
    assert value == 1
    assert pins == [("a", "R0", "X")] if first == 1 else [("b", "R0", "X")]


@pytest.mark.parametrize("first, second", [(2, 1), (1, 2)])
def test_the_least_track_count_is_found_in_either_order(first, second):
    counts = {("a", "R0", "X"): Count(4, 5, first), ("b", "R0", "X"): Count(4, 5, second)}
    assert pin_access.least(counts, "tracks") == (1, [("b", "R0", "X")] if first == 2 else [("a", "R0", "X")])


def test_no_pins_have_no_least_count():
    with pytest.raises(PinAccessError):
        pin_access.least({})


def test_points_by_pin_keeps_the_on_grid_points_only():
    # both points have x on a Metal2 track; only 1.68 um lies on a Metal1 track
    found = pin_access.read_records(records([KIT_POINT, "ling_test_1 A 480 1680 Metal1 1",
                                             "ling_test_1 A 480 1700 Metal1 1"]))
    assert pin_access.points_by_pin(found, "ling_test_1") == {"A": {(480, 1680)}, "Y": set()}


def test_kit_neighbours_are_the_abutting_kit_cells():
    found = pin_access.read_records(records([KIT_POINT]))
    assert pin_access.neighbours([found], {"ling_test_1"}) == {"sg13g2_inv_1"}
    found.instances[0] = ("left", "sg13g2_inv_1", "R0", 900, 0, 0)
    assert pin_access.neighbours([found], {"ling_test_1"}) == set()


# the count by geometry

BAR = {"A": [(370, 1330, 590, 1890)]}


def test_a_bar_of_0p56_um_has_four_points_by_geometry():
    # pad 0.29 um long: flush with either end, on the track at 1.68 um, and at the centre
    assert pin_access.geometric_points(1920, 3780, BAR, "R0", rules(), 1000)["A"] == {
        (480, 1475), (480, 1610), (480, 1680), (480, 1745)}
    assert pin_access.geometric_points(1920, 3780, BAR, "MX", rules(), 1000)["A"] == {
        (480, 2035), (480, 2100), (480, 2170), (480, 2305)}


def test_the_centre_of_a_bar_lies_on_the_manufacturing_grid():
    # a bar from 1.115 to 1.89 um has its centre at 1.5025 um; OpenROAD puts the via at 1.500
    points = pin_access.geometric_points(1920, 3780, {"A": [(370, 1115, 590, 1890)]}, "R0", rules(), 1000)["A"]
    assert (480, 1500) in points and (480, 1502) not in points


@pytest.mark.parametrize("top, points", [(1619, 0), (1620, 1)])
def test_a_bar_just_shorter_than_the_pad_has_no_point(top, points):
    pins = {"A": [(370, 1330, 590, top)]}
    assert len(pin_access.geometric_points(1920, 3780, pins, "R0", rules(), 1000)["A"]) == points


@pytest.mark.parametrize("gap, points", [(205, 0), (215, 1)])
def test_another_pin_within_the_metal2_spacing_takes_the_point(gap, points):
    # the Metal2 landing spans 0.38 to 0.58 um around the track at 0.48 um
    pins = {"A": [(370, 1330, 590, 1620)], "B": [(580 + gap, 1330, 800 + gap, 1620)]}
    assert len(pin_access.geometric_points(1920, 3780, pins, "R0", rules(), 1000)["A"]) == points


# a bar over two sites with a wire into it, as the LEF writes the merged polygon
SLABS = [(8035, 1550, 8295, 1600), (8495, 1570, 9265, 1600), (8035, 1600, 9265, 1760),
         (8035, 1760, 8295, 1810), (8495, 1760, 9265, 1790)]


def test_a_pad_across_the_slabs_of_one_polygon_counts():
    points = pin_access.geometric_points(9600, 3780, {"A": SLABS}, "R0", rules(), 1000)["A"]
    assert {(8640, 1680), (9120, 1680)} <= points


def test_a_pad_over_a_notch_between_slabs_does_not_count():
    notched = [box if box != (8495, 1760, 9265, 1790) else (8495, 1760, 9000, 1790) for box in SLABS]
    points = pin_access.geometric_points(9600, 3780, {"A": notched}, "R0", rules(), 1000)["A"]
    assert (8640, 1680) in points and (9120, 1680) not in points


@pytest.mark.parametrize("right, expected", [(9264, False), (9265, True)])
def test_a_box_is_covered_only_up_to_its_last_nanometre(right, expected):
    assert covered((8975, 1575, 9265, 1785), SLABS[:2] + [(8035, 1600, right, 1760)] + SLABS[3:]) \
        is expected


ONE_PIN_LEF = "MACRO x\n  SIZE 1.92 BY 3.78 ;\n  PIN A\n    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n" \
              "        RECT 0.37 1.33 0.59 1.89 ;\n    END\n  END A\nEND x\n"


def test_a_lef_pin_is_read_in_database_units():
    assert pin_access.lef_pins(ONE_PIN_LEF, "x", 1000) == (1920, 3780, BAR)


def test_a_lef_pin_mirrored_about_the_y_axis_keeps_its_points():
    # MY puts the bar at 1.33 to 1.55 um, around the Metal2 track at 1.44 um, only in a cell 1.92 um wide
    width, height, pins = pin_access.lef_pins(ONE_PIN_LEF, "x", 1000)
    assert pin_access.geometric_points(width, height, pins, "MY", rules(), 1000)["A"] == {
        (1440, 1475), (1440, 1610), (1440, 1680), (1440, 1745)}


def test_a_lef_pin_on_another_layer_fails():
    with pytest.raises(PinAccessError, match="Metal2"):
        pin_access.lef_pins(ONE_PIN_LEF.replace("Metal1", "Metal2"), "x", 1000)


GEOMETRIC = {"A": {(480, 1475), (480, 1680), (480, 1745)}, "Y": {(1440, 1260), (1440, 1680)}}


def test_equal_points_pass_the_cross_check():
    assert pin_access.cross_check(GEOMETRIC, GEOMETRIC) == []


def test_pins_swapped_between_the_counts_fail():
    swapped = {"A": GEOMETRIC["Y"], "Y": GEOMETRIC["A"]}
    assert len(pin_access.cross_check(GEOMETRIC, swapped)) == 2


@pytest.mark.parametrize("factor", [0.5, 2])
def test_half_or_twice_the_points_fail_the_cross_check(factor):
    measured = dict(GEOMETRIC)
    points = sorted(GEOMETRIC["Y"])
    measured["Y"] = set(points[:1]) if factor < 1 else set(points) | {(1440, 2100), (1440, 2520)}
    assert pin_access.cross_check(GEOMETRIC, measured)


@pytest.fixture(scope="module")
def both_counts(built, tmp_path_factory):
    """Points of ling_mand_1 in an orientation, by OpenROAD and by geometry, each counted once."""
    counted = {}

    def count(orientation):
        if orientation not in counted:
            odb = built(pin_access.ODB.relative_to(pin_access.ROOT))
            folder = tmp_path_factory.mktemp(orientation)
            found = pin_access.run_openroad(odb, orientation, pin_access.ALL_POINTS, folder, 1,
                                            masters=["ling_mand_1"])[0]
            measured = pin_access.points_by_pin(found, "ling_mand_1")
            lef = built("build/lef/ling_mand_1.lef").read_text()
            width, height, pins = pin_access.lef_pins(lef, "ling_mand_1", found.units)
            geometric = pin_access.geometric_points(width, height, pins, orientation, rules(), found.units)

            # the same on-grid test on both counts, with the tracks of the block
            on_grid = {pin: pin_access.classify(found, "ling_mand_1", {(x, y, "Metal1", True) for x, y in points})[0]
                       for pin, points in geometric.items()}
            assert sorted(measured) == sorted(pins)
            counted[orientation] = on_grid, measured
        return counted[orientation]
    return count


@pytest.mark.xfail(strict=True, reason="listed miss measure:pin-geometry-wires in signoff/pending")
@pytest.mark.parametrize("orientation", ["R0", "MX"])
def test_openroad_finds_what_geometry_finds_on_ling_mand_1(both_counts, orientation):
    on_grid, measured = both_counts(orientation)
    assert pin_access.cross_check(on_grid, measured) == []


@pytest.mark.parametrize("orientation", ["R0", "MX"])
def test_openroad_finds_what_geometry_finds_on_the_inputs_of_ling_mand_1(both_counts, orientation):
    on_grid, measured = both_counts(orientation)
    inputs = cell("ling_mand_1").inputs
    assert pin_access.cross_check({pin: on_grid[pin] for pin in inputs}, {pin: measured[pin] for pin in inputs}) == []


# the netlist that signoff hands the bench

NETLIST = "* extracted\n.subckt ling_test_1 Y A VDD VSS\nM1 Y A VSS VSS sg13_lv_nmos\n.ends\n"


def test_pins_equal_to_the_netlist_ports_pass():
    counts = counted([KIT_POINT])
    assert pin_access.check_ports(pin_access.netlist_ports(NETLIST), counts) == []


def test_a_port_missing_from_the_pins_fails():
    counts = counted([KIT_POINT])
    ports = pin_access.netlist_ports(NETLIST.replace("Y A VDD", "Y A B VDD"))
    assert pin_access.check_ports(ports, counts)


def test_a_netlist_of_another_cell_fails():
    counts = counted([KIT_POINT])
    assert pin_access.check_ports(pin_access.netlist_ports(NETLIST.replace("ling_test_1", "ling_other_1")), counts)


@pytest.mark.parametrize("text", ["", "* nothing\n", ".subckt\n"])
def test_a_netlist_without_a_subcircuit_fails(text):
    with pytest.raises(PinAccessError):
        pin_access.netlist_ports(text)


# the platform's track file

PLATFORM_TRACKS = """make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
"""


def test_the_platform_track_file_is_read():
    tracks = pin_access.read_track_file(PLATFORM_TRACKS)
    assert tracks[("Metal2", "X")] == (0.0, 0.42) and tracks[("Metal1", "Y")] == (0.0, 0.48)


@pytest.mark.parametrize("text", [
    PLATFORM_TRACKS + "make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48\n",
    PLATFORM_TRACKS.replace("make_tracks Metal2", "make_tracks Metal2 -stride 2"),
    PLATFORM_TRACKS.replace("make_tracks Metal2", "# make_tracks Metal2"),
    "",
], ids=["short line", "unknown option", "no Metal2", "empty"])
def test_a_garbled_or_partial_track_file_fails(text):
    with pytest.raises(PinAccessError):
        pin_access.read_track_file(text)


def test_the_platform_pitches_meet_the_site_at_seven_phases_and_the_row_at_eight():
    plan = pin_access.shifts(pin_access.read_track_file(PLATFORM_TRACKS))
    assert len(plan) == 7 and {len(column) for column in plan} == {8}
    assert plan[1][0][1:] == (0.48, 0.0) and plan[0][7][1:] == (0.0, 26.46)
    # our own tracks, a whole number of pitches per site and per row, have one phase
    ours = pin_access.read_track_file(PLATFORM_TRACKS.replace("0.42", "0.48").replace(
        "-y_offset 0.0 -y_pitch 0.48\nmake_tracks Metal2", "-y_offset 0.0 -y_pitch 0.42\nmake_tracks Metal2"))
    assert len(pin_access.shifts(ours)) == 1 and len(pin_access.shifts(ours)[0]) == 1


@pytest.mark.parametrize("move, pitch, phases", [(480, 420, 7), (3780, 480, 8), (480, 480, 1), (3780, 420, 1)])
def test_phase_counts(move, pitch, phases):
    assert pin_access.phase_count(move, pitch) == phases


def test_no_phases_for_a_zero_pitch():
    with pytest.raises(PinAccessError):
        pin_access.phase_count(480, 0)


def platform_run(y, points, x=1620):
    text = records(points).replace("track Metal1 Y 0 40 420", "track Metal1 Y 0 40 480").replace(
        "track Metal2 X 0 100 480", "track Metal2 X 0 100 420")
    return pin_access.read_records(text.replace(" 1440 0 1\n", f" {x} {y} 1\n").replace(
        " 960 0 0\n", f" {x - 480} {y} 0\n"))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_best_over_phases_in_either_order(order):
    # A at x 2100 lies on a 0.42 um track, and at y 1440 on a 0.48 um track in the row at 0 only
    runs = [platform_run(0, [KIT_POINT, "ling_test_1 A 480 1440 Metal1 1"]),
            platform_run(3780, [KIT_POINT, "ling_test_1 A 480 1440 Metal1 1"])][::order]
    spreads = pin_access.spread(runs)
    assert spreads[("ling_test_1", "R0", "A")] == pin_access.Spread(0, 1, 0, 2)
    assert pin_access.phases_met(runs, "ling_test_1") == {(360, 0), (360, 420)}


@pytest.mark.parametrize("order", [1, -1])
def test_phases_with_two_points_are_counted_in_either_order(order):
    # Y at x 2940 lies on a 0.42 um track, at y 1440 and 1920 on 0.48 um tracks in the row at 0 only
    points = [KIT_POINT, "ling_test_1 Y 1440 1440 Metal1 1", "ling_test_1 Y 1440 1920 Metal1 1"]
    runs = [platform_run(0, points, 1500), platform_run(3780, points, 1500)][::order]
    assert pin_access.spread(runs)[("ling_test_1", "R0", "Y")] == pin_access.Spread(0, 2, 1, 2)


def test_a_run_with_no_pin_has_no_spread():
    with pytest.raises(PinAccessError):
        pin_access.spread([])


def test_two_track_patterns_on_one_layer_have_no_single_phase():
    text = records([KIT_POINT]).replace("track Metal2 X 0 100 480", "track Metal2 X 0 100 480\ntrack Metal2 X 240 100 480")
    with pytest.raises(PinAccessError, match="patterns"):
        pin_access.phases_met([pin_access.read_records(text)], "ling_test_1")


def test_the_platform_sweep_fails_without_a_database(tmp_path):
    with pytest.raises(PinAccessError, match="missing"):
        pin_access.measure_platform(tmp_path / "none.odb", tmp_path / "tracks.tcl", tmp_path, ["ling_test_1"])


# report

def test_library_masters_are_the_ling_instances():
    found = pin_access.read_records(records([KIT_POINT]))
    assert pin_access.library_masters([found]) == {"ling_test_1"}
    assert pin_access.library_masters([]) == set()


@pytest.mark.parametrize("more, fails", [(-1, False), (0, True)], ids=["one short of the limit", "at the limit"])
def test_the_largest_set_of_a_pin_decides_whether_the_full_set_may_be_cut_short(more, fails):
    # A holds ALL_POINTS + more points, the kit pin one and Y none
    size = pin_access.ALL_POINTS + more
    runs = [pin_access.read_records(records([KIT_POINT] + [f"ling_test_1 A 480 {1330 + offset} Metal1 1"
                                                           for offset in range(size)]))]
    if fails:
        with pytest.raises(PinAccessError, match=f"a pin has {size} points"):
            pin_access.check_full_set(runs)
    else:
        pin_access.check_full_set(runs)


def test_the_table_holds_library_and_kit_rows_only():
    counts = counted([KIT_POINT, "ling_test_1 A 480 1680 Metal1 1"])
    counts[("sg13g2_fill_1", "R0", "Z")] = Count(9, 9, 9)
    text = pin_access.table(counts, counts, {"ling_test_1"}, {"sg13g2_inv_1"})
    rows = [line for line in text.splitlines() if line.startswith("| ling") or line.startswith("| sg13g2")]
    assert rows == ["| ling_test_1 | A | R0 | 1 | 1 | 1 | 1 |", "| ling_test_1 | Y | R0 | 0 | 0 | 0 | 0 |",
                    "| sg13g2_inv_1 | A | R0 | 1 | 1 | 1 | 1 |"]


def test_measure_fails_without_a_block(tmp_path, capsys):
    assert pin_access.main(["measure", str(tmp_path / "none.odb"), "--report", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "result.txt").exists()


# the result that the block step writes and the bench reads

FIGURES = [KIT_POINT, "ling_test_1 A 480 1680 Metal1 1", "ling_test_1 Y 1440 1260 Metal1 1",
           "ling_test_1 Y 1440 1680 Metal1 1"]


@pytest.fixture
def block(tmp_path, monkeypatch):
    """A database and its result, written by the measure command with OpenROAD's count replaced."""
    counts = counted(FIGURES)
    monkeypatch.setattr(pin_access, "measure", lambda *_: (counts, counts, {"ling_test_1"}, {"sg13g2_inv_1"}))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    odb = tmp_path / "block.odb"
    odb.write_bytes(b"routed block")
    assert pin_access.main(["measure", str(odb), "--report", str(tmp_path)]) == 0
    return odb, tmp_path / "result.txt"


def check(block, *more):
    odb, result = block
    return pin_access.main(["check", str(odb), "--result", str(result), *more])


def test_the_result_is_written_and_read_back(block):
    odb, result = block
    found = pin_access.read_result(result.read_text())
    assert found.digest == hashlib.sha256(b"routed block").hexdigest()
    assert found.full == counted(FIGURES)
    assert found.default[("ling_test_1", "R0", "Y")] == 2
    assert found.library == {"ling_test_1"} and found.kit == {"sg13g2_inv_1"}
    assert "- ling_test_1 A R0: 1 point" in (result.parent / "report.md").read_text()


def test_a_matching_digest_prints_the_figures_and_passes(block, capsys):
    assert check(block) == 0
    printed = capsys.readouterr().out
    assert "least_points = 1\n" in printed and "least_tracks = 1\n" in printed and "pins_below_two = 1\n" in printed
    assert "least_points_default = 1\n" in printed and "kit_least_points = 1\n" in printed
    assert "below two: ling_test_1 A R0: 1 point" in printed
    assert ("pin ling_test_1 Y R0: 2 on-grid, 2 with x on a Metal2 track, 1 Metal2 tracks, "
            "2 on-grid in the default run") in printed


def test_a_missing_result_fails(block, capsys):
    block[1].unlink()
    assert check(block) == 1
    assert "missing" in capsys.readouterr().err


def test_a_stale_digest_fails(block, capsys):
    block[0].write_bytes(b"routed again")
    assert check(block) == 1
    assert "stale" in capsys.readouterr().err


@pytest.mark.parametrize("old, new", [
    ("end 3", "end 3\nnote counted twice"),
    ("pin library ling_test_1 R0 A 1 1 1 1", "pin library ling_test_1 R0 A 1 1 1"),
    ("pin kit sg13g2_inv_1 R0 A 1 1 1 1", "pin kit sg13g2_inv_1 R0 A one 1 1 1"),
    ("digest ", "digest_sha256 "),
    ("end 3\n", ""),
    ("end 3", "end 4"),
], ids=["unparsed line", "missing field", "garbled field", "no digest", "no end", "cut short"])
def test_a_garbled_or_incomplete_result_fails(block, capsys, old, new):
    result = block[1]
    text = result.read_text()
    assert old in text
    result.write_text(text.replace(old, new))
    assert check(block) == 1
    assert f"{result}:" in capsys.readouterr().err


def test_a_result_without_kit_pins_fails():
    counts = counted(FIGURES)
    lines = pin_access.result_lines("0" * 64, counts, counts, {"ling_test_1"}, set())
    with pytest.raises(PinAccessError, match="no kit pin"):
        pin_access.read_result("\n".join(lines))


def test_a_netlist_of_other_ports_fails(block, tmp_path, capsys):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST.replace("Y A VDD", "Y A B VDD"))
    assert check(block, "--netlist", str(netlist)) == 1
    assert "differ" in capsys.readouterr().err
    netlist.write_text(NETLIST)
    assert check(block, "--netlist", str(netlist)) == 0


def test_the_platform_table_sets_each_spread_beside_the_block_count():
    spreads = {("ling_test_1", "R0", "A"): pin_access.Spread(0, 2, 3, 56),
               ("sg13g2_inv_1", "R0", "A"): pin_access.Spread(0, 1, 0, 56),
               ("sg13g2_fill_1", "R0", "Z"): pin_access.Spread(9, 9, 56, 56)}
    text = pin_access.platform_table(spreads, {"ling_test_1"}, {"sg13g2_inv_1"},
                                     {("ling_test_1", "R0", "A"): Count(1, 5, 1)})
    rows = [line for line in text.splitlines() if line.startswith("| ling") or line.startswith("| sg13g2")]
    assert rows == ["| ling_test_1 | A | R0 | 0 | 2 | 3 of 56 | 1 |",
                    "| sg13g2_inv_1 | A | R0 | 0 | 1 | 0 of 56 | not counted |"]
