import re
import shutil
import subprocess

import pytest

from ling import arcs, characterise
from ling.characterise import (CORNERS, LOADS, SLEWS, Bench, Characteriser, Job, MeasurementError, Result,
                               internal_energy, parse_measures, run_ngspice, slowest, specification)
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


def test_two_runs_into_one_folder_both_work(tmp_path):
    deck = "* divider\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    for _ in range(2):
        assert parse_measures(run_ngspice(deck, tmp_path / "run"), ["half"])["half"] == pytest.approx(0.6)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        Characteriser([cell("ling_mand_1")], ["typ_1p20V_25C"], tmp_path, tmp_path / "work", 1).run()


def test_a_wrong_kit_name_fails(built):
    with pytest.raises(MeasurementError, match="nokit"):
        characterise.model_lines(TYPICAL, "nokit")
    with pytest.raises(MeasurementError, match="nokit"):
        characterise.spiceinit("nokit")
    bench = Bench(cell("ling_mand_1"), TYPICAL, built("build/extracted/ling_mand_1.spice"), "A", kit="nokit")
    with pytest.raises(MeasurementError, match="nokit"):
        characterise.joint_deck([(bench, Job((("B_N", 0), ("C_N", 0), ("D_N", 0), ("E_N", 0)), 0.06, 0.001, 1.0))])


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
        values[f"l{number}{window}"] = -2e-10
        values[f"z{number}{window}"] = 5e-10
        for index, _ in enumerate(bench.moved):
            values[f"q{number}_{index}{window}"] = -1e-15 if window == "r" else 1e-15
    return values


def mand_bench(built):
    return Bench(cell("ling_mand_1"), TYPICAL, built("build/extracted/ling_mand_1.spice"), "A")


def judge(bench, job, *levels, drop=(), changes=None):
    values = {**fake_values(0, bench, job, *levels), **(changes or {})}
    names = [name for name in values if name[-1] in job.windows]
    text = "\n".join(f"{name} = {value}" for name, value in values.items() if name not in drop)
    return bench.result(0, job, text, names)


MAND_STATE = (("B_N", 0), ("C_N", 0), ("D_N", 0), ("E_N", 0))


def test_energy_is_the_charge_to_the_settled_end_less_leakage(built):
    # 1 fC from VDD in 0.5 ns, of which 0.2 nA leaks: (1e-15 - 2e-10 * 5e-10) C times 1.2 V
    result = judge(mand_bench(built), Job(MAND_STATE, 0.06, 0.001, 1.0), 0.0, 1.2, 1.2, 0.0)
    assert result.energy["r"] == pytest.approx((1e-15 - 1e-19) * 1.2)
    assert result.settled == {"r": 5e-10, "f": 5e-10}


def test_a_job_of_one_window_has_figures_of_that_window_only(built):
    result = judge(mand_bench(built), Job(MAND_STATE, 0.06, 0.001, 1.0, windows="f"), 0.0, 1.2, 1.2, 0.0)
    assert set(result.delays) == {("Y", "f")} and set(result.energy) == {"f"}
    assert set(result.charges) == {("A", "f")}


@pytest.mark.parametrize("settled", [0.0, -1e-10, 2e-6], ids=["zero", "negative", "too long"])
def test_an_implausible_settling_time_fails(built, settled):
    with pytest.raises(MeasurementError, match="settling"):
        judge(mand_bench(built), Job(MAND_STATE, 0.06, 0.001, 1.0), 0.0, 1.2, 1.2, 0.0,
              changes={"z0r": settled})


def test_the_window_stops_where_inputs_and_outputs_reach_their_rails(built):
    # A rising with the _N inputs low: Y rises, and the breakpoint waits for both
    line = mand_bench(built).stop_line(MAND_STATE, 1)
    assert line == "stop when v(A) > 1.176 when v(Y) > 1.176"
    assert mand_bench(built).stop_line(MAND_STATE, 0) == "stop when v(A) < 0.024 when v(Y) < 0.024"


def test_an_output_that_starts_at_the_wrong_rail_fails(built):
    # A rises with the _N inputs low, so Y starts low and ends high
    bench = mand_bench(built)
    job = Job((("B_N", 0), ("C_N", 0), ("D_N", 0), ("E_N", 0)), 0.06, 0.001, 1.0)
    assert judge(bench, job, 0.0, 1.2, 1.2, 0.0) is not None
    with pytest.raises(MeasurementError, match="starts at"):
        judge(bench, job, 1.2, 0.0, 0.0, 1.2, drop=("d0_0r", "d0_0f"))


def test_an_output_just_short_of_its_rail_has_not_settled(built):
    bench = mand_bench(built)
    job = Job((("B_N", 0), ("C_N", 0), ("D_N", 0), ("E_N", 0)), 0.06, 0.001, 1.0)
    short = 1.2 * (1 - characterise.SETTLED) - 0.001
    assert judge(bench, job, 0.0, short, 1.2, 0.0, drop=("d0_0r",)) is None
    assert judge(bench, job, 0.0, short + 0.002, 1.2, 0.0) is not None


def test_a_missing_delay_of_a_settled_output_fails(built):
    bench = mand_bench(built)
    job = Job((("B_N", 0), ("C_N", 0), ("D_N", 0), ("E_N", 0)), 0.06, 0.001, 1.0)
    with pytest.raises(MeasurementError, match="s0_0f"):
        judge(bench, job, 0.0, 1.2, 1.2, 0.0, drop=("s0_0f",))


def test_an_output_that_never_settles_fails_after_the_tries(built, monkeypatch, tmp_path):
    bench = mand_bench(built)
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
    return {("A", ()): {characterise.CAPACITANCE_POINT: result}}


def every_window(tables):
    return {(pin, state, window) for pin, state in tables for window in "rf"}


def test_capacitance_is_charge_over_swing(tmp_path):
    description = Cell(name="ling_test_1", inputs=["A"], outputs={"Y": "A"},
                       stages=[Stage("AN", pulldown="A", pullup="A"), Stage("Y", pulldown="AN", pullup="AN")],
                       nmos_width=0.74, pmos_width=1.12, rows=None)
    characteriser = Characteriser([description], [TYPICAL.name], tmp_path, tmp_path)
    tables = capacitance_tables(2.4e-15, -1.2e-15)
    found = characteriser._capacitance(description, TYPICAL, tables, every_window(tables))
    assert found["A"] == (pytest.approx((2e-15, 2e-15), abs=1e-18), pytest.approx((1e-15, 1e-15), abs=1e-18))
    for charges in ((1.2e-12, -1e-15), (2.4e-15, 1e-15)):
        tables = capacitance_tables(*charges)
        with pytest.raises(MeasurementError, match="not plausible"):
            characteriser._capacitance(description, TYPICAL, tables, every_window(tables))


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
        tables["A", state] = {characterise.CAPACITANCE_POINT: result}
        tables["B", state] = {characterise.CAPACITANCE_POINT: Result(
            levels={"r": {"Y": 1}, "f": {"Y": 0}}, charges={("B", "r"): 1.2e-15, ("B", "f"): -1.2e-15})}
    found = Characteriser([description], [TYPICAL.name], tmp_path, tmp_path)._capacitance(
        description, TYPICAL, tables, every_window(tables))
    assert found["A"] == (pytest.approx((2e-15, 3e-15), abs=1e-18), pytest.approx((2e-15, 3e-15), abs=1e-18))

    # a window that no table entry takes adds no capacitance
    used = every_window(tables) - {("A", (("B", 1),), "r")}
    found = Characteriser([description], [TYPICAL.name], tmp_path, tmp_path)._capacitance(
        description, TYPICAL, tables, used)
    assert found["A"][0] == pytest.approx((first / 1.2, first / 1.2), abs=1e-18)
    assert found["A"][1] == pytest.approx((2e-15, 3e-15), abs=1e-18)


def test_a_follower_takes_its_capacitance_from_its_leader_s_runs(tmp_path):
    # C_N moves against C in the runs of C, so it rises in the f window
    description = cell("ling_sumsel_1")
    tables = {}
    for pin in arcs.drivers(description):
        charges = {(pin, "r"): 1.2e-15, (pin, "f"): -1.2e-15}
        if pin == "C":
            charges.update({("C_N", "f"): 2.4e-15, ("C_N", "r"): -3.6e-15})
        tables[pin, ()] = {characterise.CAPACITANCE_POINT: Result(levels={}, charges=charges)}
    found = Characteriser([description], [TYPICAL.name], tmp_path, tmp_path)._capacitance(
        description, TYPICAL, tables, every_window(tables))
    assert found["C_N"] == (pytest.approx((2e-15, 2e-15), abs=1e-18), pytest.approx((3e-15, 3e-15), abs=1e-18))
    assert found["C"] == (pytest.approx((1e-15, 1e-15), abs=1e-18), pytest.approx((1e-15, 1e-15), abs=1e-18))


def test_an_input_that_no_run_moved_fails(tmp_path):
    description = cell("ling_pg_1")
    result = Result(levels={}, charges={("A", "r"): 1.2e-15, ("A", "f"): -1.2e-15})
    tables = {("A", (("B", 0),)): {characterise.CAPACITANCE_POINT: result}}
    with pytest.raises(MeasurementError, match="no run moved B"):
        Characteriser([description], [TYPICAL.name], tmp_path, tmp_path)._capacitance(
            description, TYPICAL, tables, every_window(tables))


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


CORNER_POINTS = [(slew, load) for slew in (SLEWS[0], SLEWS[-1]) for load in (LOADS[0], LOADS[-1])]
EVERY_POINT = [(slew, load) for slew in SLEWS for load in LOADS]


def fine_step_cases():
    # the first state of each arc is enough to show the step at work
    h_state = next(arc.states[0] for arc in arcs.arcs(cell("ling_h_1")) if arc.pin == "A0")
    return [("ling_pg_1", "typ_1p20V_25C", "A", (("B", 0),), EVERY_POINT),
            ("ling_h_1", "slow_1p08V_125C", "A0", h_state, CORNER_POINTS)]


@pytest.mark.parametrize("name, corner, pin, state, points", fine_step_cases(),
                         ids=["ling_pg_1-typical-every point", "ling_h_1-slow-grid corners"])
def test_the_step_keeps_delays_near_a_fine_step(built, tmp_path, monkeypatch, name, corner, pin, state, points):
    # A second simulation with a 1 ps largest step and the same tolerances
    bench = Bench(cell(name), CORNERS[corner], built(f"build/extracted/{name}.spice"), pin)
    jobs = [Job(state, slew, load) for slew, load in points]
    chosen = bench.run(jobs, tmp_path / "chosen")
    monkeypatch.setattr(Job, "step", lambda job: 0.001)
    fine = bench.run(jobs, tmp_path / "fine")
    for ours, reference in zip(chosen, fine):
        assert ours.delays and set(ours.delays) == set(reference.delays)
        for key in reference.delays:
            assert abs(ours.delays[key] - reference.delays[key]) < 1.5e-12
            assert abs(ours.slews[key] - reference.slews[key]) < 2e-12


def test_energy_does_not_depend_on_how_long_the_window_runs(built, tmp_path, monkeypatch):
    # ling_h_1 A0 at the slow corner's heaviest point, where the tail of a
    # fixed span would count most: a window cut at settling against one twice as long
    name, corner, pin, state, _ = fine_step_cases()[1]
    bench = Bench(cell(name), CORNERS[corner], built(f"build/extracted/{name}.spice"), pin)
    (cut,) = bench.run([Job(state, SLEWS[-1], LOADS[-1])], tmp_path / "cut")
    monkeypatch.setattr(Bench, "stop_line", lambda self, state, level: "")
    ramp = Job(state, SLEWS[-1], LOADS[-1]).ramp
    for window in "rf":
        longer = 2 * cut.settled[window] * 1e9 - ramp
        (whole,) = bench.run([Job(state, SLEWS[-1], LOADS[-1], settle=longer, windows=window)],
                             tmp_path / f"whole_{window}")
        assert whole.settled[window] == pytest.approx(cut.settled[window], rel=0.01)
        assert internal_energy(whole, window, LOADS[-1] * 1e-12, CORNERS[corner].vdd) == pytest.approx(
            internal_energy(cut, window, LOADS[-1] * 1e-12, CORNERS[corner].vdd), rel=0.02)


def test_an_edge_right_after_a_cut_window_would_be_fast(built, tmp_path):
    # ling_h_1 A0 falling, so H_N rises through the five-high PMOS ladder, at
    # the typical corner's lightest point. Our edge starts from its operating
    # point. The same edge right after the rising window's settled end finds
    # the inner nodes still moving and comes out faster, by far more than the
    # 5% or 2 ps that signoff allows.
    name, _, pin, state, _ = fine_step_cases()[1]
    corner = CORNERS["typ_1p20V_25C"]
    bench = Bench(cell(name), corner, built(f"build/extracted/{name}.spice"), pin)
    job = Job(state, SLEWS[0], LOADS[0])
    (isolated,) = bench.run([job], tmp_path / "isolated")

    ramp, start, _ = job.times()
    second = start + isolated.settled["r"] * 1e9
    vdd = corner.vdd
    lines = bench.circuit() + ["", ".control"]
    end = second + ramp + 3
    lines += [f"alter @{bench.source(side)}[pwl] = [ 0 {vdd * dict(state)[side]} {end}n {vdd * dict(state)[side]} ]"
              for side in bench.side]
    lines += [f"alter @{bench.source(pin)}[pwl] = [ 0 0 {start}n 0 {start + ramp}n {vdd} {second}n {vdd} "
              f"{second + ramp}n 0 {end}n 0 ]",
              f"alter cload0 = {LOADS[0]}p",
              f"tran {job.step()}n {end}n 0 {job.step()}n",
              f"meas tran after_cut trig v({pin}) val={vdd / 2} fall=1 targ v(H_N) val={vdd / 2} rise=1",
              ".endc", ".end"]
    after_cut = parse_measures(run_ngspice("\n".join(lines) + "\n", tmp_path / "after_cut"), ["after_cut"])["after_cut"]
    isolated_delay = isolated.delays["H_N", "f"]
    assert isolated_delay - after_cut > max(2e-12, 0.05 * isolated_delay)


@pytest.mark.parametrize("printed, message", [("", "printed no"), ("leak0 = -1e-12\nleak1 = 1e-10\n", "not plausible")],
                         ids=["missing", "negative"])
def test_a_missing_or_negative_leakage_fails(monkeypatch, tmp_path, printed, message):
    description = Cell(name="ling_test_1", inputs=["A"], outputs={"Y": "!A"},
                       stages=[Stage("Y", pulldown="A", pullup="A")], nmos_width=0.74, pmos_width=1.12, rows=None)
    netlist = tmp_path / "ling_test_1.spice"
    netlist.write_text(".subckt ling_test_1 Y A VDD VSS\n.ends\n")
    monkeypatch.setattr(characterise, "run_ngspice", lambda deck, folder, kit: printed)
    with pytest.raises(MeasurementError, match=message):
        characterise.leakage(description, TYPICAL, netlist, tmp_path / "work")


def test_leakage_gives_every_state_its_when(monkeypatch, tmp_path):
    description = Cell(name="ling_test_1", inputs=["A"], outputs={"Y": "!A"},
                       stages=[Stage("Y", pulldown="A", pullup="A")], nmos_width=0.74, pmos_width=1.12, rows=None)
    netlist = tmp_path / "ling_test_1.spice"
    netlist.write_text(".subckt ling_test_1 Y A VDD VSS\n.ends\n")
    monkeypatch.setattr(characterise, "run_ngspice", lambda deck, folder, kit: "leak0 = 2e-10\nleak1 = 4e-10\n")
    assert characterise.leakage(description, TYPICAL, netlist, tmp_path / "work") == [("!A", 2e-10), ("A", 4e-10)]


def test_a_joint_deck_gives_each_pin_the_figures_of_its_own_deck(built, tmp_path):
    netlist = built("build/extracted/ling_pg_1.spice")
    benches = [Bench(cell("ling_pg_1"), TYPICAL, netlist, pin) for pin in ("A", "B")]
    jobs = [Job((("B", 1),), 0.06, 0.005), Job((("A", 0),), 0.15, 0.015, windows="f")]
    together = characterise.run_jobs(list(zip(benches, jobs)), tmp_path / "together")
    for number, (bench, job) in enumerate(zip(benches, jobs)):
        (alone,) = bench.run([job], tmp_path / f"alone{number}")
        assert together[number].delays == alone.delays and together[number].energy == alone.energy


def test_a_joint_deck_of_two_cells_fails(built):
    pg = Bench(cell("ling_pg_1"), TYPICAL, built("build/extracted/ling_pg_1.spice"), "A")
    with pytest.raises(MeasurementError, match="one cell"):
        characterise.joint_deck([(pg, Job((("B", 0),), 0.06, 0.005)), (mand_bench(built), Job(MAND_STATE, 0.06, 0.005))])


SCREEN_POINTS = characterise.SCREEN_POINTS
MIDDLE, SLOW_LIGHT, SLOW_HEAVY = characterise.SCREEN_POINTS


def screen_results(states, delays):
    """(pin A0, state) -> {screen point: Result} with delays[state][window][point] to H_N."""
    return {("A0", state): {point: Result(levels={}, delays={("H_N", window): delays[state][window][point]
                                                             for window in "rf"})
                            for point in SCREEN_POINTS}
            for state in states}


def flat(value):
    return {point: value for point in SCREEN_POINTS}


def a0_plan():
    """The plan of the A0 arc of ling_h_1 at the typical corner, and its states."""
    description = cell("ling_h_1")
    found = [arc for arc in arcs.arcs(description) if arc.pin == "A0"]
    return (description, TYPICAL, found), found[0].states


@pytest.mark.parametrize("order", ["first slowest", "last slowest"])
def test_each_edge_takes_its_slowest_screened_state_and_only_its_window(order):
    # A0 to H_N of ling_h_1 is negative unate: H_N rises in the window where A0 falls
    plan, states = a0_plan()
    rising, falling = (states[0], states[-1]) if order == "first slowest" else (states[-1], states[0])
    delays = {state: {"f": flat(300e-12 if state == rising else 200e-12),
                      "r": flat(250e-12 if state == falling else 150e-12)} for state in states}
    chosen, runs = characterise.choose(plan, screen_results(states, delays))
    assert chosen == {("A0->H_N", "rise"): (rising,), ("A0->H_N", "fall"): (falling,)}
    assert runs == {("A0", rising): {"f"}, ("A0", falling): {"r"}}


@pytest.mark.parametrize("order", ["middle winner first", "middle winner last"])
def test_a_state_slowest_at_a_slow_edge_becomes_a_second_candidate(order):
    plan, states = a0_plan()
    middle, slow = (states[0], states[-1]) if order == "middle winner first" else (states[-1], states[0])
    delays = {state: {"r": flat(100e-12), "f": flat(100e-12)} for state in states}
    delays[middle]["r"] = {MIDDLE: 300e-12, SLOW_LIGHT: 400e-12, SLOW_HEAVY: 800e-12}
    delays[slow]["r"] = {MIDDLE: 290e-12, SLOW_LIGHT: 450e-12, SLOW_HEAVY: 790e-12}
    delays[middle]["f"] = flat(200e-12)
    chosen, runs = characterise.choose(plan, screen_results(states, delays))
    assert chosen == {("A0->H_N", "fall"): (middle, slow), ("A0->H_N", "rise"): (middle,)}
    assert runs == {("A0", middle): {"r", "f"}, ("A0", slow): {"r"}}


@pytest.mark.parametrize("lead, expected", [(0.49e-12, 1), (0.51e-12, 2)], ids=["just inside the tie", "just past it"])
def test_a_state_that_ties_with_a_candidate_adds_none(lead, expected):
    states = ("first", "second")
    delays = {"first": {MIDDLE: 300e-12, SLOW_LIGHT: 400e-12, SLOW_HEAVY: 800e-12},
              "second": {MIDDLE: 290e-12, SLOW_LIGHT: 400e-12 + lead, SLOW_HEAVY: 790e-12}}
    assert len(characterise.candidates(states, delays)) == expected
    assert characterise.candidates(states, delays)[0] == "first"


def test_the_candidates_follow_the_order_of_the_screen_points():
    states = ("a", "b", "c")
    delays = {"a": {MIDDLE: 1e-10, SLOW_LIGHT: 1e-10, SLOW_HEAVY: 3e-10},
              "b": {MIDDLE: 1e-10, SLOW_LIGHT: 2e-10, SLOW_HEAVY: 1e-10},
              "c": {MIDDLE: 2e-10, SLOW_LIGHT: 1e-10, SLOW_HEAVY: 1e-10}}
    assert characterise.candidates(states, delays) == ("c", "b", "a")


def test_an_arc_of_one_state_runs_both_windows_of_it():
    description = cell("ling_mand_1")
    found = [arc for arc in arcs.arcs(description) if arc.pin == "A"]
    chosen, runs = characterise.choose((description, TYPICAL, found), {})
    assert runs == {("A", MAND_STATE): {"r", "f"}}
    assert chosen == {("A->Y", "rise"): (MAND_STATE,), ("A->Y", "fall"): (MAND_STATE,)}


def test_the_screen_returns_a_result_for_every_state_it_is_given(monkeypatch, tmp_path):
    description = cell("ling_h_1")
    (arc,) = [arc for arc in arcs.arcs(description) if arc.pin == "A0"]
    delays = {state: (100 + number) * 1e-12 for number, state in enumerate(arc.states)}
    folders = []

    class StandIn:
        def run(self, jobs, folder):
            folders.append(folder)
            assert {(job.slew, job.load) for job in jobs} == {(SLEWS[SLOW_LIGHT[0]], LOADS[SLOW_LIGHT[1]])}
            return [Result(levels={}, delays={("H_N", "r"): delays[job.state], ("H_N", "f"): delays[job.state]})
                    for job in jobs]

    monkeypatch.setattr(Characteriser, "_bench", lambda self, cell, corner, pin: StandIn())
    plan = (description, TYPICAL, [arc])
    characteriser = Characteriser([description], [TYPICAL.name], tmp_path, tmp_path)
    assert [task[1:] for task in characteriser._screens({("ling_h_1", TYPICAL.name): plan})] == \
        [("A0", list(arc.states), point) for point in SCREEN_POINTS]
    key, pin, point, results = characteriser._screen((plan, "A0", list(arc.states), SLOW_LIGHT))
    assert key == ("ling_h_1", TYPICAL.name) and pin == "A0" and point == SLOW_LIGHT
    assert {state: result.delays["H_N", "f"] for state, result in results.items()} == delays
    assert folders[0].name == "40"


# Tables from several candidates

def table_results(delays, slews):
    """{(row, column): Result} of one B1 state of ling_h_1. H_N falls in
    window r with delays and slews by point, and rises in window f."""
    return {(row, column): Result(levels={"r": {"H_N": 0}, "f": {"H_N": 1}},
                                  delays={("H_N", "r"): delays(row, column), ("H_N", "f"): 100e-12},
                                  slews={("H_N", "r"): slews(row, column), ("H_N", "f"): 100e-12},
                                  energy={"r": 1e-14, "f": 1e-14})
            for row in range(len(SLEWS)) for column in range(len(LOADS))}


def b1_arc():
    (arc,) = [arc for arc in arcs.arcs(cell("ling_h_1")) if arc.pin == "B1"]
    return arc


@pytest.mark.parametrize("order", ["middle winner first", "slow-edge winner first"])
def test_each_entry_takes_the_slowest_candidate_with_its_own_transition(tmp_path, order):
    arc = b1_arc()
    middle, slow = arc.states[0], arc.states[1]
    # the slow-edge state is 10 ps slower on the last two rows and 10 ps faster elsewhere
    tables = {("B1", middle): table_results(lambda row, column: 300e-12, lambda row, column: 100e-12),
              ("B1", slow): table_results(lambda row, column: 310e-12 if row >= 3 else 290e-12,
                                          lambda row, column: 200e-12)}
    candidates = (middle, slow) if order == "middle winner first" else (slow, middle)
    chosen = {(arc.name, "fall"): candidates, (arc.name, "rise"): (middle,)}
    entry = Characteriser([cell("ling_h_1")], [TYPICAL.name], tmp_path, tmp_path)._arc_tables(
        cell("ling_h_1"), TYPICAL, arc, chosen, tables)
    for row in range(len(SLEWS)):
        delay, transition, state = (310e-12, 200e-12, slow) if row >= 3 else (300e-12, 100e-12, middle)
        for column in range(len(LOADS)):
            assert entry.delay["fall"][row][column] == pytest.approx(delay, abs=1e-15)
            assert entry.transition["fall"][row][column] == pytest.approx(transition, abs=1e-15)
            assert entry.states["fall"][row][column] == state
    assert characterise.used_windows([entry]) == {("B1", middle, "r"), ("B1", slow, "r"), ("B1", middle, "f")}


def test_a_tie_between_candidates_goes_to_the_earlier(tmp_path):
    arc = b1_arc()
    first, second = arc.states[1], arc.states[0]
    tables = {("B1", state): table_results(lambda row, column: 300e-12, lambda row, column: slew)
              for state, slew in ((first, 100e-12), (second, 200e-12))}
    chosen = {(arc.name, "fall"): (first, second), (arc.name, "rise"): (first,)}
    entry = Characteriser([cell("ling_h_1")], [TYPICAL.name], tmp_path, tmp_path)._arc_tables(
        cell("ling_h_1"), TYPICAL, arc, chosen, tables)
    assert {state for row in entry.states["fall"] for state in row} == {first}
    assert entry.transition["fall"][4][4] == pytest.approx(100e-12, abs=1e-15)
