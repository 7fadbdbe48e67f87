import re
from collections import Counter
from pathlib import Path
from types import SimpleNamespace

import pytest

from flow.chain_block import (
    KIT_LEF, MINIMUM_ROW_SITES, BlockError, build, check, floorplan_make, library_masters, main, placement_tcl,
    read_def, read_lef, read_placement, verilog,
)
from ling.library import CELLS, cell as load_cell

SUPPLIES = ["VDD", "VSS"]


def fake(name, inputs, outputs, legal=None):
    return SimpleNamespace(name=name, inputs=inputs, outputs={pin: "" for pin in outputs}, legal=legal)


def masters_of(cells, widths=None):
    masters = {
        "sg13g2_buf_1": (4, ["A", "X", *SUPPLIES]),
        "sg13g2_inv_1": (3, ["Y", "A", *SUPPLIES]),
        "sg13g2_fill_2": (2, SUPPLIES),
    }
    for cell in cells:
        masters[cell.name] = ((widths or {}).get(cell.name, 10), [*cell.outputs, *cell.inputs, *SUPPLIES])
    return masters


PG = fake("ling_pg_1", ["A", "B"], ["G_N", "T_N", "P"])
SUMSEL = fake("ling_sumsel_1", ["E", "G", "T_N", "C", "C_N"], ["S"], legal="C ^ C_N")
DRIVER = fake("ling_drv_4", ["A"], ["Y"])


def outputs_of(cells):
    return {"sg13g2_buf_1": {"X"}, "sg13g2_inv_1": {"Y"}} | {cell.name: set(cell.outputs) for cell in cells}


def drivers(block, cells):
    """net -> number of output pins and input ports on it"""
    outputs = outputs_of(cells)
    count = Counter(block.inputs)
    for instance in block.instances:
        count.update(net for pin, net in instance.pins.items() if pin in outputs[instance.master])
    return count


# netlist

def test_every_library_cell_sits_in_an_r0_row_and_an_mx_row_between_kit_cells(root):
    cells = [load_cell(name) for name in sorted(CELLS)]
    masters = library_masters(root / "lef", KIT_LEF, cells)
    block = build(cells, masters)
    placed = {entry.instance: entry for entry in block.placements}
    for cell in cells:
        instances = [instance for instance in block.instances if instance.master == cell.name]
        assert sorted(placed[instance.name].orientation for instance in instances) == ["MX", "R0"]
        assert sorted(placed[instance.name].row % 2 for instance in instances) == [0, 1]
    for left, ling, right in block.triples:
        assert left.master.startswith("sg13g2_") and right.master.startswith("sg13g2_")
        assert placed[left.name].site + masters[left.master][0] == placed[ling.name].site
        assert placed[ling.name].site + masters[ling.master][0] == placed[right.name].site


def test_each_ling_pin_has_its_own_net_with_one_driver():
    block = build([PG, SUMSEL], masters_of([PG, SUMSEL]))
    count = drivers(block, [PG, SUMSEL])
    for instance in block.instances:
        if instance.master.startswith("ling_"):
            nets = list(instance.pins.values())
            assert len(set(nets)) == len(nets)
            assert all(count[net] == 1 for net in nets), instance.name
    assert all(count[net] == 1 for instance in block.instances for net in instance.pins.values())


def test_every_net_reaches_a_port_or_a_pin_that_reads_it():
    cells = [PG, SUMSEL, DRIVER]
    block = build(cells, masters_of(cells))
    outputs = outputs_of(cells)
    read = Counter(block.outputs)
    for instance in block.instances:
        read.update(net for pin, net in instance.pins.items() if pin not in outputs[instance.master])
    assert all(read[net] for instance in block.instances for net in instance.pins.values())


def test_the_complemented_carry_comes_from_an_inverter_on_the_true_one():
    block = build([SUMSEL], masters_of([SUMSEL]))
    for orientation in ("r0", "mx"):
        inverter = next(instance for instance in block.instances if instance.name == f"drive_sumsel_1_{orientation}_C_N")
        assert inverter.master == "sg13g2_inv_1"
        assert inverter.pins == {"A": f"sumsel_1_{orientation}_C", "Y": f"sumsel_1_{orientation}_C_N"}


def test_outputs_left_over_by_the_next_cell_become_ports():
    block = build([PG, DRIVER], masters_of([PG, DRIVER]))
    # pg_1_mx feeds drv_4_r0 its G_N alone
    assert {"pg_1_mx_T_N_out", "pg_1_mx_P_out", "pg_1_r0_P_out", "drv_4_mx_Y_out"} == set(block.outputs)
    assert block.inputs == ["pg_1_r0_A_in", "pg_1_r0_B_in"]


def test_a_cell_with_one_input_still_has_two_neighbours():
    block = build([DRIVER], masters_of([DRIVER]))
    for left, ling, right in block.triples:
        assert len({left.name, ling.name, right.name}) == 3


def test_the_widest_cell_sets_the_row_in_either_order():
    wide = fake("ling_wide_1", ["A"], ["Y"])
    for order in ([wide, DRIVER], [DRIVER, wide]):
        block = build(order, masters_of(order, {"ling_wide_1": 300, "ling_drv_4": 5}))
        assert block.row_sites >= 300 + 4 + 3
        assert all(entry.site >= 0 for entry in block.placements)


def test_a_small_library_keeps_the_platform_grid_width():
    assert build([DRIVER], masters_of([DRIVER])).row_sites == MINIMUM_ROW_SITES


def test_the_core_corner_sits_on_whole_sites_and_rows():
    block = build([PG], masters_of([PG]))
    text = floorplan_make(block, [PG])
    core = [float(value) for value in re.search(r"^export CORE_AREA = (.*)$", text, re.M).group(1).split()]
    assert core[0] / 0.48 == pytest.approx(round(core[0] / 0.48))
    assert core[1] / 3.78 == pytest.approx(round(core[1] / 3.78))
    assert (core[3] - core[1]) / 3.78 == pytest.approx(block.rows)
    assert (core[2] - core[0]) / 0.48 == pytest.approx(block.row_sites)


def test_the_netlist_names_every_instance_once():
    block = build([PG, SUMSEL], masters_of([PG, SUMSEL]))
    text = verilog(block)
    for instance in block.instances:
        assert text.count(f" {instance.name} (") == 1
    assert text.startswith("// ling_test_block") and text.endswith("endmodule\n")


# descriptions that cannot be wired

def test_a_cell_with_no_output_fails():
    cell = fake("ling_sink_1", ["A"], [])
    with pytest.raises(BlockError, match="no output"):
        build([cell], masters_of([cell]))


def test_a_cell_with_no_input_fails():
    cell = fake("ling_source_1", [], ["Y"])
    with pytest.raises(BlockError, match="no input"):
        build([cell], masters_of([cell]))


def test_a_legal_line_naming_an_unknown_pin_fails():
    cell = fake("ling_sumsel_1", ["E", "C", "C_N"], ["S"], legal="C ^ D_N")
    with pytest.raises(BlockError, match="D_N, which is no input"):
        build([cell], masters_of([cell]))


def test_a_legal_line_of_another_form_fails():
    cell = fake("ling_sumsel_1", ["E", "C", "C_N"], ["S"], legal="C | C_N")
    with pytest.raises(BlockError, match="only inputs paired by"):
        build([cell], masters_of([cell]))


def test_a_legal_line_pairing_an_input_twice_fails():
    cell = fake("ling_sum_1", ["A", "B", "C"], ["S"], legal="(A ^ B) & (B ^ C)")
    with pytest.raises(BlockError, match="pairs an input twice"):
        build([cell], masters_of([cell]))


def test_a_garbled_legal_line_fails():
    cell = fake("ling_sumsel_1", ["E", "C", "C_N"], ["S"], legal="C ^")
    with pytest.raises(BlockError, match="expected"):
        build([cell], masters_of([cell]))


@pytest.mark.parametrize("inputs, outputs", [(["A"], ["A"]), (["A", "A"], ["Y"])], ids=["input and output", "input twice"])
def test_a_cell_naming_a_pin_twice_fails(inputs, outputs):
    cell = fake("ling_twice_1", inputs, outputs)
    with pytest.raises(BlockError, match="names a pin twice"):
        build([cell], masters_of([cell]))


def test_a_pin_that_the_lef_lacks_fails():
    masters = masters_of([PG])
    masters["ling_pg_1"] = (10, ["G_N", "T_N", "A", "B", *SUPPLIES])
    with pytest.raises(BlockError, match="the LEF"):
        build([PG], masters)


def test_a_library_without_cells_fails():
    with pytest.raises(BlockError, match="the library has no cell"):
        build([], masters_of([]))


@pytest.mark.parametrize("master, pins", [("sg13g2_buf_1", None), ("sg13g2_inv_1", ["A", *SUPPLIES])],
                         ids=["no buffer", "inverter without Y"])
def test_a_kit_lef_without_the_chain_cells_fails(master, pins):
    masters = masters_of([PG])
    if pins is None:
        del masters[master]
    else:
        masters[master] = (3, pins)
    with pytest.raises(BlockError, match=f"the kit LEF has no {master} with pins"):
        build([PG], masters)


def test_a_cell_without_lef_fails():
    with pytest.raises(BlockError, match="no LEF of ling_pg_1"):
        build([PG], masters_of([]))


def test_a_missing_lef_file_fails(tmp_path):
    with pytest.raises(BlockError, match="missing"):
        library_masters(tmp_path, KIT_LEF, [PG])


def test_the_library_lefs_give_every_cell_its_width_and_pins(root):
    cells = [load_cell(name) for name in sorted(CELLS)]
    masters = library_masters(root / "lef", KIT_LEF, cells)
    assert masters["sg13g2_buf_1"] == (4, ["A", "X", *SUPPLIES])
    for cell in cells:
        size = re.search(r"SIZE ([0-9.]+) BY", (root / "lef" / f"{cell.name}.lef").read_text())
        assert masters[cell.name] == (round(float(size.group(1)) / 0.48), cell.pins)


def test_a_lef_of_part_of_a_site_fails():
    with pytest.raises(BlockError, match="no whole number of sites"):
        read_lef("MACRO ling_x_1\n  SIZE 1.50 BY 3.78 ;\n  PIN A\n  END A\nEND ling_x_1\n")


def test_a_lef_macro_without_size_fails():
    with pytest.raises(BlockError, match="ling_x_1 has no SIZE"):
        read_lef("MACRO ling_x_1\n  PIN A\n  END A\nEND ling_x_1\n")


def test_a_lef_without_macro_fails():
    with pytest.raises(BlockError, match="no MACRO"):
        read_lef("VERSION 5.8 ;\n")


# the routed block against its plan

def routed(block, masters, moved=None, turned=None, swapped=None):
    """A DEF of the block as planned, with one instance moved by some sites, turned, or given another master."""
    rows = [f"ROW ROW_{row} CoreSite 17760 {18900 + row * 3780} {'N' if row % 2 == 0 else 'FS'} DO {block.row_sites} BY 1 STEP 480 0 ;"
            for row in range(block.rows)]
    planned = {entry.instance: entry for entry in block.placements}
    components = []
    spare = 0
    for instance in block.instances:
        master = swapped[1] if swapped and swapped[0] == instance.name else instance.master
        if instance.name in planned:
            entry = planned[instance.name]
            site = entry.site + (moved[1] if moved and moved[0] == instance.name else 0)
            orientation = {"R0": "N", "MX": "FS"}[entry.orientation]
            if turned == instance.name:
                orientation = "FN"
            components.append(f"    - {instance.name} {master} + FIXED ( {17760 + site * 480} {18900 + entry.row * 3780} ) {orientation} ;")
        else:
            top = block.rows - 1
            components.append(f"    - {instance.name} {master} + PLACED ( {17760 + spare * 480} {18900 + top * 3780} ) FS ;")
            spare += masters[instance.master][0]
    return "\n".join(["VERSION 5.8 ;", "DESIGN ling_test_block ;", "UNITS DISTANCE MICRONS 1000 ;", *rows,
                      f"COMPONENTS {len(components)} ;", *components, "END COMPONENTS", "END DESIGN", ""])


@pytest.fixture
def planned():
    cells = [PG, SUMSEL]
    masters = masters_of(cells)
    block = build(cells, masters)
    return block, masters, cells, read_placement(placement_tcl(block))


def test_a_block_as_planned_passes(planned):
    block, masters, cells, placements = planned
    assert check(placements, routed(block, masters), masters, cells) == []


def test_an_instance_one_site_off_fails(planned):
    block, masters, cells, placements = planned
    for shift in (1, -1):
        problems = check(placements, routed(block, masters, moved=("pg_1_mx", shift)), masters, cells)
        assert any("pg_1_mx is at" in problem for problem in problems)


def test_an_instance_turned_in_its_row_fails(planned):
    block, masters, cells, placements = planned
    problems = check(placements, routed(block, masters, turned="sumsel_1_r0"), masters, cells)
    assert any("sumsel_1_r0 is MY in a R0 row" in problem for problem in problems)
    assert "ling_sumsel_1 has no instance in an R0 row between kit cells" in problems


def test_a_fill_cell_in_place_of_a_neighbour_fails(planned):
    block, masters, cells, placements = planned
    problems = check(placements, routed(block, masters, swapped=("load_pg_1_r0_G_N", "sg13g2_fill_2")), masters, cells)
    assert "pg_1_r0 has no kit cell abutting its right side" in problems


def test_a_missing_instance_fails(planned):
    block, masters, cells, placements = planned
    text = "\n".join(line for line in routed(block, masters).splitlines() if " drive_pg_1_r0_A " not in line)
    problems = check(placements, text, masters, cells)
    assert "drive_pg_1_r0_A is not in the block" in problems


def test_a_plan_past_the_last_row_fails(planned):
    block, masters, cells, placements = planned
    placements[0].row = block.rows
    problems = check(placements, routed(block, masters), masters, cells)
    assert f"{placements[0].instance}: row {block.rows} does not exist" in problems


def test_a_cut_off_def_fails(planned):
    block, masters, cells, placements = planned
    text = routed(block, masters)
    with pytest.raises(BlockError, match="cut off"):
        check(placements, text[: text.index("END COMPONENTS")], masters, cells)


def test_an_unplaced_component_fails(planned):
    block, masters, cells, placements = planned
    text = routed(block, masters).replace(" - pg_1_r0 ling_pg_1 + FIXED", " - pg_1_r0 ling_pg_1 + UNPLACED")
    with pytest.raises(BlockError, match="pg_1_r0 is not placed"):
        read_def(text)


def test_a_garbled_placement_file_fails():
    with pytest.raises(BlockError, match="cannot read placement entry"):
        read_placement("set block_placement {\n  {pg_1_r0 0 x R0}\n}\n")
    with pytest.raises(BlockError, match="cannot read placement entry"):
        read_placement("set block_placement {\n  {pg_1_r0 0 3 MY}\n}\n")
    with pytest.raises(BlockError, match="no block_placement"):
        read_placement("")


def test_an_empty_placement_list_fails():
    with pytest.raises(BlockError, match="places nothing"):
        read_placement("set block_placement {\n}\n")


@pytest.mark.parametrize("old, new, message", [
    ("CoreSite 17760 18900 N DO", "CoreSite 17760 18900 W DO", "a row has orientation W"),
    ("ROW ROW_0 ", "ROW ROW_X CoreSite 0 18900 N DO 9 BY 1 STEP 400 0 ;\nROW ROW_0 ",
     "the rows at y = 18900 differ in step or orientation"),
    ("ROW ROW_", "NOROW ROW_", "the DEF has no ROW"),
    ("COMPONENTS ", "PARTS ", "the DEF has no COMPONENTS"),
    ("END COMPONENTS", "    - lonely ;\nEND COMPONENTS", "cannot read component '- lonely'"),
    (" ) N ;", " ) W ;", "is not placed"),
], ids=["row orientation", "rows differ", "no row", "no components", "garbled component", "component orientation"])
def test_a_def_that_cannot_be_read_fails(planned, old, new, message):
    block, masters, _, _ = planned
    text = routed(block, masters)
    assert old in text
    with pytest.raises(BlockError, match=re.escape(message)):
        read_def(text.replace(old, new))


def test_an_instance_placed_but_not_fixed_fails(planned):
    block, masters, cells, placements = planned
    text = routed(block, masters).replace(" - pg_1_r0 ling_pg_1 + FIXED", " - pg_1_r0 ling_pg_1 + PLACED")
    assert "pg_1_r0 is PLACED, not fixed" in check(placements, text, masters, cells)


def test_a_component_of_a_master_without_lef_fails(planned):
    block, masters, cells, placements = planned
    problems = check(placements, routed(block, masters, swapped=("load_pg_1_r0_G_N", "sg13g2_other_1")), masters, cells)
    assert "load_pg_1_r0_G_N: no LEF of sg13g2_other_1" in problems


def test_the_platform_lef_holds_the_chain_cells():
    masters = read_lef(Path(KIT_LEF).read_text())
    assert masters["sg13g2_buf_1"][0] == 4 and masters["sg13g2_inv_1"][0] == 3


# command line

@pytest.fixture
def run(root, tmp_path):
    """The run folder, the arguments that name the committed LEFs and stand-in GDS files, and the real library."""
    gds = tmp_path / "gds"
    gds.mkdir()
    # write looks only for each GDS file
    for name in CELLS:
        (gds / f"{name}.gds").touch()
    folder = tmp_path / "block"
    cells = [load_cell(name) for name in sorted(CELLS)]
    masters = library_masters(root / "lef", KIT_LEF, cells)
    return folder, ["--lef", str(root / "lef"), "--gds", str(gds)], cells, masters


def write_run(run):
    """Write the run folder with main, and name a DEF beside its files."""
    folder, arguments, _, _ = run
    assert main(["write", str(folder), *arguments]) == 0
    return folder / "routed.def"


def test_write_returns_0_and_fills_the_run_folder(run):
    folder, arguments, _, _ = run
    assert main(["write", str(folder), *arguments]) == 0
    assert sorted(path.name for path in folder.iterdir()) == ["chain_block.mk", "chain_block.v", "placement.tcl"]


def test_write_without_a_cell_lef_returns_1(run, tmp_path, capsys):
    folder, arguments, _, _ = run
    assert main(["write", str(folder), *arguments, "--lef", str(tmp_path)]) == 1
    assert "ling_h_1.lef is missing" in capsys.readouterr().err
    assert not folder.exists()


def test_write_with_a_kit_lef_without_the_chain_cells_returns_1(run, tmp_path, capsys):
    folder, arguments, _, _ = run
    kit = tmp_path / "kit.lef"
    kit.write_text("MACRO sg13g2_fill_2\n  SIZE 0.96 BY 3.78 ;\nEND sg13g2_fill_2\n")
    assert main(["write", str(folder), *arguments, "--kit-lef", str(kit)]) == 1
    assert "the kit LEF has no sg13g2_buf_1 with pins A and X" in capsys.readouterr().err
    assert not folder.exists()


def test_write_without_a_gds_returns_1(run, tmp_path, capsys):
    folder, arguments, _, _ = run
    (tmp_path / "gds" / "ling_pg_1.gds").unlink()
    assert main(["write", str(folder), *arguments]) == 1
    assert "ling_pg_1.gds is missing" in capsys.readouterr().err


def test_check_of_a_block_as_planned_returns_0(run):
    folder, arguments, cells, masters = run
    def_path = write_run(run)
    def_path.write_text(routed(build(cells, masters), masters))
    assert main(["check", str(folder), *arguments, "--def", str(def_path)]) == 0


def test_check_of_a_moved_instance_returns_1(run, capsys):
    folder, arguments, cells, masters = run
    def_path = write_run(run)
    def_path.write_text(routed(build(cells, masters), masters, moved=("pg_1_r0", 1)))
    assert main(["check", str(folder), *arguments, "--def", str(def_path)]) == 1
    assert "pg_1_r0 is at" in capsys.readouterr().err


def test_check_without_the_def_returns_1(run, capsys):
    folder, arguments, _, _ = run
    def_path = write_run(run)
    assert main(["check", str(folder), *arguments, "--def", str(def_path)]) == 1
    assert main(["check", str(folder), *arguments]) == 1
    assert capsys.readouterr().err.count("no routed DEF") == 2


def test_check_without_a_cell_lef_returns_1(run, tmp_path, capsys):
    folder, arguments, cells, masters = run
    def_path = write_run(run)
    def_path.write_text(routed(build(cells, masters), masters))
    assert main(["check", str(folder), *arguments, "--def", str(def_path), "--lef", str(tmp_path)]) == 1
    assert "is missing" in capsys.readouterr().err
