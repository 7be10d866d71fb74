# ------------------------------------------------------------------
# test_sweeps.py   sweep scripts, their search and their tables
# ------------------------------------------------------------------
import csv
import importlib.util
import sys
from pathlib import Path

import pytest

from measure.tables import load_table
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
sys.path.insert(0, str(SCRIPTS))
import sweep_common  # noqa: E402

CELLS = ["fujclamp_detector", "fujclamp_switch_unit"]


def script(name):
    spec = importlib.util.spec_from_file_location(name, SCRIPTS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ramp_time = script("ramp_time")


def run_folder(out, bench, name, extracted=True):
    """A run folder as signoff sim leaves it, with the cells it simulated."""
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True, exist_ok=True)
    suffix = ", extracted by the project" if extracted else ""
    (folder / "cells.spice").write_text("".join(f"* {cell}{suffix}\n* {cell}\n" for cell in CELLS))
    return folder


# ------------------------------------------------------------------
# signoff sim output
# ------------------------------------------------------------------
OUTPUT = """\
idle fast_0: idd_na=1.3535, switch_na=0.012685, gate_v=3.7233e-08
idle fast_m20: ngspice: doAnalyses: TRAN:  Timestep too small; time = 3.34e-06, timestep = 2.5e-17; see run.log
ramp_fast tt ramp=6250n: switch_peak_ua=0.86111, switch_peak_us=2.2138
idle fast_50: idd_na=nan, switch_na=0.5
row leakage, met: 22.2058 nA (at most 300) at fast temp=70.0; 2 values from 1.6847 to 22.206
Not a sign-off. Configured netlists; runs in build/sweeps/spec
"""


def test_result_lines_split_figures_from_failures():
    idle = sweep_common.result_lines(OUTPUT, "idle")
    assert idle[("fast_0", "")] == {"idd_na": "1.3535", "switch_na": "0.012685", "gate_v": "3.7233e-08"}
    assert idle[("fast_m20", "")].startswith("ngspice: doAnalyses")
    assert idle[("fast_50", "")] == "idd_na=nan, switch_na=0.5"
    assert set(idle) == {("fast_0", ""), ("fast_m20", ""), ("fast_50", "")}
    ramp = sweep_common.result_lines(OUTPUT, "ramp_fast")
    assert ramp == {("tt", "ramp=6250n"): {"switch_peak_ua": "0.86111", "switch_peak_us": "2.2138"}}


def test_two_lines_for_one_run_fail():
    with pytest.raises(sweep_common.SweepError, match="two result lines"):
        sweep_common.result_lines("idle tt: idd_na=1\nidle tt: idd_na=2\n", "idle")


def test_outcome_needs_its_line_its_figure_and_the_extracted_cells(tmp_path):
    results = sweep_common.result_lines(OUTPUT, "idle")
    run_folder(tmp_path, "idle", "fast_0")
    good = sweep_common.outcome(results, 1, tmp_path, "idle", "fast_0", CELLS, needed=["idd_na"])
    assert good.failure == "" and good.netlist == "extracted" and good.figures["idd_na"] == "1.3535"

    missing = sweep_common.outcome(results, 1, tmp_path, "idle", "fast_70", CELLS, needed=["idd_na"])
    assert missing.failure == "no result line from signoff sim (exit 1)" and missing.netlist == "unknown"
    unnamed = sweep_common.outcome(results, 1, tmp_path, "idle", "fast_0", CELLS, needed=["ground_na"])
    assert "no ground_na" in unnamed.failure

    run_folder(tmp_path, "idle", "fast_0", extracted=False)
    schematic = sweep_common.outcome(results, 1, tmp_path, "idle", "fast_0", CELLS, needed=["idd_na"])
    assert schematic.netlist == "schematic" and "not the extracted" in schematic.failure


def test_configuration_includes_are_followed():
    assert "fujclamp_switch_unit" in sweep_common.drawn_cells("sweeps/leakage_temperature.toml")
    row = sweep_common.spec_row("signoff/fujclamp.toml", "ramp_20us")
    assert row["figure"] == "ramp_fast.switch_peak_ua" and row["max"] == 10
    with pytest.raises(sweep_common.SweepError):
        sweep_common.configurations("sweeps/nokit.toml")


# ------------------------------------------------------------------
# leakage against temperature
# ------------------------------------------------------------------
def leakage_run(tmp_path, monkeypatch, text):
    module = script("leakage_temperature")
    monkeypatch.setattr(module, "OUT", tmp_path / "out")
    for name in ("fast_m20", "fast_0", "fast_27", "fast_50", "fast_70"):
        run_folder(tmp_path / "out", "idle", name)
    monkeypatch.setattr(module, "drawn_cells", lambda config: CELLS)
    monkeypatch.setattr(module, "simulate", lambda *args, **kwargs: (text, 1))
    table = tmp_path / "leakage.csv"
    return module.main("sweeps/leakage_temperature.toml", table), table


def idle_line(name, total):
    return f"idle {name}: idd_na={total:g}, switch_na={total / 10:g}, ground_na={total / 2:g}, idd_nopnp_na={total / 5:g}\n"


def test_leakage_table_lists_every_temperature_in_order(tmp_path, monkeypatch):
    text = "".join(idle_line(name, total) for name, total in
                   (("fast_70", 20.0), ("fast_0", 1.0), ("fast_50", 4.0), ("fast_m20", 0.8), ("fast_27", 2.0)))
    status, table = leakage_run(tmp_path, monkeypatch, text)
    assert status == 0
    rows = list(csv.DictReader(table.open()))
    assert [row["temperature_c"] for row in rows] == ["-20", "0", "27", "50", "70"]
    assert [row["idd_na"] for row in rows] == ["0.8", "1", "2", "4", "20"]
    assert rows[-1]["switch_na"] == "2" and rows[-1]["ground_na"] == "10"
    assert {row["status"] for row in rows} == {"measured"} and {row["netlist"] for row in rows} == {"extracted"}
    assert rows[0]["run"].endswith("spec/idle/fast_m20")


def test_leakage_run_without_figure_is_recorded_and_fails(tmp_path, monkeypatch):
    text = "".join(idle_line(name, 2.0) for name in ("fast_0", "fast_27", "fast_50"))
    text += "idle fast_m20: ngspice: Timestep too small; see run.log\n"
    status, table = leakage_run(tmp_path, monkeypatch, text)
    assert status == 1
    rows = {row["temperature_c"]: row for row in csv.DictReader(table.open())}
    assert len(rows) == 5
    assert rows["-20"]["status"] == "no figure: ngspice: Timestep too small; see run.log" and rows["-20"]["idd_na"] == ""
    assert rows["70"]["status"].startswith("no figure: no result line")


# ------------------------------------------------------------------
# plot of the leakage table
# ------------------------------------------------------------------
HEADER = "temperature_c,idd_na,switch_na,ground_na,idd_nopnp_na,rail_v,status,netlist,run\n"
TABLE = HEADER + (
    '-20,,,,,,"no figure: ngspice: Timestep too small; time = 3.3e-06",extracted,build/s/spec/idle/fast_m20\n'
    "0,1.5,0.01,0.8,0.25,3.6,measured,extracted,build/s/spec/idle/fast_0\n"
    "70,22,2.5,19,4,3.6,measured,extracted,build/s/spec/idle/fast_70\n")


def test_plot_reads_a_known_table(tmp_path):
    plot = script("plot_leakage")
    path = tmp_path / "leakage.csv"
    path.write_text(TABLE)
    sweep = plot.read_sweep(path)
    assert sweep.temperatures == [0.0, 70.0]
    assert sweep.currents["idd_na"] == [1.5, 22.0]
    assert sweep.currents["switch_na"] == [0.01, 2.5]
    assert sweep.currents["ground_na"] == [0.8, 19.0]
    assert sweep.currents["idd_nopnp_na"] == [0.25, 4.0]
    assert sweep.failed == [(-20.0, "no figure: ngspice: Timestep too small; time = 3.3e-06")]
    assert sweep.netlist == "extracted" and sweep.run == "build/s/spec/idle"
    plot.main(path, tmp_path / "leakage.png")
    assert (tmp_path / "leakage.png").stat().st_size > 1000


@pytest.mark.parametrize("text, message", [
    (None, "no such table"),
    ("", "no rows"),
    (HEADER, "no rows"),
    (TABLE.replace("idd_na,", "idd,"), "no column idd_na"),
    (TABLE.replace("0,1.5,0.01", "0,1.5x,0.01"), "not a number"),
    (TABLE.replace(",3.6,measured,extracted,build/s/spec/idle/fast_0", ",measured,extracted,build/s/spec/idle/fast_0"),
     "fields"),
    (TABLE.replace("0,1.5,0.01", "0,1.5,-0.01"), "not on a log axis"),
    (HEADER + '-20,,,,,,"no figure: none",extracted,build/s\n', "no measured temperature"),
])
def test_plot_missing_or_garbled_table_fails(tmp_path, text, message):
    plot = script("plot_leakage")
    path = tmp_path / "leakage.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        plot.read_sweep(path)


def test_load_table_rows_are_keyed_by_header(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("a,b\n1,2\n3,4\n")
    assert load_table(path, ["b", "a"]) == [{"a": "1", "b": "2"}, {"a": "3", "b": "4"}]


# ------------------------------------------------------------------
# ramp-time search
# ------------------------------------------------------------------
def threshold_judge(threshold, tried, broken=()):
    def judge(ramp):
        tried.append(ramp)
        return None if ramp in broken else ramp >= threshold
    return judge


@pytest.mark.parametrize("bounds", [(100, 20000), (20000, 100)])
def test_search_finds_a_known_threshold_in_either_order(bounds):
    tried = []
    found = ramp_time.search(threshold_judge(6500, tried), *bounds, 8)
    assert not found.failed
    assert found.failing < 6500 <= found.passing
    assert found.passing / found.failing < 1.03
    assert tried[:2] == [20000, 100] and len(tried) == 10


def test_search_threshold_near_the_fast_end():
    found = ramp_time.search(threshold_judge(150, []), 100, 20000, 8)
    assert found.failing < 150 <= found.passing < 155


def test_search_at_its_ends():
    tried = []
    every = ramp_time.search(threshold_judge(0, tried), 100, 20000, 8)
    assert (every.passing, every.failing, tried) == (100, None, [20000, 100])
    tried = []
    none = ramp_time.search(threshold_judge(30000, tried), 100, 20000, 8)
    assert (none.passing, none.failing, tried) == (None, 20000, [20000])


def test_search_stops_on_a_run_without_figure():
    tried = []
    found = ramp_time.search(threshold_judge(6500, tried, broken={1414}), 100, 20000, 8)
    assert found.failed and tried == [20000, 100, 1414]
    assert ramp_time.search(threshold_judge(6500, [], broken={20000}), 100, 20000, 8).failed

def fake_sim(parameter, printed, line, extracted=True):
    """signoff sim of one bench at one corner, the at value printed back as printed(value) and the rest from line."""
    def simulate(config, bench, corners, out, at=None, jobs=1):
        (corner,), value = corners, at[parameter]
        run_folder(out, bench, f"{corner}_{parameter}_{printed(value)}", extracted)
        rest = line(corner, value)
        return f"{bench} {corner} {parameter}={printed(value)}: {rest}\n", int(rest.startswith("ngspice"))
    return simulate


def fake_ramp_sim(threshold_ns, broken_ns=None, extracted=True):
    """signoff sim of ramp_fast: 100 mA below the threshold ramp, 0.5 uA at or above it."""
    def line(corner, value):
        ramp_ns = int(value.rstrip("n"))
        if ramp_ns == broken_ns:
            return "ngspice: Timestep too small"
        return f"switch_peak_ua={0.5 if ramp_ns >= threshold_ns[corner] else 1e5:g}, switch_peak_us=2"
    return fake_sim("ramp", str, line, extracted)


def ramp_run(tmp_path, monkeypatch, simulate, settings="ramp_time.toml"):
    monkeypatch.setattr(ramp_time, "OUT", tmp_path / "out")
    monkeypatch.setattr(sweep_common, "drawn_cells", lambda config: CELLS)
    monkeypatch.setattr(sweep_common, "library_cells", lambda config: CELLS)
    monkeypatch.setattr(sweep_common, "simulate", simulate)
    table = tmp_path / "ramp_time.md"
    return ramp_time.main(ROOT / "sweeps" / settings, table), table.read_text()


def test_ramp_table_records_each_corner(tmp_path, monkeypatch):
    thresholds = {"tt": 7000, "slow": 9000, "fast": 30000}
    status, text = ramp_run(tmp_path, monkeypatch, fake_ramp_sim(thresholds))
    assert status == 0
    summary = {line.split(" | ")[0].strip("| "): line for line in text.splitlines() if line.endswith(
        ("| found |", "us |", "passes |"))}
    tt_fastest = float(summary["tt"].split(" | ")[1])
    slow_fastest = float(summary["slow"].split(" | ")[1])
    assert 7.0 <= tt_fastest < 7.2 and 9.0 <= slow_fastest < 9.3
    assert "| fast |  | 20 | unmet: no passing ramp up to 20 us |" in text
    assert "| tt | 1 | 20 | 0.5 | pass |" in text and "| tt | 2 | 0.1 | 100000 | fail |" in text
    assert text.count("| tt | ") == 11 and text.count("| fast | ") == 2


def test_ramp_run_without_figure_is_recorded_and_fails(tmp_path, monkeypatch):
    thresholds = {"tt": 7000, "slow": 9000, "fast": 7000}
    status, text = ramp_run(tmp_path, monkeypatch, fake_ramp_sim(thresholds, broken_ns=1414))
    assert status == 1
    assert text.count("search stopped: a run gave no figure") == 3
    assert "| tt | 3 | 1.414 |  | no figure: ngspice: Timestep too small |" in text


def test_ramp_settings_missing_a_key_fail(tmp_path, monkeypatch):
    settings = tmp_path / "ramp_time.toml"
    settings.write_text('config = "signoff/fujclamp.toml"\nrow = "ramp_20us"\n')
    assert ramp_time.main(settings, tmp_path / "ramp_time.md") == 2
    assert not (tmp_path / "ramp_time.md").exists()


def test_top_with_units_refuses_units_on_other_nodes(tmp_path):
    top = "\n".join([".subckt top A B", "xs01 A g B VSS unit", "xs02 A h B VSS unit", ".ends top"])
    with pytest.raises(sweep_common.SweepError, match="share their nodes"):
        sweep_common.top_with_units(top, "unit", 3, tmp_path, tmp_path, "a test")


def test_top_with_units_repeats_the_block(tmp_path):
    top = "\n".join([".subckt top A B", "* 2 units", "xs01 A g B VSS unit", "xs02 A g B VSS unit", ".ends top"])
    text, count = sweep_common.top_with_units(top, "unit", 3, tmp_path, tmp_path, "a test")
    assert count == 2
    assert [line for line in text.splitlines() if line.endswith(" unit")] == [
        "xs01 A g B VSS unit", "xs02 A g B VSS unit", "xs03 A g B VSS unit"]
    assert "* 3 units" in text and "Generated by a test" in text


def test_lv_ramp_table_follows_its_configuration(tmp_path, monkeypatch):
    thresholds = {"tt": 3000, "slow": 4000, "fast": 2000}
    status, text = ramp_run(tmp_path, monkeypatch, fake_ramp_sim(thresholds, extracted=False), "ramp_time_lv.toml")
    assert status == 0
    assert "from 0 to 1.32 V" in text and "3.6 V" not in text
    assert "signoff sim signoff/fujclamp_lv.toml ramp_fast` on the schematic" in text
    assert "out/ramp_time_lv/tt/01/spec/ramp_fast/tt_ramp_20000n" in text


def test_ramp_table_text_names_the_3v3_deck_and_extracted_cells(tmp_path, monkeypatch):
    status, text = ramp_run(tmp_path, monkeypatch, fake_ramp_sim({"tt": 7000, "slow": 9000, "fast": 6000}))
    assert status == 0
    assert "from 0 to 3.6 V" in text and "on the extracted cells" in text and "1.32" not in text


def test_ramp_on_the_wrong_netlist_fails(tmp_path, monkeypatch):
    thresholds = {"tt": 7000, "slow": 9000, "fast": 6000}
    status, text = ramp_run(tmp_path, monkeypatch, fake_ramp_sim(thresholds, extracted=False))
    assert status == 1
    assert "figures from schematic cells, not the extracted ones" in text


def test_supply_levels_are_read_from_the_decks():
    assert sweep_common.source_levels(ROOT / "benches" / "ramp_fast.sp", "vsup") == ["0", "3.6"]
    assert sweep_common.source_levels(ROOT / "benches" / "lv" / "ramp_fast.sp", "vsup") == ["0", "1.32"]
    assert sweep_common.deck_parameters(ROOT / "benches" / "lv" / "step.sp") == {"base": "1.32", "rise": "0.198"}
    with pytest.raises(sweep_common.SweepError, match="no PWL source"):
        sweep_common.source_levels(ROOT / "benches" / "ramp_fast.sp", "vnone")


# ------------------------------------------------------------------
# settings of the threshold sweeps
# ------------------------------------------------------------------
GOOD_SETTINGS = (ROOT / "sweeps" / "step_fire.toml").read_text()


@pytest.mark.parametrize("text, message", [
    (None, "No such file"),
    ("config = \"signoff/fujclamp.toml\"\nrow = [\n", "Invalid value"),
    (GOOD_SETTINGS.replace("highest_mv = 2000\n", ""), "no highest_mv"),
    (GOOD_SETTINGS.replace("steps      = 8", "steps      = 2.5"), "steps must be whole numbers"),
    (GOOD_SETTINGS.replace("lowest_mv  = 540", 'lowest_mv  = "0.54"'), "lowest_mv must be whole numbers"),
    (GOOD_SETTINGS.replace('netlist    = "extracted"', 'netlist    = "layout"'), "not one of"),
    (GOOD_SETTINGS.replace('row        = "step_quiet"', 'row        = "step_loud"'), "0 rows named step_loud"),
    (GOOD_SETTINGS.replace('["tt", "slow", "fast"]', "[]"), "no corners"),
])
def test_missing_or_garbled_settings_fail(tmp_path, text, message):
    settings = tmp_path / "step_fire.toml"
    if text is not None:
        settings.write_text(text)
    with pytest.raises(sweep_common.SweepError, match=message):
        sweep_common.read_sweep(settings, step_fire.SETTINGS, tmp_path)


@pytest.mark.parametrize("module", ["ramp_time", "step_fire"])
def test_garbled_settings_write_no_table_and_fail(tmp_path, module):
    settings = tmp_path / "settings.toml"
    settings.write_text("config = signoff/fujclamp.toml\n")
    assert script(module).main(settings, tmp_path / "table.md") == 2
    assert script(module).main(tmp_path / "none.toml", tmp_path / "table.md") == 2
    assert not (tmp_path / "table.md").exists()


# ------------------------------------------------------------------
# step-fire search
# ------------------------------------------------------------------
step_fire = script("step_fire")


def firing_judge(threshold_mv, tried, broken=()):
    def judge(rise_mv):
        tried.append(rise_mv)
        return None if rise_mv in broken else rise_mv < threshold_mv
    return judge


@pytest.mark.parametrize("bounds", [(540, 2000), (2000, 540)])
@pytest.mark.parametrize("threshold", [600, 853, 1999])
def test_step_search_finds_a_known_threshold_in_either_order(bounds, threshold):
    tried = []
    found = step_fire.search(firing_judge(threshold, tried), *bounds, 8)
    assert not found.failed
    assert found.passing < threshold <= found.failing
    assert found.failing - found.passing <= 6
    assert tried[:2] == [540, 2000] and len(tried) == 10


def test_step_search_with_pass_and_fail_swapped_ends_at_once():
    tried = []
    found = step_fire.search(lambda rise: tried.append(rise) or rise >= 853, 540, 2000, 8)
    assert (found.passing, found.failing, tried) == (None, 540, [540])


def test_step_search_at_its_ends():
    tried = []
    quiet = step_fire.search(firing_judge(5000, tried), 540, 2000, 8)
    assert (quiet.passing, quiet.failing, tried) == (2000, None, [540, 2000])
    tried = []
    loud = step_fire.search(firing_judge(100, tried), 540, 2000, 8)
    assert (loud.passing, loud.failing, tried) == (None, 540, [540])


def test_step_search_stops_on_a_run_without_figure():
    tried = []
    found = step_fire.search(firing_judge(853, tried, broken={1270}), 540, 2000, 8)
    assert found.failed and tried == [540, 2000, 1270]
    assert step_fire.search(firing_judge(853, [], broken={540}), 540, 2000, 8).failed


def test_step_search_takes_no_more_steps_than_set():
    tried = []
    step_fire.search(firing_judge(853, tried), 540, 2000, 3)
    assert len(tried) == 5
    tried = []
    narrow = step_fire.search(firing_judge(542, tried), 540, 544, 8)
    assert (narrow.passing, narrow.failing) == (541, 542) and len(tried) < 10


def test_rise_is_sent_as_signoff_prints_it_back():
    assert [step_fire.rise_text(rise) for rise in (2000, 540, 1270, 853)] == ["2.0", "0.54", "1.27", "0.853"]


def fake_step_sim(peak_ua, broken_mv=None, extracted=True):
    """signoff sim of step: the rise printed back as a float, the switch peak from peak_ua(corner, rise_mv)."""
    def line(corner, value):
        rise_mv = round(float(value) * 1000)
        if rise_mv == broken_mv:
            return "ngspice: Timestep too small"
        peak = peak_ua(corner, rise_mv)
        return f"switch_peak_ua={peak:g}, switch_peak_us=0.01, firings={int(peak > 10)}, step_v={value}, rail_peak_v=4"
    return fake_sim("rise", lambda value: str(float(value)), line, extracted)


def step_run(tmp_path, monkeypatch, simulate, settings="step_fire.toml"):
    monkeypatch.setattr(step_fire, "OUT", tmp_path / "out")
    monkeypatch.setattr(sweep_common, "drawn_cells", lambda config: CELLS)
    monkeypatch.setattr(sweep_common, "library_cells", lambda config: CELLS)
    monkeypatch.setattr(sweep_common, "simulate", simulate)
    table = tmp_path / "step_fire.md"
    return step_fire.main(ROOT / "sweeps" / settings, table), table.read_text()


def summary_rows(text):
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 4 and cells[0] in ("tt", "slow", "fast"):
            rows[cells[0]] = cells[1:]
    return rows


@pytest.mark.parametrize("thresholds", [{"tt": 900, "slow": 950, "fast": 800}, {"tt": 800, "slow": 900, "fast": 950}])
def test_step_table_records_each_corner(tmp_path, monkeypatch, thresholds):
    status, text = step_run(tmp_path, monkeypatch, fake_step_sim(
        lambda corner, rise: 5e5 if rise >= thresholds[corner] else 3.5))
    assert status == 0
    for corner, (firing, passing, result) in summary_rows(text).items():
        assert result == "found"
        assert float(passing) < thresholds[corner] / 1000 <= float(firing) <= float(passing) + 0.006
    assert "from 3.6 V" in text or "at 3.6 V" in text
    assert "| tt | 1 | 0.54 | 3.5 | 0 | pass | " in text and "| tt | 2 | 2 | 500000 | 1 | fail | " in text
    assert text.count("| fast | ") == 11


def test_step_is_judged_by_the_row_limit(tmp_path, monkeypatch):
    status, text = step_run(tmp_path, monkeypatch, fake_step_sim(lambda corner, rise: rise / 100))
    assert status == 0
    for firing, passing, _ in summary_rows(text).values():
        assert float(passing) <= 1.0 < float(firing) < 1.006


def test_lv_step_table_follows_its_configuration(tmp_path, monkeypatch):
    status, text = step_run(tmp_path, monkeypatch, fake_step_sim(
        lambda corner, rise: 5e5 if rise >= 400 else 2.0, extracted=False), "step_fire_lv.toml")
    assert status == 0
    assert "at 1.32 V" in text and "on the schematic" in text and "+0.198 and +0.8 V" in text
    for firing, passing, _ in summary_rows(text).values():
        assert float(passing) < 0.4 <= float(firing) <= float(passing) + 0.003
    assert "out/step_fire_lv/slow/02/spec/step/slow_rise_0.8" in text


def test_step_table_ends(tmp_path, monkeypatch):
    status, text = step_run(tmp_path, monkeypatch, fake_step_sim(
        lambda corner, rise: {"tt": 3.0, "slow": 5e5, "fast": 12.0 if rise > 1500 else 3.0}[corner]))
    assert status == 0
    rows = summary_rows(text)
    assert rows["tt"] == ["", "2", "no step up to +2 V fires"]
    assert rows["slow"] == ["0.54", "", "unmet: the step of +0.54 V fires"]
    assert rows["fast"][2] == "found"


def test_step_run_without_figure_is_recorded_and_fails(tmp_path, monkeypatch):
    status, text = step_run(tmp_path, monkeypatch, fake_step_sim(
        lambda corner, rise: 5e5 if rise >= 900 else 3.0, broken_mv=1270))
    assert status == 1
    assert text.count("search stopped: a run gave no figure") == 3
    assert "| tt | 3 | 1.27 |  |  | no figure: ngspice: Timestep too small |" in text


def test_step_run_with_no_result_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(step_fire.METHOD, "value_text", lambda rise: f"{rise / 1000:g}")
    status, text = step_run(tmp_path, monkeypatch, fake_step_sim(lambda corner, rise: 3.0))
    assert status == 1
    assert "no figure: no result line from signoff sim" in text
