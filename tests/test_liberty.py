import re
import shutil
import subprocess

import pytest

from ling import arcs
from ling.characterise import CORNERS, LOADS, SLEWS, ArcTables, CellFigures
from ling.liberty import area, liberty
from ling.library import cell
from liberty_text import cell_group, table_entry

CORNER = "typ_1p20V_25C"


def table(base):
    return [[base * (1 + row + column / 10) for column in range(len(LOADS))] for row in range(len(SLEWS))]


def pg_figures():
    # made-up figures, each table apart from the others
    description = cell("ling_pg_1")
    entries = [ArcTables(arc, {"rise": table(100e-12), "fall": table(120e-12)},
                         {"rise": table(50e-12), "fall": table(60e-12)},
                         {"rise": table(1e-15), "fall": table(2e-15)})
               for arc in arcs.arcs(description)]
    capacitance = {"A": ((2e-15, 2.5e-15), (2.2e-15, 2.6e-15)), "B": ((3e-15, 3.5e-15), (3.2e-15, 3.6e-15))}
    leakage = [("!A&!B", 1e-10), ("!A&B", 2e-10), ("A&!B", 3e-10), ("A&B", 4e-10)]
    return description, CellFigures(description, CORNERS[CORNER], entries, capacitance, leakage)


def test_a_liberty_of_one_cell_reads_back_and_opensta_reads_it_cleanly(tmp_path):
    description, figures = pg_figures()
    text = liberty(CORNER, [(description, area(2.4), figures)])

    group = cell_group(text, "ling_pg_1")
    assert table_entry(group, "cell_rise", 1, 2) == pytest.approx(0.22)
    assert table_entry(group, "fall_transition", 4, 0) == pytest.approx(0.3)
    assert table_entry(group, "fall_power", 0, 1) == pytest.approx(0.0022)
    assert float(re.search(r"cell_leakage_power : (\S+);", group).group(1)) == pytest.approx(250)
    assert float(re.search(r"pin \(B\).*?capacitance : (\S+);", group, re.S).group(1)) == pytest.approx(0.00355)

    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not installed, so the Liberty cannot be read by a second reader")
    (tmp_path / "ling.lib").write_text(text)
    (tmp_path / "read.tcl").write_text("read_liberty ling.lib\nputs [get_full_name [get_lib_cells */ling_pg_1]]\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "read.tcl"], cwd=tmp_path, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    assert result.stdout + result.stderr == f"ling_{CORNER}/ling_pg_1\n"
