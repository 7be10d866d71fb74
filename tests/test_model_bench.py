# ------------------------------------------------------------------
# test_model_bench.py   the model bench's netlist handling and failures
# ------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_top_counts_and_estimates():
    top = bench.top_figures()
    assert top["diode_units"] == 4
    assert top["switch_units"] == 20
    assert top["r_rail"] == pytest.approx(0.3)
    assert top["r_gnd"] == pytest.approx(0.2)
    assert top["c_rail"] == pytest.approx(0.5e-12)


def test_top_netlist_drops_given_blocks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fujclamp_switch_unit D G S SUB\n.ends\n")
    text = bench.top_netlist(netlist)
    assert "fujclamp_switch_unit.sp" not in text
    assert f".include {ROOT / 'circuits' / 'fujclamp_detector.sp'}" in text
    assert ".subckt fujclamp VDD VSS VSSC" in text


def test_with_includes_keeps_the_title():
    deck = "* title\n.include ../circuits/fujclamp.sp\nr1 a 0 1\n.end\n"
    lines = bench.with_includes(deck, ["/x/header.spice", "/x/cells.spice"]).splitlines()
    assert lines[:3] == ["* title", ".include /x/header.spice", ".include /x/cells.spice"]
    assert "../circuits" not in "\n".join(lines)


def test_at_level_sets_one_line():
    deck = (ROOT / "benches" / "hbm.sp").read_text()
    assert ".param hbm_v = 2000" in bench.at_level(deck, 2000)
    with pytest.raises(bench.BenchError):
        bench.at_level(deck.replace(".param hbm_v", "* hbm_v"), 2000)


def test_echoed_once_and_numeric():
    assert bench.echoed("c_gate_f = 6.2e-12\n", "c_gate_f") == pytest.approx(6.2e-12)
    for log in ("", "c_gate_f = 1\nc_gate_f = 2\n", "c_gate_f = nan\n", "c_gate_f = x\n"):
        with pytest.raises(bench.BenchError):
            bench.echoed(log, "c_gate_f")


def test_failed_simulation_fails(tmp_path):
    deck = "* broken\nxdut a 0 nokit_cell\nva a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(bench.BenchError):
        bench.simulate(tmp_path / "run", "broken", deck)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()
