# ------------------------------------------------------------------
# test_well_network.py   bulk-network comparison script
# ------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "well_network.py"


@pytest.fixture()
def script(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("well_network", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "WORK", tmp_path)
    return module


def cards(text):
    start = text.index(".model sg13g2_hv_pmos_psp ")
    return text[:start], text[start:text.index(".model", start + 10)]


def test_zeroed_copy_changes_the_pmos_card_alone(script):
    kit = (script.kit_copy(False) / "sg13g2_moshv_parm.lib").read_text()
    zeroed = (script.kit_copy(True) / "sg13g2_moshv_parm.lib").read_text()
    kit_before, kit_pmos = cards(kit)
    zeroed_before, zeroed_pmos = cards(zeroed)
    assert zeroed_before == kit_before
    assert "'0.002 * ng/w'" in kit_pmos and "'0.002 * ng/w'" not in zeroed_pmos
    assert "rbulko" in zeroed_pmos and "'1e-9 * ng/w'" in zeroed_pmos
    assert len(zeroed) < len(kit)


def test_missing_models_fail(script, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(SystemExit) as stop:
        script.run(empty)
    assert "ngspice failed" in str(stop.value)
