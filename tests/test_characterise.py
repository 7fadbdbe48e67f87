import re
import shutil
import subprocess

import pytest

from ling import characterise
from ling.characterise import CORNERS, MeasurementError, parse_measures, pin_capacitance, side_state
from ling.cell import Cell
from ling.kit import stdcell_folder
from ling.library import cell
from ling.network import Stage


def test_side_state_sensitises_the_pin():
    assert side_state(cell("ling_mand_1"), "A") == {"B_N": 0, "C_N": 0, "D_N": 0, "E_N": 0}
    assert side_state(cell("ling_pg_1"), "B") == {"A": 0}


def test_missing_measures_fail():
    with pytest.raises(MeasurementError, match="charge_fall"):
        parse_measures("charge_rise = -1e-15\n", ["charge_rise", "charge_fall"])


def test_garbled_measures_fail():
    with pytest.raises(MeasurementError):
        parse_measures("charge_rise = failed\ncharge_fall = \n", ["charge_rise", "charge_fall"])


def test_ports_that_differ_from_the_cell_fail(tmp_path):
    netlist = tmp_path / "ling_mand_1.spice"
    netlist.write_text(".subckt ling_mand_1 Y A VDD VSS\n.ends\n")
    with pytest.raises(MeasurementError, match="ports"):
        characterise.capacitance_deck(cell("ling_mand_1"), "A", CORNERS["typ_1p20V_25C"], netlist)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        characterise.capacitances([cell("ling_mand_1")], ["typ_1p20V_25C"], tmp_path, tmp_path / "work", 1)


@pytest.mark.parametrize("charge, good", [(-1.19e-12, True), (-1.2e-12, False), (1e-15, False)])
def test_capacitance_past_one_picofarad_or_negative_fails(monkeypatch, tmp_path, charge, good):
    output = f"charge_rise = {charge}\ncharge_fall = 1e-15\n"
    monkeypatch.setattr(characterise, "capacitance_deck", lambda *arguments: "")
    monkeypatch.setattr(characterise, "run_ngspice", lambda deck, folder: output)
    corner = CORNERS["typ_1p20V_25C"]
    if good:
        rise, _ = pin_capacitance(cell("ling_mand_1"), "A", corner, None, tmp_path)
        assert rise == pytest.approx(-charge / corner.vdd * 1e12)
    else:
        with pytest.raises(MeasurementError, match="not plausible"):
            pin_capacitance(cell("ling_mand_1"), "A", corner, None, tmp_path)


@pytest.fixture(scope="module")
def kit_inverter(tmp_path_factory, root):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the kit inverter cannot be extracted")
    folder = tmp_path_factory.mktemp("kit")
    subprocess.run(["signoff", "extract", "signoff/ling.toml", "sg13g2_inv_1", "--to", str(folder)],
                   cwd=root, check=True, capture_output=True)
    return folder / "sg13g2_inv_1.spice"


def kit_capacitance(corner):
    text = (stdcell_folder() / f"lib/sg13g2_stdcell_{corner}.lib").read_text()
    body = text[text.index("cell (sg13g2_inv_1)"):]
    pin = body[body.index("pin (A)"):]
    return float(re.search(r"capacitance : ([0-9.eE-]+);", pin).group(1))


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_inverter_capacitance_matches_the_kit(kit_inverter, tmp_path, corner):
    # A second source for the figure: the kit's own Liberty value for sg13g2_inv_1.
    inverter = Cell(name="ling_inverter_check", inputs=["A"], outputs={"Y": "!A"},
                    stages=[Stage("Y", pulldown="A", pullup="A")], nmos_width=0.74, pmos_width=1.12, rows=None)
    inverter.name = "sg13g2_inv_1"
    rise, fall = pin_capacitance(inverter, "A", CORNERS[corner], kit_inverter, tmp_path)
    expected = kit_capacitance(corner)
    assert rise == pytest.approx(expected, rel=0.2)
    assert fall == pytest.approx(expected, rel=0.2)
