import fcntl
import json
import re
import shutil
import threading
import time
from pathlib import Path

import pytest

from ling import compare
from ling.characterise import CORNERS, SLEWS, Job, MeasurementError, Result, corner_lines, run_ngspice
from ling.compare import CompareError, Equivalent, Instance
from ling.kit import stdcell_folder
from ling.library import cell
from liberty_text import cell_group, table_entry

TYPICAL = CORNERS["typ_1p20V_25C"]

MAPPED_MAND = """
module ling_mand_1(A, B_N, C_N, D_N, E_N, Y);
  input A;
  output Y;
  wire _0_;
  sg13g2_nand2b_1 _1_ (
    .A_N(C_N),
    .B(A),
    .Y(_0_)
  );
  sg13g2_nor4_1 _2_ (
    .A(E_N),
    .B(D_N),
    .C(B_N),
    .D(_0_),
    .Y(Y)
  );
endmodule
"""


# Reading the mapping

def test_a_mapping_is_read_into_kit_instances():
    instances = compare.read_mapping(MAPPED_MAND, cell("ling_mand_1"))
    assert [instance.cell for instance in instances] == ["sg13g2_nand2b_1", "sg13g2_nor4_1"]
    assert dict(instances[1].nets) == {"A": "E_N", "B": "D_N", "C": "B_N", "D": "_0_", "Y": "Y"}


@pytest.mark.parametrize("text, message", [
    (MAPPED_MAND.replace(".B(A),", ".B(A,"), "connections"),
    (MAPPED_MAND.replace("module ling_mand_1", "module other"), "no module"),
    (MAPPED_MAND.replace(".Y(Y)", ".Y(_3_)"), "undriven"),
    (MAPPED_MAND.replace("  sg13g2_nor4_1 _2_ (", "  assign Y = _0_;\n  sg13g2_nor4_1 _2_ ("), "assign"),
    ("", "no module"),
], ids=["garbled", "other module", "undriven output", "assign", "empty"])
def test_a_garbled_or_incomplete_mapping_fails(text, message):
    with pytest.raises(CompareError, match=message):
        compare.read_mapping(text, cell("ling_mand_1"))


def test_the_function_module_names_every_pin():
    text = compare.function_module(cell("ling_sumsel_1"))
    assert "input C_N" in text and "output S" in text
    assert "assign S = (E ^ (G | (~T_N & C)));" in text


def test_the_wrapper_keeps_our_pins_and_names_inner_nets_apart():
    kit = Equivalent(cell("ling_mand_1"), compare.read_mapping(MAPPED_MAND, cell("ling_mand_1")))
    ports = {"sg13g2_nand2b_1": ["Y", "A_N", "B", "VDD", "VSS"],
             "sg13g2_nor4_1": ["Y", "A", "B", "C", "D", "VDD", "VSS"]}
    text = kit.subcircuit(ports)
    assert text.splitlines()[0] == ".subckt kit_ling_mand_1 Y A B_N C_N D_N E_N VDD VSS"
    assert "x1 n__0_ C_N A VDD VSS sg13g2_nand2b_1" in text
    assert "x2 Y E_N D_N B_N n__0_ VDD VSS sg13g2_nor4_1" in text
    ports["sg13g2_nor4_1"].append("X")
    with pytest.raises(CompareError, match="no net"):
        kit.subcircuit(ports)


# Areas

def test_areas_are_read_from_the_lef():
    text = "MACRO a\n  SIZE 0.96 BY 3.78 ;\nEND a\nMACRO b\n  SIZE 1.44 BY 3.78 ;\nEND b\n"
    assert compare.area(["a", "b", "b"], [text]) == pytest.approx((0.96 + 2 * 1.44) * 3.78)


@pytest.mark.parametrize("text, message", [
    ("MACRO a\n  SIZE 0.96 BY 3.78 ;\nEND a\n", "size of"),
    ("MACRO b\n  ORIGIN 0 0 ;\nEND b\n", "no SIZE"),
], ids=["missing", "garbled"])
def test_a_missing_or_garbled_size_fails(text, message):
    with pytest.raises(CompareError, match=message):
        compare.area(["b"], [text])


# Ratios and worst values

def figures(delay, leakage=1e-10):
    return {"delay": {"Y/fanout": delay}, "arc_delay": {"A>Y/fanout": delay}, "transition": {"Y/fanout": 1e-10},
            "energy": {"Y": 1e-14}, "capacitance": {"A": 2e-15}, "leakage": leakage, "area": 10.0}


@pytest.mark.parametrize("ours, kit", [(2e-10, 1e-10), (1e-10, 2e-10)], ids=["ours slower", "kit slower"])
def test_a_ratio_is_ours_over_the_kit_in_either_order(ours, kit):
    found = compare.ratios(figures(ours), figures(kit))
    assert found["delay"]["Y/fanout"] == pytest.approx(ours / kit)
    assert found["arc_delay"]["A>Y/fanout"] == pytest.approx(ours / kit)
    assert found["area"] == pytest.approx(1.0)


def test_a_pin_that_the_kit_lacks_has_no_ratio():
    ours, kit = figures(1e-10), figures(1e-10)
    ours["capacitance"]["C_N"] = 3e-15
    assert set(compare.ratios(ours, kit)["capacitance"]) == {"A"}
    del ours["capacitance"]["A"]
    with pytest.raises(CompareError, match="lacks"):
        compare.ratios(ours, kit)


@pytest.mark.parametrize("value", [0.0, -1e-10, None, "1e-10", True], ids=["zero", "negative", "none", "text", "bool"])
def test_a_figure_that_is_no_positive_number_fails(value):
    with pytest.raises(CompareError, match="no positive figure"):
        compare.ratios(figures(1e-10, leakage=value), figures(1e-10))


def test_a_missing_kind_fails():
    ours = figures(1e-10)
    del ours["energy"]
    with pytest.raises(CompareError, match="lack energy"):
        compare.ratios(ours, figures(1e-10))


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0]])
def test_worst_is_the_largest_in_either_order(values):
    assert compare.worst(values, "delay") == 3.0


def test_nothing_measured_fails():
    with pytest.raises(CompareError, match="no delay"):
        compare.worst([], "delay")
    with pytest.raises(CompareError, match="no energy"):
        compare.mean(None, "energy")


# Picking the slowest state, with a bench that returns given delays

SLOW = CORNERS["slow_1p08V_125C"]


class FakeBench:
    delays = {}                     # (pin, state, window) -> s
    runs = []                       # (netlist, pin, state, windows, fanout, corner)
    pause = 0.0                     # s for each run, so that two benches overlap

    def __init__(self, cell, corner, netlist, pin, models=None, fanout=None):
        self.netlist, self.corner, self.pin, self.fanout = Path(netlist).name, corner, pin, fanout

    def run(self, jobs, folder):
        time.sleep(FakeBench.pause)
        results = []
        for job in jobs:
            FakeBench.runs.append((self.netlist, self.pin, job.state, job.windows, self.fanout is not None,
                                   self.corner.name))
            result = Result(levels={})
            for window in job.windows:
                delay = FakeBench.delays[self.pin, job.state, window]
                result.delays["P", window] = delay
                result.slews["P", window] = delay / 2
                result.energy[window] = delay * 1e-4
                result.charges[self.pin, window] = (4e-10 - delay) * 1e-5 * self.corner.vdd
            results.append(result)
        return results


class OnlyP:
    name, inputs, outputs, legal = "ling_pg_1", ["A", "B"], {"P": None}, None
    trees = {"P": cell("ling_pg_1").trees["P"]}

    def vectors(self):
        return cell("ling_pg_1").vectors()


def given_delays(slow_state):
    """The rise of P is slowest with the other input at slow_state, its fall with the other input high."""
    delays = {}
    for pin, other in (("A", "B"), ("B", "A")):
        for level in (0, 1):
            delays[pin, ((other, level),), "r"] = 3e-10 if level == slow_state else 1e-10
            delays[pin, ((other, level),), "f"] = 2.5e-10 if level else 2e-10
    return delays


@pytest.fixture
def fake(monkeypatch):
    monkeypatch.setattr(FakeBench, "delays", given_delays(0))
    monkeypatch.setattr(FakeBench, "runs", [])
    monkeypatch.setattr(compare, "Bench", FakeBench)
    monkeypatch.setattr(compare, "run_jobs", lambda pairs, folder: [bench.run([job], folder)[0]
                                                                   for bench, job in pairs])
    monkeypatch.setattr(compare, "leakage", lambda *arguments, **keywords: [("x", 1e-10), ("y", 3e-10)])
    return FakeBench


def only_p(folder):
    return compare.Side(OnlyP(), folder / "none.spice", "fanout", [], {"A", "B"})


def fanout_screen(side, folder):
    return compare.simulate(side, TYPICAL, folder, "fanout", compare.load_jobs(side.cell, "fanout"))


@pytest.mark.parametrize("reverse", [False, True], ids=["slow state last", "slow state first"])
def test_the_screen_chooses_the_slowest_state_of_each_arc_and_window(reverse):
    fast, slow = (("B", 0),), (("B", 1),)
    done = []
    for state, rise, fall in ((fast, 1e-10, 3e-10), (slow, 3e-10, 1e-10)):
        result = Result(levels={})
        for window, delay in (("r", rise), ("f", fall)):
            result.delays["P", window], result.slews["P", window], result.energy[window] = delay, delay / 2, 1e-14
        done.append(("A", state, result))
    runs = compare.gather(done[::-1] if reverse else done, TYPICAL.vdd)
    chosen = compare.slowest_states(runs)
    assert chosen == {"A": {slow: {"r"}, fast: {"f"}}}
    work = compare.load_jobs(OnlyP(), "capacitor", chosen)
    assert work["B"] == []
    assert sorted((job.state, job.windows) for job in work["A"]) == [(fast, "f"), (slow, "r")]


@pytest.mark.parametrize("slow_state", [0, 1])
def test_the_slowest_state_sets_the_arc_and_the_capacitor_runs(fake, tmp_path, slow_state):
    fake.delays = given_delays(slow_state)
    side = only_p(tmp_path)
    found = compare.measure(side, TYPICAL, tmp_path, fanout_screen(side, tmp_path))
    assert found["arc_delay"]["A>P/fanout"] == 3e-10
    assert found["delay"]["P/capacitor"] == 3e-10
    assert found["leakage"] == pytest.approx(2e-10)

    # the screen is the fanout load at the typical corner, and is not run again
    assert len([run for run in fake.runs if run[4]]) == 4
    # each slowest state at 20 fF, in the windows where it was slowest
    capacitor_runs = [(pin, state, windows) for _, pin, state, windows, fanout, _ in fake.runs if not fanout]
    for pin, other in (("A", "B"), ("B", "A")):
        low, high = ((other, 0),), ((other, 1),)
        expected = [(high, "rf")] if slow_state else [(low, "r"), (high, "f")]
        assert sorted((state, windows) for each, state, windows in capacitor_runs if each == pin) == expected


def test_the_slow_corner_runs_only_the_slowest_states(fake, tmp_path):
    side = only_p(tmp_path)
    screened = fanout_screen(side, tmp_path)
    fake.runs.clear()
    found = compare.measure(side, SLOW, tmp_path, screened)
    assert {(pin, state, windows) for _, pin, state, windows, fanout, _ in fake.runs if fanout} == {
        ("A", (("B", 0),), "r"), ("A", (("B", 1),), "f"), ("B", (("A", 0),), "r"), ("B", (("A", 1),), "f")}

    # energy the mean, capacitance the largest, over the slowest states alone
    assert found["energy"]["P"] == pytest.approx((3e-10 + 2.5e-10) / 2 * 1e-4)
    assert found["capacitance"]["A"] == pytest.approx((4e-10 - 2.5e-10) * 1e-5)


# The screen file, shared by the benches of both corners

def screen_pair(folder):
    pair = {}
    for name in ("ours", "kit"):
        netlist = folder / f"{name}.spice"
        netlist.write_text(f"* {name} side\n")
        pair[name] = compare.Side(OnlyP(), netlist, "fanout", [], {"A", "B"})
    return pair


def screen(pair, folder, maker="typ_1p20V_25C", **keywords):
    return compare.screen(OnlyP(), pair, folder / maker, maker, folder / "store", **keywords)


def figures_of(runs):
    return [(pin, state, result.delays, result.slews, result.energy, result.charges) for pin, state, result in runs]


def test_a_screen_is_made_once_and_read_after(fake, tmp_path):
    pair = screen_pair(tmp_path)
    first = screen(pair, tmp_path)
    assert len(fake.runs) == 8 and sorted(first.made) == ["kit A", "kit B", "ours A", "ours B"]
    again = screen(pair, tmp_path, "slow_1p08V_125C")
    assert len(fake.runs) == 8 and again.made == []
    assert again.digest == first.digest
    for name in pair:
        assert figures_of(again.runs[name]) == figures_of(first.runs[name])


def test_a_stale_screen_is_made_again(fake, tmp_path):
    pair = screen_pair(tmp_path)
    digest = screen(pair, tmp_path).digest
    part = tmp_path / "store/ling_pg_1/kit.A.json"
    document = json.loads(part.read_text())
    document["digest"] = "0" * 64
    part.write_text(json.dumps(document))
    assert screen(pair, tmp_path).made == ["kit A"] and len(fake.runs) == 10
    assert json.loads(part.read_text())["digest"] == digest

    # another netlist is another digest, and every part is made again
    (tmp_path / "ours.spice").write_text("* ours side, extracted again\n")
    third = screen(pair, tmp_path)
    assert third.digest != digest and len(third.made) == 4


def spoil(document, how):
    rows = document["rows"]
    if how == "a state left out":
        rows.pop()
    elif how == "a window left out":
        del rows[0]["windows"]["f"]
    elif how == "a delay left out":
        rows[0]["windows"]["r"]["delays"] = {}
    elif how == "a delay of null":
        rows[0]["windows"]["r"]["delays"]["P"] = None
    elif how == "a delay of zero":
        rows[0]["windows"]["r"]["delays"]["P"] = 0.0
    elif how == "an energy as text":
        rows[0]["windows"]["r"]["energy"] = "1e-14"
    elif how == "a charge left out":
        rows[0]["windows"]["f"]["charges"] = {}
    elif how == "another pin":
        document["pin"] = "B"
    return json.dumps(document)


@pytest.mark.parametrize("how", ["truncated", "no digest", "a state left out", "a window left out",
                                 "a delay left out", "a delay of null", "a delay of zero", "an energy as text",
                                 "a charge left out", "another pin"])
def test_a_garbled_or_incomplete_screen_fails(fake, tmp_path, how):
    pair = screen_pair(tmp_path)
    screen(pair, tmp_path)
    part = tmp_path / "store/ling_pg_1/ours.A.json"
    text = part.read_text()
    if how == "truncated":
        text = text[:len(text) // 2]
    elif how == "no digest":
        text = text.replace('"digest"', '"checksum"')
    else:
        text = spoil(json.loads(text), how)
    part.write_text(text)
    with pytest.raises(CompareError, match=r"screen .*ours\.A\.json .*delete it"):
        screen(pair, tmp_path)
    assert len(fake.runs) == 8


def test_two_benches_asking_at_once_make_the_screen_once(fake, tmp_path):
    fake.pause = 0.05
    pair = screen_pair(tmp_path)
    start = threading.Barrier(2)
    found = {}

    def bench(corner):
        start.wait()
        found[corner] = screen(pair, tmp_path, corner)

    threads = [threading.Thread(target=bench, args=(corner,)) for corner in CORNERS]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert set(found) == set(CORNERS)
    made = [(netlist, pin, state) for netlist, pin, state, *_ in fake.runs]
    assert len(made) == len(set(made)) == 8
    assert sorted(part for screened in found.values() for part in screened.made) == \
        ["kit A", "kit B", "ours A", "ours B"]
    typical, slow = (found[corner].runs for corner in CORNERS)
    for name in pair:
        assert figures_of(typical[name]) == figures_of(slow[name])


def test_a_screen_that_stays_locked_fails(fake, monkeypatch, tmp_path):
    monkeypatch.setattr(compare, "SCREEN_POLL", 0.01)
    pair = screen_pair(tmp_path)
    store = tmp_path / "store/ling_pg_1"
    store.mkdir(parents=True)
    with open(store / "kit.B.lock", "a") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        with pytest.raises(CompareError, match="kit B stayed locked by another bench for 3 tries"):
            screen(pair, tmp_path, polls=3)
    assert len(fake.runs) == 6


# The bench as signoff runs it

def test_the_bench_refuses_an_unknown_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    with pytest.raises(CompareError, match="SIGNOFF_CORNER"):
        compare.signoff_corner()


def test_the_bench_refuses_another_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_25C")
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    with pytest.raises(CompareError, match="SIGNOFF_VDD"):
        compare.signoff_corner()


def test_the_bench_fails_without_signoff_files(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_25C")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert compare.main(["bench", "ling_pg_1"]) == 1


def test_a_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(CompareError, match="make extract"):
        compare.kit_netlist("sg13g2_inv_1", tmp_path)


def test_a_failed_kit_extraction_carries_signoff_s_message(tmp_path):
    with pytest.raises(CompareError, match="signoff extract failed: .*No such file"):
        compare.prepare_kit([], tmp_path / "kit", tmp_path / "missing.toml")


# Reading the benches' results

def write_results(folder, broken=None):
    for name in ("ling_pg_1",):
        for corner in CORNERS:
            text = json.dumps({"ours": figures(2e-10), "kit": figures(1e-10), "kit_cells": ["sg13g2_xor2_1"]})
            if (name, corner) == broken:
                text = text[:40]
            (folder / f"{name}.{corner}.json").write_text(text)


def test_results_are_read_and_their_ratios_made_again(tmp_path):
    write_results(tmp_path)
    results = compare.read_results(["ling_pg_1"], list(CORNERS), tmp_path)
    assert results["ling_pg_1", "typ_1p20V_25C"]["ratio"]["delay"]["Y/fanout"] == pytest.approx(2.0)


def test_a_missing_result_fails(tmp_path):
    write_results(tmp_path)
    (tmp_path / "ling_pg_1.slow_1p08V_125C.json").unlink()
    with pytest.raises(CompareError, match="has not run"):
        compare.read_results(["ling_pg_1"], list(CORNERS), tmp_path)


def test_a_garbled_result_fails(tmp_path):
    write_results(tmp_path, broken=("ling_pg_1", "typ_1p20V_25C"))
    with pytest.raises(CompareError, match="not readable"):
        compare.read_results(["ling_pg_1"], list(CORNERS), tmp_path)


def test_a_result_without_the_kit_side_fails(tmp_path):
    write_results(tmp_path)
    path = tmp_path / "ling_pg_1.typ_1p20V_25C.json"
    text = json.loads(path.read_text())
    del text["kit"]["area"]
    path.write_text(json.dumps(text))
    with pytest.raises(CompareError, match="lacks figures of kit"):
        compare.read_results(["ling_pg_1"], list(CORNERS), tmp_path)


# Second sources: the kit's Liberty, and a hand calculation

@pytest.fixture(scope="module")
def kit_folder(tmp_path_factory):
    if shutil.which("signoff") is None or shutil.which("yosys") is None:
        pytest.fail("signoff and yosys are needed to map and extract the kit cells")
    folder = tmp_path_factory.mktemp("kit")
    compare.prepare_kit(["ling_pg_1"], folder)
    return folder


@pytest.fixture(scope="module")
def pg_sides(built, kit_folder, tmp_path_factory):
    return compare.sides(cell("ling_pg_1"), built("build/extracted/ling_pg_1.spice"), corner_lines(TYPICAL),
                         tmp_path_factory.mktemp("sides"), kit_folder)


def test_ling_pg_maps_onto_nand_nor_and_xor(pg_sides):
    _, kit = pg_sides
    assert kit.cell.kit_cells == ["sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_xor2_1"]


def test_a_kit_delay_matches_the_kits_liberty(pg_sides, tmp_path):
    # G_N of the kit side is the output of sg13g2_nand2_1, which the kit's
    # Liberty tables at its first slew and its second load. Its rise and fall
    # differ there by more than a quarter, so a swapped edge shows.
    _, kit = pg_sides
    bench = compare.Bench(kit.cell, TYPICAL, kit.netlist, "A", models=kit.models)
    (result,) = bench.run([Job((("B", 1),), 0.0186, 0.0234)], tmp_path)
    group = cell_group((stdcell_folder() / "lib/sg13g2_stdcell_typ_1p20V_25C.lib").read_text(), "sg13g2_nand2_1")
    pin_a = group[group.index("related_pin : \"A\""):]
    rise, fall = table_entry(pin_a, "cell_rise", 0, 1), table_entry(pin_a, "cell_fall", 0, 1)
    assert abs(rise - fall) > 0.25 * min(rise, fall)
    assert result.delays["G_N", "f"] * 1e9 == pytest.approx(rise, rel=0.25)
    assert result.delays["G_N", "r"] * 1e9 == pytest.approx(fall, rel=0.25)


def saturation_current(tmp_path, width):
    """A second simulation: one sg13_lv_nmos, gate and drain at VDD."""
    deck = "\n".join(["* saturation current", *corner_lines(TYPICAL),
                      f"xn d g 0 0 sg13_lv_nmos w={width}u l=0.13u",
                      f"vd d 0 {TYPICAL.vdd}", f"vg g 0 {TYPICAL.vdd}",
                      ".control", "op", "print -i(vd)", ".endc", ".end", ""])
    text = run_ngspice(deck, tmp_path)
    match = re.search(r"-i\(vd\)\s*=\s*(\S+)", text)
    if not match:
        raise MeasurementError("the saturation run printed no current")
    return float(match.group(1))


# At the bench's own 0.06 ns edge the step model leaves out the ramp: the
# bench gave 81.2 ps against 49.2 ps by hand in the tests of 346b247, 1.65 times.
HAND_SLEWS = [SLEWS[0], pytest.param(compare.SLEW, marks=pytest.mark.xfail(
    reason="listed miss: the step model leaves out the 0.1 ns input ramp, 1.65 times short", strict=True))]


@pytest.mark.parametrize("slew", HAND_SLEWS, ids=["fastest edge", "bench edge"])
def test_one_of_our_delays_matches_a_hand_calculation(pg_sides, tmp_path, slew):
    # T_N of ling_pg_1 falls through one NMOS finger when A rises with B low.
    # Hand: 0.69 R C for a step input, with R the switching resistance
    # 3/4 VDD / IDSAT of that finger and C the 20 fF load, the wiring that
    # extraction put on T_N and 0.8 fF per um of diffusion. The index's
    # fastest input edge is nearest to a step. The rise goes through two PMOS
    # in series, about twice as slow, so a swapped edge shows.
    ours, _ = pg_sides
    text = ours.netlist.read_text()
    devices = re.findall(r"^X\S+ (\S+) (\S+) (\S+) \S+ (sg13_lv_\w+) .*?w=([0-9.]+)u", text, re.M)
    pulling = [width for drain, gate, source, model, width in devices
               if model == "sg13_lv_nmos" and gate == "A" and "T_N" in (drain, source)]
    assert len(pulling) == 1
    width = float(pulling[0])
    wiring = sum(float(value) for first, second, value in re.findall(r"^Cw\S* (\S+) (\S+) (\S+)", text, re.M)
                 if "T_N" in (first, second))
    diffusion = sum(float(width) for drain, _, source, _, width in devices if "T_N" in (drain, source)) * 0.8e-15
    capacitance = compare.CAPACITOR * 1e-12 + wiring + diffusion
    resistance = 0.75 * TYPICAL.vdd / saturation_current(tmp_path / "idsat", width)
    hand = 0.69 * resistance * capacitance

    bench = compare.Bench(ours.cell, TYPICAL, ours.netlist, "A", models=ours.models)
    (result,) = bench.run([Job((("B", 0),), slew, compare.CAPACITOR)], tmp_path / "bench")
    assert hand / 1.5 < result.delays["T_N", "r"] < hand * 1.5


# A wider stage

NETLIST = """.subckt cell Y A B VDD VSS
X0 Y A y_n1 VSS sg13_lv_nmos ad=0.2p pd=1.3u as=0.25p ps=2.1u w=0.74u l=0.13u
X1 y_n1 B VSS VSS sg13_lv_nmos ad=0.2p pd=1.3u as=0.25p ps=2.1u w=0.74u l=0.13u
X2 an A VDD VDD sg13_lv_pmos ad=0.3p pd=1.7u as=0.3p ps=1.7u w=1.12u l=0.13u
Cw0 Y A 1e-16
.ends
"""


def test_scaling_a_stage_widens_only_its_devices():
    text = compare.scaled_stage(NETLIST, "Y", 2.0)
    lines = text.splitlines()
    assert "w=1.48u" in lines[1] and "ad=0.4p" in lines[1] and "ps=4.2u" in lines[1] and "l=0.13u" in lines[1]
    assert "w=1.48u" in lines[2]
    assert lines[3] == NETLIST.splitlines()[3]
    assert lines[4] == "Cw0 Y A 1e-16"


@pytest.mark.parametrize("stage, factor, message", [("Q", 2.0, "no device"), ("Y", 0.0, "cannot be scaled"),
                                                    ("Y", -1.0, "cannot be scaled")])
def test_an_unknown_stage_or_a_factor_not_above_zero_fails(stage, factor, message):
    with pytest.raises(CompareError, match=message):
        compare.scaled_stage(NETLIST, stage, factor)


def test_a_net_that_only_shares_a_prefix_is_not_the_stage():
    # a stage T and a net t_n, as T_N of ling_sumsel_1 comes out of extraction
    with pytest.raises(CompareError, match="no device"):
        compare.scaled_stage(NETLIST.replace("y_n1", "t_n"), "T", 2.0)
