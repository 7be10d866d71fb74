# ------------------------------------------------------------------
# test_lv_leakage_check.py   Liberty and netlist readers of the check
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import lv_leakage_check as check   # noqa: E402

CASE = (ROOT / "tests" / "cases" / "leakage_small.lib").read_text()

NETLIST = """
.subckt inv_a Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
.subckt inv_c Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
"""


def test_leakage_by_state_reads_each_state_in_watts():
    found = check.leakage_by_state(CASE, "inv_a")
    assert found == {"A&!Y": pytest.approx(82.5e-12), "!A&Y": pytest.approx(43.5e-12)}


def test_leakage_of_a_quoted_cell_and_value():
    assert check.leakage_by_state(CASE, "inv_b") == {"A&!Y": pytest.approx(12e-12)}


def test_leakage_follows_the_unit():
    found = check.leakage_by_state(CASE.replace('"1pW"', '"1nW"'), "inv_a")
    assert found["A&!Y"] == pytest.approx(82.5e-9)


@pytest.mark.parametrize("text, cell", [
    (CASE, "inv_missing"),
    (CASE.replace("value : 82.5;", "value : 8x2.5;"), "inv_a"),
    (CASE.replace('leakage_power_unit : "1pW";', ""), "inv_a"),
    (CASE.replace('"1pW"', '"1qW"'), "inv_a"),
    (CASE.replace('when : "A&!Y";\n    }\n    leakage_power', '}\n    leakage_power', 1), "inv_a"),
], ids=["missing cell", "garbled value", "no unit", "unknown unit", "no when"])
def test_bad_liberty_fails(text, cell):
    with pytest.raises(check.CheckError):
        check.leakage_by_state(text, cell)


def test_devices_picks_n_and_p():
    found = check.devices(NETLIST, "inv_a")
    assert "sg13_lv_nmos" in found["N"] and "w=740.00n" in found["N"]
    assert "sg13_lv_pmos" in found["P"] and "w=1.12u" in found["P"]


@pytest.mark.parametrize("cell", ["inv_c", "inv_missing"])
def test_devices_of_a_wrong_cell_fail(cell):
    with pytest.raises(check.CheckError):
        check.devices(NETLIST, cell)


def test_deck_sets_corner_and_input():
    text = check.deck(["XN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u"], "mos_ff", 1.32, -40, "1")
    assert "cornerMOSlv.lib mos_ff" in text
    assert ".temp -40" in text
    assert "va a 0 1.32" in text
    assert "vdd vdd 0 1.32" in text
