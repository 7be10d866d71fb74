# ------------------------------------------------------------------
# test_lv_compare.py   LV switch comparison: runs, search and table
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import lv_compare  # noqa: E402
from kit_netlist import CORE_NETS, CORE_PAD_CELL, kit_clamp  # noqa: E402

CASE = ROOT / "tests" / "cases" / "kit_io.spi"
CELLS = ["fujclamp_lv_detector", "fujclamp_lv_switch_unit"]
CORNERS = ["tt", "slow", "fast"]
RUNS = {("lv", "idle"): "idle", ("lv", "hbm"): "hbm", ("kit", "idle"): "kit_idle", ("kit", "hbm"): "kit_hbm"}
SUPPLIES = [("fast", "Leakage, fast 1.32 V 70 C"), ("tt", "Quiescent, tt 1.2 V 27 C")]

OUTPUT = """\
+ signoff sim build/lv_compare/lv_compare.toml idle hbm kit_idle kit_hbm --corner tt,slow,fast
idle tt: idd_na=74.836, switch_na=71.316, rail_v=1.2
idle slow: idd_na=3.9021, switch_na=3.5
idle fast: idd_na=2771.5, switch_na=2702.1, trigger_na=53.4
hbm tt: peak_v_pnp=1.9, peak_v=1.9312, first_peak_v=1.71, gate_t90_ns=1.8
hbm slow: peak_v=1.9104, first_peak_v=1.65, gate_t90_ns=2.1
hbm fast: peak_v=1.9687, first_peak_v=1.75, gate_t90_ns=1.6
kit_idle tt: idd_na=0.083, switch_na=0.05
kit_idle slow: idd_na=0.0011, switch_na=0.001
kit_idle fast: idd_na=1.52, switch_na=1.3
kit_hbm tt: peak_v=6.84, first_peak_v=3.1, gate_t90_ns=0.35
kit_hbm slow: peak_v=6.86, first_peak_v=3.2, gate_t90_ns=0.35
kit_hbm fast: peak_v=6.71, first_peak_v=3.0, gate_t90_ns=0.35
row leakage, met on the schematic: 2771.5 nA (at most 8000) at fast
Not a sign-off. Schematic of fujclamp_lv_detector, fujclamp_lv_switch_unit; runs in build/lv_compare/runs/lv_kit/spec
"""


def run_folders(out, names, corners=CORNERS, extracted=False):
    for name in names:
        for corner in corners:
            folder = out / "spec" / name / corner
            folder.mkdir(parents=True, exist_ok=True)
            suffix = ", extracted by the project" if extracted else ""
            (folder / "cells.spice").write_text("".join(f"* {cell}{suffix}\n" for cell in CELLS))


def collected(tmp_path, text=OUTPUT, extracted=False):
    out = tmp_path / "runs"
    run_folders(out, RUNS.values(), extracted=extracted)
    return lv_compare.collect(text, 1, out, CORNERS, RUNS, CELLS)


# ------------------------------------------------------------------
# signoff output
# ------------------------------------------------------------------
def test_figures_read_from_the_result_lines(tmp_path):
    results = collected(tmp_path)
    assert len(results) == len(RUNS) * len(CORNERS)
    assert all(not found.failure for found in results.values())
    assert lv_compare.figure(results[("lv", "hbm", "fast")], "peak_v") == 1.9687
    assert lv_compare.figure(results[("lv", "idle", "fast")], "idd_na") == 2771.5
    assert lv_compare.figure(results[("kit", "idle", "slow")], "idd_na") == 0.0011
    assert lv_compare.figure(results[("kit", "hbm", "tt")], "peak_v") == 6.84
    assert results[("lv", "idle", "tt")].netlist == "schematic"


@pytest.mark.parametrize("old, new, key, reason", [
    ("hbm slow: peak_v=1.9104, ", "hbm slow: ", ("lv", "hbm", "slow"), "no peak_v"),
    ("idle fast: idd_na=2771.5,", "idle fast: idd_na=nan,", ("lv", "idle", "fast"), "idd_na=nan"),
    ("kit_hbm fast: peak_v=6.71,", "kit_hbm fast: peak_v=6.7.1,", ("kit", "hbm", "fast"), "peak_v=6.7.1"),
    ("kit_idle tt: idd_na=0.083, switch_na=0.05", "kit_idle tt: ngspice: Timestep too small; see run.log",
     ("kit", "idle", "tt"), "Timestep too small"),
    ("idle tt: idd_na=74.836, switch_na=71.316, rail_v=1.2\n", "", ("lv", "idle", "tt"), "no result line"),
], ids=["missing figure", "nan", "garbled number", "failed run", "missing line"])
def test_a_missing_or_garbled_figure_fails(tmp_path, old, new, key, reason):
    assert old in OUTPUT
    results = collected(tmp_path, OUTPUT.replace(old, new))
    found = results[key]
    assert found.failure and reason in found.failure
    assert found.figures == {}
    with pytest.raises(lv_compare.RunError):
        lv_compare.figure(found, key[1] == "hbm" and "peak_v" or "idd_na")
    others = [item for name, item in results.items() if name != key]
    assert all(not item.failure for item in others)


def test_two_lines_for_one_run_fail_every_corner(tmp_path):
    results = collected(tmp_path, OUTPUT + "kit_hbm tt: peak_v=6.9\n")
    assert all("two result lines" in results[("kit", "hbm", corner)].failure for corner in CORNERS)


def test_extracted_cells_are_not_taken_for_the_schematic(tmp_path):
    results = collected(tmp_path, extracted=True)
    assert all("not the schematic ones" in found.failure for found in results.values())


# ------------------------------------------------------------------
# worst corner
# ------------------------------------------------------------------
@pytest.mark.parametrize("peaks", [{"tt": 1.93, "slow": 1.91, "fast": 1.97},
                                   {"fast": 1.97, "slow": 1.91, "tt": 1.93}])
def test_worst_peak_is_the_highest_in_either_order(peaks):
    assert lv_compare.worst_peak(peaks) == ("fast", 1.97)


def test_worst_peak_follows_the_value_not_the_place():
    assert lv_compare.worst_peak({"tt": 2.6, "fast": 2.4}) == ("tt", 2.6)
    assert lv_compare.worst_peak({"tt": 2.4, "fast": 2.6}) == ("fast", 2.6)
    with pytest.raises(lv_compare.RunError):
        lv_compare.worst_peak({})


# ------------------------------------------------------------------
# width search
# ------------------------------------------------------------------
def bowl(units):
    """A worst peak that falls with width to 2.40 V at 70 units, then rises as the turn-on race takes over."""
    return 2.40 + 0.0004 * (units - 70) ** 2


def test_search_meets_the_limit_with_the_fewest_units():
    units, aim, tried = lv_compare.search(bowl, 18, target=1.97, limit=2.5)
    assert aim == "limit"
    # 2.40 + 0.0004 (70 - n)^2 <= 2.5 from n = 55
    assert 55 <= units <= 57 and bowl(units) <= 2.5
    assert all(bowl(count) > 2.5 for count in tried if count < 55)
    assert {18, 36, 72, 144} <= set(tried)
    assert 288 not in tried


def test_search_meets_the_target_when_it_can():
    def falling(units):
        return 3.0 - units / 100
    units, aim, tried = lv_compare.search(falling, 18, target=1.97, limit=2.5)
    assert aim == "lv"
    assert 103 <= units <= 108 and falling(units) <= 1.97
    assert max(tried) == 144


def test_search_takes_the_lowest_peak_when_nothing_meets():
    def high_bowl(units):
        return bowl(units) + 0.3
    units, aim, _ = lv_compare.search(high_bowl, 18, target=1.97, limit=2.5)
    assert aim == "lowest"
    assert abs(units - 70) <= 4


def test_search_at_its_largest_count_still_gives_a_width():
    units, aim, tried = lv_compare.search(bowl, 500, target=1.97, limit=2.5, most=400)
    assert (units, aim, list(tried)) == (500, "lowest", [500])


def test_search_narrows_a_start_that_already_meets():
    def falling(units):
        return 2.2 - units / 1000
    units, aim, _ = lv_compare.search(falling, 300, target=2.0, limit=2.5)
    assert aim == "lv"
    assert 190 <= units <= 210


# ------------------------------------------------------------------
# netlists and sizes
# ------------------------------------------------------------------
def test_thick_clamp_replaces_only_the_switch_units(tmp_path):
    text = lv_compare.TOP.read_text()
    netlist = lv_compare.thick_clamp(text, 40, lv_compare.OUT)
    lines = [line.split() for line in netlist.splitlines() if line.strip() and not line.startswith("*")]
    units = [words for words in lines if words[0].startswith("x") and words[-1] == lv_compare.THICK_UNIT]
    assert len(units) == 40
    assert all(words[1:5] == ["n1", "g", "src", "VSS"] for words in units)
    assert not any(lv_compare.SWITCH_UNIT in " ".join(words) for words in lines)
    assert ["xn", "D", "G", "S", "SUB", "sg13_hv_nmos", "w=100u", "l=0.45u", "ng=20"] in lines
    assert [".subckt", "thick_clamp", "VDD", "VSS", "VSSC", "pnp=1"] in lines
    kept = [line.split() for line in text.splitlines()
            if line.strip() and not line.startswith("*") and line.split()[0].lower().startswith("x")
            and lv_compare.SWITCH_UNIT not in line]
    assert all(words in lines for words in kept)
    includes = [words[1] for words in lines if words[0] == ".include"]
    assert includes and all((lv_compare.OUT / name).resolve().is_file() for name in includes)


@pytest.mark.parametrize("bench", lv_compare.BENCHES)
def test_every_lv_bench_has_both_variants(tmp_path, bench):
    source = ROOT / "benches" / "lv" / f"{bench}.sp"
    kit = lv_compare.deck_writer(tmp_path, "kit_", "kit_clamp.sp", "kit_clamp", "the kit's clamp")(bench, source)
    thick = lv_compare.deck_writer(tmp_path, "thick_40_", "thick_40.sp", "thick_clamp", "a thick switch",
                                   probes=None)(bench, source)
    assert kit == tmp_path / f"kit_{bench}.sp" and thick == tmp_path / f"thick_40_{bench}.sp"
    kit, thick = kit.read_text(), thick.read_text()
    assert "xdut pin" in kit and "kit_clamp" in kit and "fujclamp_lv pnp" not in kit
    assert "xbare pinb" in thick and "thick_clamp pnp=0" in thick
    assert "v(xdut.g)" in thick and ("v(xdut.n1)" in thick) == (bench == "idle")


def test_thick_clamp_refuses_a_top_without_switch_units():
    text = "\n".join(line for line in lv_compare.TOP.read_text().splitlines() if lv_compare.SWITCH_UNIT not in line)
    with pytest.raises(lv_compare.RunError):
        lv_compare.thick_clamp(text, 40, lv_compare.OUT)


def test_unit_estimate_matches_the_drawn_3v3_unit():
    width, height = lv_compare.unit_box_um(20, 5.75, 0.7)
    assert width == pytest.approx(28.4, rel=0.01)
    assert height == pytest.approx(15.4, rel=0.01)


def test_lv_switch_is_read_from_its_netlists():
    switch = lv_compare.lv_switch()
    assert switch.device == "sg13_lv_nmos"
    assert switch.width_um == pytest.approx(1800)
    assert switch.length_um == pytest.approx(0.13)
    assert switch.gate_um2 == pytest.approx(234)
    # 18 units of 20 fingers at (0.13 + 0.38) um plus 6.7 um, 5 + 9.6 um high
    assert switch.area_um2 == pytest.approx(18 * 16.9 * 14.6)


def test_core_pad_copy_clamps_the_core_rail():
    kit = kit_clamp(CASE, "kit_io.spi", pad_cell=CORE_PAD_CELL, nets=CORE_NETS, writer="scripts/lv_compare.py")
    lines = {line.split()[0]: line.split() for line in kit.text.splitlines() if line.strip() and line[0] != "*"}
    assert kit.pad_cell == "sg13g2_IOPadVdd"
    assert lines["Xnclamp"] == ["Xnclamp", "VSS", "VDD", "VDD", "g", "VSSC", "kit_Clamp_Pair"]
    assert lines["Xrcinv"] == ["Xrcinv", "VDD", "VSS", "x", "g", "kit_RCClampInverter"]
    assert kit.antennas == ["sg13g2_Clamp_Pair.XDGATE (dantenna)"]
    assert "Written by scripts/lv_compare.py" in kit.text


# ------------------------------------------------------------------
# table
# ------------------------------------------------------------------
def step(out, units, peaks, first):
    figures = {"first_peak_v": str(first), "first_peak_ns": "0.47"}
    found = {corner: lv_compare.Outcome({**figures, "peak_v": str(peak)},
                                        "", "schematic", out) for corner, peak in zip(CORNERS, peaks)}
    return lv_compare.Step(units, found)


def written(tmp_path, results, first=2.2):
    kit = kit_clamp(CASE, "kit_io.spi", pad_cell=CORE_PAD_CELL, nets=CORE_NETS)
    switches = {"lv": lv_compare.lv_switch(), "thick": lv_compare.thick_switch(54),
                "kit": lv_compare.Switch("sg13_hv_nmos", 6.6, 0.6, 2000.0, "drawn, sg13g2_Clamp_Pair")}
    steps = {36: step(tmp_path, 36, [2.6, 2.78, 2.5], 2.1), 54: step(tmp_path, 54, [2.3, 2.49, 2.35], first),
             72: step(tmp_path, 72, [2.2, 2.43, 2.3], 2.43)}
    for corner in CORNERS:
        results[("thick", "hbm", corner)] = steps[54].runs[corner]
        results[("thick", "idle", corner)] = lv_compare.Outcome({"idd_na": "120", "switch_na": "30",
                                                                 "trigger_na": "60"}, "",
                                                                "schematic", tmp_path)
    run = {"started": "now", "calls": [("lv_kit", 60.0, 0)], "config": tmp_path / "lv_compare.toml",
           "wall_min": 1.0, "supplies": SUPPLIES}
    path = tmp_path / "lv_compare.md"
    failed = lv_compare.write_table(path, results, CORNERS, switches, (steps, 54, "limit", 1.9687, 2.5), kit, run)
    return path.read_text(), failed


def test_table_has_one_row_a_clamp(tmp_path):
    text, failed = written(tmp_path, collected(tmp_path))
    assert failed == []
    lines = text.splitlines()
    assert lines[0].startswith("# ")
    assert "generated by `make lv-compare`" in lines[2] and "Every figure is from the schematic" in lines[2]
    assert "| Leakage, fast 1.32 V 70 C (nA) | Quiescent, tt 1.2 V 27 C (nA) |" in text
    assert "| fujclamp_lv (LV switch) | sg13_lv_nmos | 1,800 | 0.13 | 234 | 4,441, estimated | 1.93 | 1.91 | " \
           "1.97 | 2,770 | 74.8 |" in lines
    assert "| thick-oxide switch | sg13_hv_nmos | 5,400 | 0.45 | 2,430 | 18,370, estimated | 2.30 | 2.49 | " \
           "2.35 | 120 | 120 |" in lines
    assert "| kit's sg13g2_IOPadVdd | sg13_hv_nmos | 7 | 0.6 | 4 | 2,000, drawn, sg13g2_Clamp_Pair | 6.84 | " \
           "6.86 | 6.71 | 1.52 | 0.0830 |" in lines
    assert "| 36 | 3,600 | 2.60 | 2.78 | 2.50 | 2.78 (slow) | 2.10 V at 0.470 ns | above the limit |" in lines
    assert "| 54, chosen | 5,400 | 2.30 | 2.49 | 2.35 | 2.49 (slow) | 2.20 V at 0.470 ns | within the limit |" in lines
    assert "| 72 | 7,200 | 2.20 | 2.43 | 2.30 | 2.43 (slow) | 2.43 V at 0.470 ns | within the limit |" in lines
    # 2,770 nA in all and 2,702 nA through the switch at the fast corner
    assert "standby current, 2,770 nA, 2,700 nA of it through the switch and 53.4 nA in the trigger, at the " \
           "fast corner" in text
    assert "draws 120 nA, 30.0 nA of it through the switch and 60.0 nA in the trigger, at" in text
    assert "draws 1.52 nA, 1.30 nA of it through the switch, at" in text
    assert "first one" not in text
    assert "dantenna" in text
    assert "4.36 V above the limit" in text
    assert "no figure" not in text


def test_a_first_peak_at_the_worst_is_named(tmp_path):
    text, _ = written(tmp_path, collected(tmp_path), first=2.49)
    assert "Its worst peak is the first one, 0.470 ns into the pulse" in text


def test_a_run_without_a_figure_is_written_and_fails(tmp_path):
    results = collected(tmp_path, OUTPUT.replace("idle fast: idd_na=2771.5, ", "idle fast: "))
    text, failed = written(tmp_path, results)
    assert failed == [("lv", "idle", "fast")]
    assert "| fujclamp_lv (LV switch) | sg13_lv_nmos | 1,800 | 0.13 | 234 | 4,441, estimated | 1.93 | 1.91 | " \
           "1.97 | no figure: no idd_na in the result line | 74.8 |" in text.splitlines()
    assert "## 4 Runs without a figure" in text
    assert "2,770" not in text and " 0 nA" not in text
