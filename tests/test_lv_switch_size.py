# ------------------------------------------------------------------
# test_lv_switch_size.py   LV switch sweep: variants, point, table
# ------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
sys.path.insert(0, str(SCRIPTS))
import sweep_common  # noqa: E402


def script(name):
    spec = importlib.util.spec_from_file_location(name, SCRIPTS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


size = script("lv_switch_size")
point = script("lv_switch_point")

CELL = "fujclamp_lv_switch_unit"
CELLS = ["fujclamp_lv_detector", CELL]
TOP = """\
* ------------------------------------------------------------------
* top.sp   a small top
* ------------------------------------------------------------------
.include fujclamp_lv_detector.sp
.include fujclamp_lv_switch_unit.sp
.subckt fujclamp_lv VDD VSS VSSC
* switch array, 3 units of 100 um
xs01     n1 g src VSS           fujclamp_lv_switch_unit
xs02     n1 g src VSS           fujclamp_lv_switch_unit
xs03     n1 g src VSS           fujclamp_lv_switch_unit
xdet     rail VSS hb bd x       fujclamp_lv_detector
.ends fujclamp_lv
"""
DECK = """\
* hbm bench: a discharge
.include ../../circuits/fujclamp_lv.sp
xdut pin 0 sw fujclamp_lv
.control
tran 1n 10n
wrdata hbm.dat rail
.endc
.end
"""


# ------------------------------------------------------------------
# variants
# ------------------------------------------------------------------
def test_variant_top_repeats_the_unit_and_finds_the_circuits(tmp_path):
    folder = tmp_path / "build" / "u05"
    text, count = size.variant_top(TOP, CELL, 5, folder, tmp_path / "circuits")
    assert count == 3
    lines = text.splitlines()
    units = [line for line in lines if line.endswith(CELL) and line.startswith("xs")]
    assert [line.split()[0] for line in units] == ["xs01", "xs02", "xs03", "xs04", "xs05"]
    assert all(line.split()[1:4] == ["n1", "g", "src"] for line in units)
    assert ".include ../../circuits/fujclamp_lv_detector.sp" in lines
    assert "* switch array, 5 units of 100 um" in lines
    assert lines[0].startswith("* Generated") and "xdet     rail VSS hb bd x       fujclamp_lv_detector" in lines
    assert size.variant_top(TOP, CELL, 2, folder, tmp_path)[0].count(f"{CELL}\n") == 2


@pytest.mark.parametrize("top, message", [
    (TOP.replace(CELL + "\n", "nokit_unit\n"), "no instance"),
    (TOP.replace("xs02     n1 g src VSS           fujclamp_lv_switch_unit\n",
                 "xs02     n1 g src VSS           fujclamp_lv_switch_unit\nxc1 n1 VSS cparasitic c=1f\n"),
     "not one block"),
])
def test_variant_top_without_one_block_of_units_fails(tmp_path, top, message):
    with pytest.raises(size.SizeError, match=message):
        size.variant_top(top, CELL, 4, tmp_path, tmp_path)


def test_variant_deck_takes_the_variant_and_its_probes():
    text = size.variant_deck(DECK, "hbm", "fujclamp_lv.sp", "let probe = v(xdut.g)\nwrdata switch.dat probe\n")
    lines = text.splitlines()
    assert lines[0].startswith("* hbm bench: a discharge") and "generated" in lines[0]
    assert ".include fujclamp_lv.sp" in lines and "../../circuits" not in text
    assert lines.index("wrdata switch.dat probe") == lines.index(".endc") - 1
    assert lines.index("wrdata hbm.dat rail") < lines.index("let probe = v(xdut.g)")


@pytest.mark.parametrize("deck, message", [
    (DECK.replace("* hbm bench", "hbm bench"), "no title"),
    (DECK.replace(".include ../../circuits/fujclamp_lv.sp\n", ""), "0 includes"),
    (DECK.replace(".endc\n", ""), "0 .endc"),
    (DECK.replace(".endc\n", ".endc\n.control\n.endc\n"), "2 .endc"),
])
def test_variant_deck_garbled_fails(deck, message):
    with pytest.raises(size.SizeError, match=message):
        size.variant_deck(deck, "hbm", "fujclamp_lv.sp")


def test_unit_deck_lifts_the_source_and_rides_the_gate_on_the_drain(tmp_path):
    drive = {"vgs": 1.44, "source": 0.19, "diode": 0.97}
    text = size.unit_deck(CELL, tmp_path / "circuits", tmp_path / "build", "tt", drive, {14: 0.069, 20: 0.048},
                          2.0, 0.005)
    lines = text.splitlines()
    assert lines[0].startswith("* unit_dc bench")
    assert ".include ../circuits/fujclamp_lv_switch_unit.sp" in lines
    assert "vgate_l  gl     s    1.44" in lines and "vsource  s      0    0.19" in lines
    assert "vlift    d      dl   -0.19" in lines and "vgate_f  gf     df   0.97" in lines
    assert "meas dc vds_u14_v when ids_lifted=0.069" in lines
    assert "meas dc vds_follow_u20_v when ids_follow=0.048" in lines
    assert "dc vdrain 0 2 0.005" in lines


def test_unit_width_is_read_from_the_cell(tmp_path):
    cell = tmp_path / "unit.sp"
    cell.write_text("xn  D G S SUB  sg13_lv_nmos  w=100u l=0.13u ng=20\n")
    assert size.unit_width_um(cell, CELL) == 100.0
    cell.write_text("xn  D G S SUB  sg13_lv_nmos  l=0.13u ng=20\n")
    with pytest.raises(size.SizeError, match="0 device widths"):
        size.unit_width_um(cell, CELL)


# ------------------------------------------------------------------
# operating point
# ------------------------------------------------------------------
def switch_waves(peak_a=1.0, peak_ns=10.0, copy_scale=0.9):
    """A switch current that rises linearly and decays, and node voltages that follow it, in both copies."""
    time = np.linspace(0, 400e-9, 4001)
    peak_s = peak_ns * 1e-9
    shape = np.where(time < peak_s, time / peak_s, np.exp(-(time - peak_s) / 150e-9))
    waves = {"time": time}
    for suffix, scale in (("", copy_scale), ("_b", 1.0)):
        current = peak_a * scale * shape
        source = 0.2 * current
        drain = source + 0.5 * current
        rail = drain + 1.0 * current
        waves["isw" + suffix] = current
        waves["sw_source" + suffix] = source
        waves["sw_drain" + suffix] = drain
        waves["sw_rail" + suffix] = rail
        waves["sw_gate" + suffix] = rail - 0.01 * current
    return waves


def test_point_known_answer():
    found = point.figures(switch_waves(), 1.2)
    assert found["point_ids_a_nopnp"] == pytest.approx(1.0)
    assert found["point_vds_v_nopnp"] == pytest.approx(0.5)
    assert found["point_diode_v_nopnp"] == pytest.approx(1.0)
    assert found["point_source_v_nopnp"] == pytest.approx(0.2)
    assert found["point_vgs_v_nopnp"] == pytest.approx(1.49)
    assert found["point_rail_v_nopnp"] == pytest.approx(1.7)
    assert found["point_ns_nopnp"] == pytest.approx(10.0)
    assert found["point_ids_a"] == pytest.approx(0.9)
    assert found["point_vds_v"] == pytest.approx(0.45)
    # armed at 0.36 V on the rail, 1.53 V at the peak in the copy with the estimates
    assert found["gate_t90_inner_ns"] == pytest.approx(10 * 0.36 / 1.53, abs=0.01)


def test_point_follows_the_peak_in_time():
    found = point.figures(switch_waves(peak_ns=20.0), 1.2)
    assert found["point_ns"] == pytest.approx(20.0) and found["point_ns_nopnp"] == pytest.approx(20.0)


def test_point_of_an_unfired_switch_fails():
    with pytest.raises(MeasureError, match="below"):
        point.figures(switch_waves(peak_a=0.05), 1.2)


def write_switch(path, waves, drop=None):
    names = ["time"] + [name for name in point.COLUMNS if name != drop]
    rows = np.column_stack([waves[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows))


def test_point_main_prints_figures(tmp_path, capsys):
    write_switch(tmp_path / "switch.dat", switch_waves())
    assert point.main(["--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    assert "point_vds_v_nopnp = 0.5\n" in capsys.readouterr().out


@pytest.mark.parametrize("damage, message", [
    ("missing", "no such waveform"),
    ("column", "no column sw_gate_b"),
    ("garbled", "could not convert"),
    ("supply", "no supply"),
])
def test_point_main_missing_or_garbled_input_fails(tmp_path, capsys, damage, message):
    path = tmp_path / "switch.dat"
    if damage != "missing":
        write_switch(path, switch_waves(), drop="sw_gate_b" if damage == "column" else None)
    if damage == "garbled":
        path.write_text(path.read_text().replace("e-", "x-", 1))
    arguments = ["--dir", str(tmp_path)] + ([] if damage == "supply" else ["--vdd", "1.2"])
    assert point.main(arguments) == 1
    assert message in capsys.readouterr().err


# ------------------------------------------------------------------
# worst over the corners
# ------------------------------------------------------------------
def test_worst_picks_the_largest_in_either_order():
    assert size.worst([("tt", 1.9), ("fast", 2.1), ("slow", 2.0)]) == ("fast", 2.1)
    assert size.worst([("slow", 2.0), ("fast", 2.1), ("tt", 1.9)]) == ("fast", 2.1)
    assert size.worst([("tt", 1.9), ("fast", 2.1)], larger=False) == ("tt", 1.9)
    assert size.worst([("fast", 2.1), ("tt", 1.9)], larger=False) == ("tt", 1.9)


def test_worst_takes_a_missing_figure_as_worst():
    assert size.worst([("tt", 1.9), ("slow", None), ("fast", 2.1)]) == ("slow", None)
    with pytest.raises(size.SizeError):
        size.worst([])


def test_optional_figure_reading_none_is_left_out():
    text = "unit_dc_tt tt: vds_u14_v=none, vds_u16_v=0.71\n"
    assert sweep_common.result_lines(text, "unit_dc_tt", ["vds_u14_v"]) == {("tt", ""): {"vds_u16_v": "0.71"}}
    assert isinstance(sweep_common.result_lines(text, "unit_dc_tt")[("tt", "")], str)
    garbled = "unit_dc_tt tt: vds_u14_v=nine, vds_u16_v=0.71\n"
    assert isinstance(sweep_common.result_lines(garbled, "unit_dc_tt", ["vds_u14_v"])[("tt", "")], str)


# ------------------------------------------------------------------
# whole sweep on made-up signoff output
# ------------------------------------------------------------------
SETTINGS = """\
config = "signoff/fujclamp_lv.toml"
top    = "circuits/fujclamp_lv.sp"
cell   = "fujclamp_lv_switch_unit"
units  = [14, 18]
discharge_corners = ["tt", "fast"]
leakage_corners   = ["fast"]
drain_stop = 2.0
drain_step = 0.005
"""


def hbm_line(bench, corner, count, peak_v):
    vds = 8.0 / count
    figures = {"peak_v": peak_v, "gate_t90_ns": 1.5, "gate_t90_inner_ns": 1.0, "switch_peak_a": 0.96}
    for suffix, current in (("", 0.87), ("_nopnp", 0.96)):
        figures.update({f"point_ids_a{suffix}": current, f"point_vgs_v{suffix}": 0.97 + vds,
                        f"point_vds_v{suffix}": vds, f"point_diode_v{suffix}": 0.97,
                        f"point_source_v{suffix}": 0.19, f"point_rail_v{suffix}": 1.6, f"point_ns{suffix}": 10.0})
    return f"{bench} {corner}: " + ", ".join(f"{name}={value:g}" for name, value in figures.items()) + "\n"


def fake_sim(broken=None):
    def simulate(config, benches, corners, out, at=None, jobs=1):
        text = ""
        for bench in benches:
            for corner in corners:
                folder = out / "spec" / bench / corner
                folder.mkdir(parents=True, exist_ok=True)
                (folder / "cells.spice").write_text("".join(f"* {cell}\n" for cell in CELLS))
                if (bench, corner) == broken:
                    text += f"{bench} {corner}: ngspice: Timestep too small\n"
                elif bench.startswith("hbm_u"):
                    count = int(bench[5:])
                    peak_v = {14: 2.1, 18: 1.95}[count] + (0.04 if corner == "fast" else 0)
                    text += hbm_line(bench, corner, count, peak_v)
                elif bench.startswith("idle_u"):
                    count = int(bench[6:])
                    text += f"{bench} {corner}: idd_na={count * 150 + 60:g}, switch_na={count * 150:g}\n"
                else:
                    text += (f"{bench} {corner}: vds_u14_v=none, vds_follow_u14_v=0.61, vds_u18_v=0.48, "
                             "vds_follow_u18_v=0.47, ids_ground_0v5_a=0.0564, ids_lifted_0v5_a=0.0546\n")
        return text, 1 if broken else 0
    return simulate


def sweep_run(tmp_path, monkeypatch, broken=None):
    monkeypatch.setattr(size, "OUT", tmp_path / "out")
    monkeypatch.setattr(size, "simulate", fake_sim(broken))
    monkeypatch.setattr(size, "library_cells", lambda config: CELLS)
    settings = tmp_path / "settings.toml"
    settings.write_text(SETTINGS)
    table = tmp_path / "lv_switch_size.md"
    return size.main(settings, table), table.read_text()


def test_sweep_table_known_answer(tmp_path, monkeypatch):
    status, text = sweep_run(tmp_path, monkeypatch)
    assert status == 0
    assert "| 14 | 1400 | 2.10 | 2.14 | 1.50 | 1.50 | 2.16 | 2.10 |" in text
    assert "| 18 | 1800 | 1.95 | 1.99 | 1.50 | 1.50 | 2.76 | 2.70 |" in text
    assert "| 14 | 2.14 | fast | 1.50 | tt | 1.00 | tt |" in text
    assert "| 18 | fast | 0.960 | 53.3 | 1.41 | 0.444 | 0.970 | 0.190 | 1.60 | 10.0 |" in text
    assert "| tt | gate fixed | above 2 | 0.480 |" in text
    assert "| tt | gate on the drain | 0.610 | 0.470 |" in text
    assert "| fast | 1.41 | 0.970 | 0.190 | 0.960 | 56.4 | 54.6 |" in text
    assert "Runs without figures" not in text
    decks = tmp_path / "out"
    assert (decks / "u14" / "hbm.sp").is_file() and (decks / "u18" / "fujclamp_lv.sp").is_file()
    assert (decks / "unit_dc_fast.sp").read_text().count("vgate_l  gl     s    1.41") == 1
    config = (decks / "lv_switch_size.toml").read_text()
    assert 'name = "peak_rail_hbm_u14"' in config and "stretch = true" in config


def test_sweep_run_without_figure_is_recorded_and_fails(tmp_path, monkeypatch):
    status, text = sweep_run(tmp_path, monkeypatch, broken=("hbm_u18", "fast"))
    assert status == 1
    assert "| 18 | 1800 | 1.95 | no figure |" in text
    assert "| 18 | no figure | fast |" in text
    assert "| fast | no figure: no operating point from the hbm bench |" in text
    assert "| (18, 'fast') | ngspice: Timestep too small |" in text
