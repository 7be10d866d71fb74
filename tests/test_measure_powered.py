# ------------------------------------------------------------------
# test_measure_powered.py   known-answer tests of the powered benches
# ------------------------------------------------------------------
import numpy as np
import pytest

from measure import figures
from measure.waves import MeasureError, load
from test_measure import US, cli, cli_fails, pwl, wrdata_lines, write

# ------------------------------------------------------------------
# discharge into the powered rail
# ------------------------------------------------------------------
POWERED_TIME = np.union1d(np.linspace(0, 6 * US, 6001), np.linspace(0.99 * US, 1.05 * US, 6001))


def powered_columns(release_us=2.0, refire_us=None):
    """Pulse from 1 us; the switch passes 0.1 A at 1.0018 us and the rail peaks at 5.5 V at 1.004 us.

    The gate rises through half the rail at 1.002 us and falls at
    `release_us`, and HB dips below half the rail from 1.1 to 1.9 us. With
    refire_us the gate fires again there for 0.1 us.
    """
    src = [(0, 0), (1.0, 0), (1.01, 1500), (6, 1500)]
    rail = [(0, 3.3), (1.0, 3.3), (1.004, 5.5), (1.01, 2.0), (release_us, 2.0), (release_us + 0.01, 3.3), (6, 3.3)]
    gate = [(0, 0), (1.001, 0), (1.003, 3.0), (release_us - 0.01, 2.0), (release_us, 0), (6, 0)]
    isw = [(0, 0), (1.001, 0), (1.005, 0.5), (release_us, 0.1), (release_us + 0.01, 0), (6, 0)]
    hb = [(0, 3.3), (1.1, 3.3), (1.11, 0), (1.9, 0), (1.91, 3.3), (6, 3.3)]
    if refire_us is not None:
        gate = [point for point in gate if point[0] < refire_us] + [(refire_us, 0), (refire_us + 0.01, 3.3),
                                                                     (refire_us + 0.1, 3.3), (refire_us + 0.11, 0),
                                                                     (6, 0)]
    # the switch's drain 1.5 V below the rail, its source 0.2 V up while it conducts
    drain = [(time, level - 1.5) for time, level in rail]
    source = [(0, 0), (1.001, 0), (1.005, 0.2), (release_us, 0.2), (release_us + 0.01, 0), (6, 0)]
    columns = {"isw": pwl(POWERED_TIME, isw, US), "rail": pwl(POWERED_TIME, rail, US),
               "gate": pwl(POWERED_TIME, gate, US), "hb": pwl(POWERED_TIME, hb, US),
               "src": pwl(POWERED_TIME, src, US), "drain": pwl(POWERED_TIME, drain, US),
               "source": pwl(POWERED_TIME, source, US)}
    return columns


def test_powered_peak_conduction_and_one_event(tmp_path, capsys):
    write(tmp_path / "powered.dat", wrdata_lines(POWERED_TIME, powered_columns()))
    code, found = cli(["powered", "--dir", str(tmp_path)], capsys)
    assert code == 0
    assert found["peak_v"] == pytest.approx(5.5)
    # 0.1 A of the 0.5 A ramp from 1.001 to 1.005 us, at 1.0018 us, and the
    # pulse starts 10 ps into its ramp, at a thousandth of its swing
    assert found["conduct_ns"] == pytest.approx(1.79, abs=0.005)
    assert found["firings"] == 1
    assert found["releases"] == 1
    assert found["hold_set"] == 1
    assert found["single_event"] == 1
    assert found["release_us"] == pytest.approx(1.0, abs=0.01)
    assert found["rail_end_v"] == pytest.approx(3.3)
    # drain 4.0 V at the rail's peak, the source 0.15 V up by then
    assert found["switch_vds_max_v"] == pytest.approx(3.85, abs=1e-3)


def test_powered_second_firing_is_not_single(tmp_path, capsys):
    write(tmp_path / "powered.dat", wrdata_lines(POWERED_TIME, powered_columns(refire_us=3.0)))
    code, found = cli(["powered", "--dir", str(tmp_path)], capsys)
    assert code == 0
    assert found["firings"] == 2
    assert found["releases"] == 2
    assert found["single_event"] == 0
    assert found["release_us"] == pytest.approx(2.1, abs=0.02)


def test_powered_hold_not_set_is_not_single(tmp_path, capsys):
    columns = powered_columns()
    columns["hb"] = columns["rail"].copy()
    write(tmp_path / "powered.dat", wrdata_lines(POWERED_TIME, columns))
    code, found = cli(["powered", "--dir", str(tmp_path)], capsys)
    assert code == 0
    assert found["hold_set"] == 0
    assert found["single_event"] == 0


def test_powered_conduction_follows_the_pulse_start():
    late = powered_columns()
    late["src"] = pwl(POWERED_TIME, [(0, 0), (0.999, 0), (1.009, 1500), (6, 1500)], US)
    found = figures.powered({"time": POWERED_TIME, **late})
    assert found["conduct_ns"] == pytest.approx(2.79, abs=0.005)


POWERED_FAULTS = ["missing file", "missing hb", "never fires", "never lets go", "release too late",
                  "gate high at the start", "no pulse", "switch never conducts", "garbled value"]


@pytest.mark.parametrize("case", POWERED_FAULTS)
def test_powered_fault_fails_cli(tmp_path, capsys, case):
    columns = powered_columns(release_us=4.5 if case == "release too late" else 2.0)
    if case == "missing hb":
        del columns["hb"]
    elif case == "never fires":
        columns["gate"] = np.zeros_like(POWERED_TIME)
    elif case == "never lets go":
        columns["gate"] = pwl(POWERED_TIME, [(0, 0), (1.001, 0), (1.003, 3.0), (6, 3.0)], US)
    elif case == "gate high at the start":
        columns["gate"] = columns["rail"].copy()
    elif case == "no pulse":
        columns["src"] = np.zeros_like(POWERED_TIME)
    elif case == "switch never conducts":
        columns["isw"] = 0.05 * np.ones_like(POWERED_TIME)
    lines = wrdata_lines(POWERED_TIME, columns)
    if case == "garbled value":
        lines[100] = lines[100].replace("e", "x", 1)
    if case != "missing file":
        write(tmp_path / "powered.dat", lines)
    cli_fails(["powered", "--dir", str(tmp_path)], capsys)


# ------------------------------------------------------------------
# supply step
# ------------------------------------------------------------------
STEP_TIME = np.union1d(np.linspace(0, 3.2 * US, 3201), np.linspace(0.99 * US, 1.03 * US, 401))


def step_columns(late_ua=2.0, early_ua=7.0):
    """Step from 3.6 to 4.14 V over 1.0 to 1.01 us; early_ua uA at 1.005 us and late_ua uA at 2.5 us.

    50 uA at 3.1 us lies past the window, which ends at 3.01 us.
    """
    vs = [(0, 3.6), (1.0, 3.6), (1.01, 4.14), (3.2, 4.14)]
    isw = [(0, 0), (1.0, 0), (1.005, early_ua * 1e-6), (1.02, 0), (2.4, 0), (2.5, -late_ua * 1e-6), (2.6, 0),
           (3.05, 0), (3.1, 50e-6), (3.2, 50e-6)]
    rail = pwl(STEP_TIME, vs, US)
    return {"isw": pwl(STEP_TIME, isw, US), "rail": rail, "gate": np.zeros_like(STEP_TIME),
            "vs": pwl(STEP_TIME, vs, US)}


@pytest.mark.parametrize("early, late, peak, when", [(7.0, 2.0, 7.0, 0.005), (2.0, 7.0, 7.0, 1.5)],
                         ids=["early larger", "late larger"])
def test_step_takes_the_largest_in_the_window(tmp_path, capsys, early, late, peak, when):
    write(tmp_path / "step.dat", wrdata_lines(STEP_TIME, step_columns(late_ua=late, early_ua=early)))
    code, found = cli(["step", "--dir", str(tmp_path)], capsys)
    assert code == 0
    assert found["switch_peak_ua"] == pytest.approx(peak)
    assert found["switch_peak_us"] == pytest.approx(when, abs=1e-3)
    assert found["step_v"] == pytest.approx(0.54)
    assert found["firings"] == 0
    assert found["rail_peak_v"] == pytest.approx(4.14)


def test_step_counts_a_firing(tmp_path, capsys):
    columns = step_columns()
    columns["gate"] = pwl(STEP_TIME, [(0, 0), (1.005, 0), (1.01, 4.0), (2.0, 4.0), (2.01, 0), (3.2, 0)], US)
    write(tmp_path / "step.dat", wrdata_lines(STEP_TIME, columns))
    code, found = cli(["step", "--dir", str(tmp_path)], capsys)
    assert code == 0
    assert found["firings"] == 1


@pytest.mark.parametrize("case", ["missing file", "missing vs", "run too short", "no step"])
def test_step_fault_fails_cli(tmp_path, capsys, case):
    columns = step_columns()
    time = STEP_TIME
    if case == "missing vs":
        del columns["vs"]
    elif case == "run too short":
        keep = time <= 2.5 * US
        time = time[keep]
        columns = {name: wave[keep] for name, wave in columns.items()}
    elif case == "no step":
        columns["vs"] = 3.6 * np.ones_like(time)
    if case != "missing file":
        write(tmp_path / "step.dat", wrdata_lines(time, columns))
    cli_fails(["step", "--dir", str(tmp_path)], capsys)


def test_powered_reads_its_columns(tmp_path):
    path = write(tmp_path / "powered.dat", wrdata_lines(POWERED_TIME, powered_columns()))
    waves = load(path, figures.POWERED_COLUMNS)
    assert set(waves) == {"time", *figures.POWERED_COLUMNS}
    with pytest.raises(MeasureError):
        load(path, figures.POWERED_COLUMNS + ["absent"])
