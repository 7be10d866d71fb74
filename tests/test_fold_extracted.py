# ------------------------------------------------------------------
# test_fold_extracted.py   folding of per-finger extracted devices
# ------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "fold_extracted.py"


@pytest.fixture(scope="module")
def fold():
    spec = importlib.util.spec_from_file_location("fold_extracted", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def device(text, model):
    lines = [line for line in text.splitlines() if f" {model} " in line]
    assert len(lines) == 1, lines
    words = lines[0].split()
    return words[1:5], dict(word.split("=") for word in words if "=" in word)


def folded(fold, extracted=None):
    schematic = (CASES / "fold_pair.sp").read_text()
    extracted = extracted if extracted is not None else (CASES / "fold_pair.spice").read_text()
    return fold.fold(schematic, extracted, "fold_pair")


# ------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------
def test_fingers_fold_into_the_schematic_form(fold):
    text, fingers, devices = folded(fold)
    assert (fingers, devices) == (7, 2)
    nets, params = device(text, "sg13_hv_nmos")
    assert nets == ["D", "G", "S", "SUB"]
    assert (params["w"], params["l"], params["ng"]) == ("20u", "0.6u", "4")
    nets, params = device(text, "sg13_hv_pmos")
    assert nets == ["A", "K", "K", "K"]
    assert (params["w"], params["ng"], params["m"]) == ("50u", "1", "3")


def test_junctions_are_summed_on_the_net_each_side_touches(fold):
    # fingers X1 and X3 are drawn the other way round, so their source
    # areas lie on D
    text, _, _ = folded(fold)
    _, params = device(text, "sg13_hv_nmos")
    assert (params["ad"], params["as"]) == ("12.5p", "10.25p")
    assert (params["pd"], params["ps"]) == ("15u", "12.5u")


def test_copies_share_the_junctions_evenly(fold):
    text, _, _ = folded(fold)
    _, params = device(text, "sg13_hv_pmos")
    assert (params["ad"], params["as"], params["pd"], params["ps"]) == ("6p", "4p", "40u", "20u")


def test_first_finger_reversed_gives_the_same_device(fold):
    # the same fingers listed from X1, so that S is the first drain seen;
    # the schematic's orientation still names the sides
    lines = (CASES / "fold_pair.spice").read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("X0 "))
    lines[start], lines[start + 1] = lines[start + 1], lines[start]
    text, _, _ = folded(fold, "\n".join(lines))
    nets, params = device(text, "sg13_hv_nmos")
    assert nets == ["D", "G", "S", "SUB"]
    assert (params["ad"], params["as"]) == ("12.5p", "10.25p")


def test_without_a_schematic_match_the_first_drain_names_the_sides(fold):
    # bulk on K matches no schematic device; X1 listed first puts S as drain
    lines = (CASES / "fold_pair.spice").read_text().replace(" SUB sg13_hv_nmos", " K sg13_hv_nmos").splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("X0 "))
    lines[start], lines[start + 1] = lines[start + 1], lines[start]
    text, _, _ = folded(fold, "\n".join(lines))
    nets, params = device(text, "sg13_hv_nmos")
    assert nets == ["S", "G", "D", "K"]
    assert (params["ad"], params["as"]) == ("10.25p", "12.5p")


def test_capacitors_are_kept(fold):
    text, _, _ = folded(fold)
    assert "Cw0 D G 3.5e-15" in text and "Cw1 A SUB 1e-15" in text


def test_fingers_on_another_gate_stay_apart(fold):
    extracted = (CASES / "fold_pair.spice").read_text().replace("X3 S G D SUB", "X3 S K D SUB")
    text, _, devices = folded(fold, extracted)
    assert devices == 3
    assert "w=15u l=0.6u ng=3" in text and "w=5u l=0.6u ng=1" in text


# ------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------
def test_missing_netlist_fails(fold, tmp_path):
    assert fold.main([str(CASES / "fold_pair.sp"), str(tmp_path / "fold_pair.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("damage", [
    ("X2 D G S SUB sg13_hv_nmos", "X2 D G sg13_hv_nmos"),
    ("w=5u l=0.6u pre_layout=0\nX3", "w=5u l=0.6u ng=2 pre_layout=0\nX3"),
    ("ad=0.5p", "ad=0.5q"),
    (".subckt fold_pair D G S SUB A K", ".subckt fold_pair D G S SUB A"),
    (".ends fold_pair", ""),
])
def test_garbled_netlist_fails(fold, tmp_path, damage):
    text = (CASES / "fold_pair.spice").read_text()
    assert damage[0] in text
    broken = tmp_path / "fold_pair.spice"
    broken.write_text(text.replace(damage[0], damage[1], 1))
    assert fold.main([str(CASES / "fold_pair.sp"), str(broken), str(tmp_path / "out.spice")]) == 1


# ------------------------------------------------------------------
# kit ESD devices from the kit's deck
# ------------------------------------------------------------------
def esd_folded(fold, deck=None):
    schematic = (CASES / "fold_esd.sp").read_text()
    extracted = (CASES / "fold_esd.spice").read_text()
    deck = deck if deck is not None else (CASES / "fold_esd.cir").read_text()
    return fold.fold(schematic, extracted, "fold_esd", deck)


def test_esd_devices_take_the_kit_terminal_order(fold):
    # the deck writes C B E, the kit's subcircuit takes VDD PAD VSS (C E B)
    text, fingers, devices = esd_folded(fold)
    assert (fingers, devices) == (0, 2)
    lines = [line.split() for line in text.splitlines() if line.startswith("Xk")]
    assert lines == [["Xk0", "VDD", "PAD", "VSS", "diodevss_2kv"], ["Xk1", "VDD", "PAD", "VSS", "diodevss_2kv"]]
    assert "C0 PAD VSS 0.1p" in text and "C1 VDD VSS 2e-14" in text
    assert ".subckt fold_esd PAD VDD VSS" in text


def test_esd_cell_written_by_the_command(fold, tmp_path):
    out = tmp_path / "fold_esd.spice"
    argv = ["--devices", str(CASES / "fold_esd.cir"), str(CASES / "fold_esd.sp"), str(CASES / "fold_esd.spice"), str(out)]
    assert fold.main(argv) == 0
    assert out.read_text().count(" diodevss_2kv") == 2


def test_cell_with_neither_mos_nor_deck_fails(fold, tmp_path):
    argv = [str(CASES / "fold_esd.sp"), str(CASES / "fold_esd.spice"), str(tmp_path / "out.spice")]
    assert fold.main(argv) == 1


@pytest.mark.parametrize("damage", [
    ("D$2 VDD VSS PAD diodevss_2kv m=1", "D$2 VDD VSS PAD dantenna m=1"),
    ("D$2 VDD VSS PAD diodevss_2kv m=1", "D$2 VDD VSS PAD diodevss_2kv m=2"),
    ("D$2 VDD VSS PAD diodevss_2kv m=1", "D$2 VDD VSS $7 diodevss_2kv m=1"),
    ("D$2 VDD VSS PAD diodevss_2kv m=1", "D$2 VDD PAD diodevss_2kv m=1"),
    ("D$2 VDD VSS PAD diodevss_2kv m=1", "R$2 VDD VSS PAD diodevss_2kv m=1"),
    (".SUBCKT fold_esd VSS VDD PAD", ".SUBCKT fold_esd VSS VDD"),
    (".ENDS fold_esd", ""),
])
def test_garbled_deck_netlist_fails(fold, tmp_path, damage):
    text = (CASES / "fold_esd.cir").read_text()
    assert damage[0] in text
    broken = tmp_path / "fold_esd.cir"
    broken.write_text(text.replace(damage[0], damage[1], 1))
    out = tmp_path / "out.spice"
    argv = ["--devices", str(broken), str(CASES / "fold_esd.sp"), str(CASES / "fold_esd.spice"), str(out)]
    assert fold.main(argv) == 1
    assert not out.exists()


def test_deck_without_devices_fails(fold):
    deck = ".SUBCKT fold_esd VSS VDD PAD\n.ENDS fold_esd\n"
    with pytest.raises(fold.FoldError):
        esd_folded(fold, deck)


def test_missing_deck_netlist_fails(fold, tmp_path):
    argv = ["--devices", str(tmp_path / "fold_esd.cir"), str(CASES / "fold_esd.sp"), str(CASES / "fold_esd.spice"),
            str(tmp_path / "out.spice")]
    assert fold.main(argv) == 1
