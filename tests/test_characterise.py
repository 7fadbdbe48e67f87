import re
import shutil
import subprocess

import pytest

from ling import characterise
from ling.characterise import (CORNERS, LOADS, SLEWS, Bench, Characteriser, Job, MeasurementError, Result,
                               internal_energy, parse_measures, slowest, specification)
from ling.cell import Cell
from ling.kit import stdcell_folder
from ling.library import cell
from ling.network import Stage, parallel, series
from liberty_text import cell_group, table_entry

TYPICAL = CORNERS["typ_1p20V_25C"]


def test_missing_measures_fail():
    with pytest.raises(MeasurementError, match="charge_fall"):
        parse_measures("charge_rise = -1e-15\n", ["charge_rise", "charge_fall"])


def test_garbled_measures_fail():
    with pytest.raises(MeasurementError):
        parse_measures("charge_rise = failed\ncharge_fall = 1.2.3\n", ["charge_rise", "charge_fall"])


def test_an_empty_ngspice_result_fails():
    with pytest.raises(MeasurementError, match="printed no"):
        parse_measures("", ["d0_0r"])


def test_ports_that_differ_from_the_cell_fail(tmp_path):
    netlist = tmp_path / "ling_mand_1.spice"
    netlist.write_text(".subckt ling_mand_1 Y A VDD VSS\n.ends\n")
    with pytest.raises(MeasurementError, match="ports"):
        Bench(cell("ling_mand_1"), TYPICAL, netlist, "A")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        Characteriser([cell("ling_mand_1")], ["typ_1p20V_25C"], tmp_path, tmp_path / "work", 1).run()


def test_a_wrong_kit_name_fails(root):
    with pytest.raises(MeasurementError, match="nokit"):
        characterise.model_lines(TYPICAL, "nokit")
    with pytest.raises(MeasurementError, match="nokit"):
        characterise.spiceinit("nokit")
    bench = Bench(cell("ling_mand_1"), TYPICAL, root / "build/extracted/ling_mand_1.spice", "A", kit="nokit")
    with pytest.raises(MeasurementError, match="nokit"):
        bench.deck([Job((("B_N", 0), ("C_N", 0), ("D_N", 0), ("E_N", 0)), 0.06, 0.001, 1.0)])


def test_the_corners_are_the_specification_s(root):
    kit, corners = specification(root / "signoff/ling.limits.toml")
    assert kit == "ihp-sg13g2"
    assert corners["typ_1p20V_25C"] == characterise.Corner("typ_1p20V_25C", "tt", 1.2, 25)
    assert corners["slow_1p08V_125C"] == characterise.Corner("slow_1p08V_125C", "ss", 1.08, 125, "wcs", "wcs")


@pytest.mark.parametrize("text", [None, "kit = \n", "kit = \"ihp-sg13g2\"\n", "kit = \"x\"\n[[corner]]\nname = \"t\"\n"],
                         ids=["missing", "garbled", "no corner", "corner without process"])
def test_an_unreadable_limits_file_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError):
        specification(path)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_the_slowest_state_is_picked_in_either_order(order):
    delays = {"fast": 100e-12, "slow": 130e-12}
    assert slowest({name: delays[name] for name in order}) == "slow"


def test_no_state_to_pick_fails():
    with pytest.raises(MeasurementError):
        slowest({})


def test_internal_energy_by_hand():
    # Y rises and Z falls in the window: 10 fJ from VDD, less C V^2 of Y, shared by two outputs
    result = Result(levels={"r": {"Y": 1, "Z": 0}, "f": {"Y": 0, "Z": 1}}, energy={"r": 10e-15, "f": 3e-15})
    assert internal_energy(result, "r", 2e-15, 1.2) == pytest.approx((10e-15 - 2e-15 * 1.44) / 2)
    assert internal_energy(result, "f", 2e-15, 1.2) == pytest.approx((3e-15 - 2e-15 * 1.44) / 2)


def test_internal_energy_with_no_output_switching_fails():
    result = Result(levels={"r": {"Y": 1}, "f": {"Y": 1}}, energy={"r": 1e-15, "f": 1e-15})
    with pytest.raises(MeasurementError):
        internal_energy(result, "r", 1e-15, 1.2)


def fake_values(number, bench, job, start_r, end_r, start_f, end_f):
    values = {}
    for index, _ in enumerate(bench.outputs):
        values.update({f"b{number}_{index}r": start_r, f"a{number}_{index}r": end_r,
                       f"b{number}_{index}f": start_f, f"a{number}_{index}f": end_f,
                       f"d{number}_{index}r": 50e-12, f"d{number}_{index}f": 60e-12,
                       f"s{number}_{index}r": 40e-12, f"s{number}_{index}f": 45e-12})
    for window in "rf":
        values[f"e{number}{window}"] = -1e-15
        for index, _ in enumerate(bench.moved):
            values[f"q{number}_{index}{window}"] = -1e-15 if window == "r" else 1e-15
    return values


def mand_bench(root):
    return Bench(cell("ling_mand_1"), TYPICAL, root / "build/extracted/ling_mand_1.spice", "A")


def judge(bench, job, *levels, drop=()):
    values = fake_values(0, bench, job, *levels)
    text = "\n".join(f"{name} = {value}" for name, value in values.items() if name not in drop)
    return bench.result(0, job, text, list(values))


def test_an_output_that_starts_at_the_wrong_rail_fails(root):
    # A rises with the _N inputs low, so Y starts low and ends high
    bench = mand_bench(root)
    job = Job((("B_N", 0), ("C_N", 0), ("D_N", 0), ("E_N", 0)), 0.06, 0.001, 1.0)
    assert judge(bench, job, 0.0, 1.2, 1.2, 0.0) is not None
    with pytest.raises(MeasurementError, match="starts at"):
        judge(bench, job, 1.2, 0.0, 0.0, 1.2, drop=("d0_0r", "d0_0f"))


def test_an_output_just_short_of_its_rail_has_not_settled(root):
    bench = mand_bench(root)
    job = Job((("B_N", 0), ("C_N", 0), ("D_N", 0), ("E_N", 0)), 0.06, 0.001, 1.0)
    short = 1.2 * (1 - characterise.SETTLED) - 0.001
    assert judge(bench, job, 0.0, short, 1.2, 0.0, drop=("d0_0r",)) is None
    assert judge(bench, job, 0.0, short + 0.002, 1.2, 0.0) is not None


def test_a_missing_delay_of_a_settled_output_fails(root):
    bench = mand_bench(root)
    job = Job((("B_N", 0), ("C_N", 0), ("D_N", 0), ("E_N", 0)), 0.06, 0.001, 1.0)
    with pytest.raises(MeasurementError, match="s0_0f"):
        judge(bench, job, 0.0, 1.2, 1.2, 0.0, drop=("s0_0f",))


def test_an_output_that_never_settles_fails_after_the_tries(root, monkeypatch, tmp_path):
    bench = mand_bench(root)
    job = Job((("B_N", 0), ("C_N", 0), ("D_N", 0), ("E_N", 0)), 0.06, 0.001)
    decks = []

    def never(deck, folder, kit):
        decks.append(deck)
        return "\n".join(f"{name} = {value}" for name, value in fake_values(0, bench, job, 0.0, 0.6, 1.2, 0.0).items())

    monkeypatch.setattr(characterise, "run_ngspice", never)
    with pytest.raises(MeasurementError, match="not settled"):
        bench.run([job], tmp_path)
    assert len(decks) == characterise.SETTLE_TRIES
    stops = [float(re.search(r"^tran \S+ (\S+)n", deck, re.M).group(1)) for deck in decks]
    assert stops == sorted(stops) and stops[-1] > 4 * stops[0] - 1


def capacitance_tables(charge_rise, charge_fall):
    result = Result(levels={"r": {"Y": 1}, "f": {"Y": 0}}, charges={("A", "r"): charge_rise, ("A", "f"): charge_fall})
    return {("ling_test_1", TYPICAL.name, "A", ()): {characterise.CAPACITANCE_POINT: result}}


def test_capacitance_is_charge_over_swing(tmp_path):
    description = Cell(name="ling_test_1", inputs=["A"], outputs={"Y": "A"},
                       stages=[Stage("AN", pulldown="A", pullup="A"), Stage("Y", pulldown="AN", pullup="AN")],
                       nmos_width=0.74, pmos_width=1.12, rows=None)
    characteriser = Characteriser([description], [TYPICAL.name], tmp_path, tmp_path)
    found = characteriser._capacitance(description, TYPICAL, capacitance_tables(2.4e-15, -1.2e-15))
    assert found["A"] == (pytest.approx((2e-15, 2e-15)), pytest.approx((1e-15, 1e-15)))
    for charges in ((1.2e-12, -1e-15), (2.4e-15, 1e-15)):
        with pytest.raises(MeasurementError, match="not plausible"):
            characteriser._capacitance(description, TYPICAL, capacitance_tables(*charges))


@pytest.mark.parametrize("first, second", [(2.4e-15, 3.6e-15), (3.6e-15, 2.4e-15)])
def test_capacitance_takes_the_largest_side_state_in_either_order(tmp_path, first, second):
    description = Cell(name="ling_test_1", inputs=["A", "B"], outputs={"Y": "A&B"},
                       stages=[Stage("YN", pulldown=series("A", "B"), pullup=parallel("A", "B")),
                               Stage("Y", pulldown="YN", pullup="YN")],
                       nmos_width=0.74, pmos_width=1.12, rows=None)
    tables = {}
    for state, charge in (((("B", 0),), first), ((("B", 1),), second)):
        result = Result(levels={"r": {"Y": 1}, "f": {"Y": 0}},
                        charges={("A", "r"): charge, ("A", "f"): -charge})
        tables["ling_test_1", TYPICAL.name, "A", state] = {characterise.CAPACITANCE_POINT: result}
        tables["ling_test_1", TYPICAL.name, "B", state] = {characterise.CAPACITANCE_POINT: Result(
            levels={"r": {"Y": 1}, "f": {"Y": 0}}, charges={("B", "r"): 1.2e-15, ("B", "f"): -1.2e-15})}
    found = Characteriser([description], [TYPICAL.name], tmp_path, tmp_path)._capacitance(description, TYPICAL, tables)
    assert found["A"] == (pytest.approx((2e-15, 3e-15)), pytest.approx((2e-15, 3e-15)))


# The kit's inverter, extracted as signoff extracts ours

@pytest.fixture(scope="module")
def kit_inverter(tmp_path_factory, root):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the kit inverter cannot be extracted")
    folder = tmp_path_factory.mktemp("kit")
    subprocess.run(["signoff", "extract", "signoff/ling.toml", "sg13g2_inv_1", "--to", str(folder)],
                   cwd=root, check=True, capture_output=True)
    return folder / "sg13g2_inv_1.spice"


def kit_description(function):
    inverter = Cell(name="ling_inverter_check", inputs=["A"], outputs={"Y": function},
                    stages=[Stage("Y", pulldown="A", pullup="A")], nmos_width=0.74, pmos_width=1.12, rows=None)
    inverter.name = "sg13g2_inv_1"
    return inverter


def kit_group(corner):
    return cell_group((stdcell_folder() / f"lib/sg13g2_stdcell_{corner}.lib").read_text(), "sg13g2_inv_1")


def kit_table(corner, kind, row, column):
    return table_entry(kit_group(corner), kind, row, column)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_inverter_figures_match_the_kit(kit_inverter, tmp_path, corner):
    # A second source for delay, slew and capacitance: the kit's own Liberty
    # for sg13g2_inv_1, at its first slew and its fifth load. Rise and fall
    # differ there by a fifth, so a swapped edge shows.
    bench = Bench(kit_description("!A"), CORNERS[corner], kit_inverter, "A")
    (result,) = bench.run([Job((), 0.0186, 0.108)], tmp_path)
    assert result.delays["Y", "f"] * 1e9 == pytest.approx(kit_table(corner, "cell_rise", 0, 4), rel=0.1)
    assert result.delays["Y", "r"] * 1e9 == pytest.approx(kit_table(corner, "cell_fall", 0, 4), rel=0.1)
    assert result.slews["Y", "f"] * 1e9 == pytest.approx(kit_table(corner, "rise_transition", 0, 4), rel=0.1)
    assert result.slews["Y", "r"] * 1e9 == pytest.approx(kit_table(corner, "fall_transition", 0, 4), rel=0.1)
    expected = float(re.search(r"pin \(A\).*?capacitance : ([0-9.eE-]+);", kit_group(corner), re.S).group(1))
    assert result.charges["A", "r"] / CORNERS[corner].vdd * 1e12 == pytest.approx(expected, rel=0.2)


def test_a_netlist_whose_sense_is_swapped_fails(kit_inverter, tmp_path):
    # the inverter, described as a buffer
    bench = Bench(kit_description("A"), TYPICAL, kit_inverter, "A")
    with pytest.raises(MeasurementError, match="starts at"):
        bench.run([Job((), 0.06, 0.005)], tmp_path)


def test_the_step_keeps_delays_near_a_fine_step(root, tmp_path, monkeypatch):
    # A second simulation at a 1 ps step, at the four corners of the grid
    bench = Bench(cell("ling_pg_1"), TYPICAL, root / "build/extracted/ling_pg_1.spice", "A")
    jobs = [Job((("B", 0),), slew, load) for slew in (SLEWS[0], SLEWS[-1]) for load in (LOADS[0], LOADS[-1])]
    chosen = bench.run(jobs, tmp_path / "chosen")
    monkeypatch.setattr(Job, "step", lambda job: 0.001)
    fine = bench.run(jobs, tmp_path / "fine")
    for ours, reference in zip(chosen, fine):
        for key in reference.delays:
            assert abs(ours.delays[key] - reference.delays[key]) < 1.5e-12
            assert abs(ours.slews[key] - reference.slews[key]) < 2e-12


@pytest.mark.parametrize("printed, message", [("", "printed no"), ("leak0 = -1e-12\nleak1 = 1e-10\n", "not plausible")],
                         ids=["missing", "negative"])
def test_a_missing_or_negative_leakage_fails(root, monkeypatch, tmp_path, printed, message):
    description = Cell(name="ling_test_1", inputs=["A"], outputs={"Y": "!A"},
                       stages=[Stage("Y", pulldown="A", pullup="A")], nmos_width=0.74, pmos_width=1.12, rows=None)
    netlist = tmp_path / "ling_test_1.spice"
    netlist.write_text(".subckt ling_test_1 Y A VDD VSS\n.ends\n")
    monkeypatch.setattr(characterise, "run_ngspice", lambda deck, folder, kit: printed)
    with pytest.raises(MeasurementError, match=message):
        characterise.leakage(description, TYPICAL, netlist, tmp_path / "work")


def test_leakage_gives_every_state_its_when(root, monkeypatch, tmp_path):
    description = Cell(name="ling_test_1", inputs=["A"], outputs={"Y": "!A"},
                       stages=[Stage("Y", pulldown="A", pullup="A")], nmos_width=0.74, pmos_width=1.12, rows=None)
    netlist = tmp_path / "ling_test_1.spice"
    netlist.write_text(".subckt ling_test_1 Y A VDD VSS\n.ends\n")
    monkeypatch.setattr(characterise, "run_ngspice", lambda deck, folder, kit: "leak0 = 2e-10\nleak1 = 4e-10\n")
    assert characterise.leakage(description, TYPICAL, netlist, tmp_path / "work") == [("!A", 2e-10), ("A", 4e-10)]
