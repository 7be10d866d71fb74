# ------------------------------------------------------------------
# test_circuits.py   netlist rules read from the circuit files
# ------------------------------------------------------------------
import re
from pathlib import Path

import pytest

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
OWN = {path.stem for path in CIRCUITS.glob("*.sp")}
RATED_LENGTH_UM = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}


def devices(path):
    """(instance, nodes, model, parameters) of each x line, continuations joined."""
    text = re.sub(r"\n\+", " ", path.read_text())
    found = []
    for line in text.splitlines():
        line = re.split(r"\s\$\s|;", line)[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        fields = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        found.append((words[0], fields[:-1], fields[-1], parameters))
    return found


def microns(text):
    match = re.fullmatch(r"([0-9.]+)u", text)
    assert match, f"length {text!r} is not in um"
    return float(match[1])


# ------------------------------------------------------------------
# gate lengths where a gate holds the rail
# ------------------------------------------------------------------
@pytest.mark.parametrize("name", ["fujclamp_detector", "fujclamp_buffer", "fujclamp_hold", "fujclamp_switch_unit"])
def test_rail_gates_at_rated_length(name):
    listed = []
    for instance, nodes, model, parameters in devices(CIRCUITS / f"{name}.sp"):
        if model in RATED_LENGTH_UM:
            length = microns(parameters["l"])
            listed.append(f"{name}.{instance} {model} L {length} um")
            assert length >= RATED_LENGTH_UM[model], listed[-1]
    assert listed, f"no MOS found in {name}"
    print("\n".join(listed))


def test_diode_gates_hold_only_the_junction_drop():
    for instance, nodes, model, parameters in devices(CIRCUITS / "fujclamp_diode_unit.sp"):
        drain, gate, source, bulk = nodes
        assert gate == source == bulk == "K", instance
        assert drain == "A", instance


def test_reverse_diodes_have_their_cathode_on_the_rail():
    found = devices(CIRCUITS / "fujclamp_reverse_unit.sp")
    assert found
    for instance, nodes, model, parameters in found:
        guard, cathode, anode = nodes
        assert model == "diodevss_2kv", instance
        assert guard == cathode == "K" and anode == "SUB", instance
    for instance, nodes, model, parameters in devices(CIRCUITS / "fujclamp.sp"):
        if model == "fujclamp_reverse_unit":
            assert nodes == ["rail", "anode"], instance


# ------------------------------------------------------------------
# instances of the project's own subcircuits
# ------------------------------------------------------------------
def test_no_multiplier_on_own_subcircuits():
    checked = 0
    for path in CIRCUITS.glob("*.sp"):
        for instance, nodes, model, parameters in devices(path):
            if model in OWN:
                checked += 1
                assert "m" not in parameters, f"{path.name}: {instance} has m="
    assert checked >= 28


def test_top_instances():
    models = [model for _, _, model, _ in devices(CIRCUITS / "fujclamp.sp")]
    assert models.count("fujclamp_diode_unit") == 8
    assert models.count("fujclamp_switch_unit") == 20
    assert models.count("fujclamp_reverse_unit") == 4
    assert models.count("fujclamp_detector") == 1
    assert models.count("fujclamp_buffer") == 1
    assert models.count("fujclamp_hold") == 1
    assert models.count("fujclamp_pnp_estimate") == 8


def test_pnp_estimate_is_one_device_at_unit_area():
    text = re.sub(r"\n\+", " ", (CIRCUITS / "fujclamp_pnp_estimate.sp").read_text())
    bipolars = [line.split() for line in text.splitlines() if line.lower().startswith("q")]
    assert len(bipolars) == 1
    parameters = dict(word.lower().split("=", 1) for word in bipolars[0] if "=" in word)
    assert parameters == {"area": "1"}


def test_no_antenna_diodes():
    for path in CIRCUITS.glob("*.sp"):
        assert "antenna" not in path.read_text().lower(), path.name
