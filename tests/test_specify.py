import re

import pytest

from ling.characterise import LOADS, SLEWS
from ling.library import CELLS
from ling.verilog import SPECIFY_CORNER, SPECIFY_POINT
from liberty_text import cell_group, table_entry

# Each specify delay of the committed Verilog is the slowest Liberty entry of
# its path at the stated point, read here from the committed Liberty text.


def specify_delays(text):
    found = {}
    for pin, output, rise, fall in re.findall(r"\((\w+) => (\w+)\) = \(([0-9.]+), ([0-9.]+)\);", text):
        found[pin, output] = (float(rise), float(fall))
    if "specify" not in text or not found:
        raise ValueError("the model has no specify delays")
    return found


def liberty_delays(liberty, name, point):
    found = {}
    group = cell_group(liberty, name)
    for pin_match in re.finditer(r"    pin \((\w+)\) \{(.*?)\n    \}", group, re.S):
        output, body = pin_match.groups()
        for timing in re.findall(r"      timing \(\) \{(.*?)\n      \}", body, re.S):
            pin = re.search(r'related_pin : "(\w+)";', timing).group(1)
            rise, fall = (table_entry(timing, kind, *point) for kind in ("cell_rise", "cell_fall"))
            old = found.get((pin, output), (0.0, 0.0))
            found[pin, output] = (max(old[0], rise), max(old[1], fall))
    return found


def mismatches(verilog_text, liberty, name, point=SPECIFY_POINT):
    stated, tables = specify_delays(verilog_text), liberty_delays(liberty, name, point)
    wrong = [f"{pin} => {output} has no Liberty arc" for pin, output in stated if (pin, output) not in tables]
    wrong += [f"{pin} => {output} has no specify delay" for pin, output in tables if (pin, output) not in stated]
    for path in set(stated) & set(tables):
        if any(abs(a - b) > 0.0005 for a, b in zip(stated[path], tables[path])):
            wrong.append(f"{' => '.join(path)} is {stated[path]}, and Liberty gives {tables[path]}")
    return wrong


@pytest.fixture(scope="module")
def liberty(root):
    return (root / "lib" / f"ling_{SPECIFY_CORNER}.lib").read_text()


@pytest.mark.parametrize("name", sorted(CELLS))
def test_each_specify_delay_is_its_table_entry(root, liberty, name):
    assert mismatches((root / "verilog" / f"{name}.v").read_text(), liberty, name) == []


def test_the_point_is_said_in_the_model(root):
    text = (root / "verilog" / "ling_pg_1.v").read_text()
    slew, load = SLEWS[SPECIFY_POINT[0]], LOADS[SPECIFY_POINT[1]]
    assert f"Liberty at {SPECIFY_CORNER}, input slew {slew:g} ns, load {load:g} pF" in text


def test_swapped_rise_and_fall_fail(root, liberty):
    text = (root / "verilog" / "ling_mand_1.v").read_text()
    swapped = re.sub(r"= \(([0-9.]+), ([0-9.]+)\);", r"= (\2, \1);", text)
    assert mismatches(swapped, liberty, "ling_mand_1")


def test_another_table_point_fails(root, liberty):
    text = (root / "verilog" / "ling_pg_1.v").read_text()
    assert mismatches(text, liberty, "ling_pg_1", (SPECIFY_POINT[0], SPECIFY_POINT[1] + 1))


def test_a_missing_path_fails(root, liberty):
    text = (root / "verilog" / "ling_pg_1.v").read_text()
    shorter = re.sub(r"\n    \(A => P\)[^\n]*", "", text)
    assert mismatches(shorter, liberty, "ling_pg_1") == ["A => P has no specify delay"]


def test_a_model_without_specify_fails(liberty):
    with pytest.raises(ValueError):
        mismatches("module ling_pg_1 (P, A, B);\nendmodule\n", liberty, "ling_pg_1")
