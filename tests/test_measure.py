# ------------------------------------------------------------------
# test_measure.py   known-answer tests of the bench measurements
# ------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import figures
from measure.__main__ import main
from measure.waves import MeasureError, average, falling_crossings, first_peak, first_rise, load, maximum, value_at

ROOT = Path(__file__).resolve().parents[1]
NS, US, MS = 1e-9, 1e-6, 1e-3


# ------------------------------------------------------------------
# synthetic wrdata files
# ------------------------------------------------------------------
def pwl(time, knots, unit):
    """Piecewise-linear wave through (time in unit, value) knots."""
    at, value = zip(*knots)
    return np.interp(time, np.array(at) * unit, value)


def wrdata_lines(time, columns):
    lines = ["time " + " ".join(columns)]
    for index, when in enumerate(time):
        lines.append(" ".join(f"{value:.12e}" for value in [when] + [wave[index] for wave in columns.values()]))
    return lines


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def network(first, t1, peak, rise, ratio, switch, hold=4.0):
    """Rail, gate and switch current of one discharge network.

    The rail has a first hump `first` at t1 ns, then a higher plateau `peak`
    from 30 to 60 ns. The gate ramps from 20 ns to `peak` in `rise` ns, so it
    crosses 90% of the plateau at 20 + 0.9 rise ns; at 300 ns it is `ratio`
    times the rail.
    """
    rail = [(0, 0), (t1, first), (t1 + 5, first - 1), (30, peak), (60, peak), (300, hold), (400, hold / 2)]
    gate = [(0, 0), (20, 0), (20 + rise, peak), (60, peak), (300, ratio * hold), (400, ratio * hold / 2)]
    isw = [(0, 0), (15, switch), (200, 0), (400, 0)]
    return rail, gate, isw


HBM_TIME = np.linspace(0, 400 * NS, 401)
NET_A = dict(first=5.0, t1=10, peak=6.0, rise=20, ratio=0.6, switch=0.8)   # t90 38 ns
NET_B = dict(first=4.6, t1=12, peak=6.4, rise=30, ratio=0.8, switch=0.9)   # t90 47 ns
NET_C = dict(first=4.5, t1=14, peak=5.0, rise=40, ratio=0.9, switch=0.0)   # t90 56 ns


def hbm_columns(pnp=NET_A, nopnp=NET_B, c100=NET_C):
    columns = {}
    for suffix, params in (("", pnp), ("_b", nopnp), ("_c", c100)):
        rail, gate, isw = network(**params)
        columns["rail" + suffix] = pwl(HBM_TIME, rail, NS)
        columns["gate" + suffix] = pwl(HBM_TIME, gate, NS)
        columns["isw" + suffix] = pwl(HBM_TIME, isw, NS)
    del columns["isw_c"]
    columns["ihbm"] = pwl(HBM_TIME, [(0, 0), (10, 0.97), (160, 0), (400, 0)], NS)
    return columns


RAMP_TIME = np.linspace(0, 45 * US, 901)


def ramp_columns():
    """Switch current: +3 uA at 10 us, -7 uA at 25 us, 50 uA after the window."""
    isw = [(0, 0), (10, 3e-6), (12, 0), (25, -7e-6), (30, 0), (40.5, 0), (41, 50e-6), (45, 50e-6)]
    rail = [(0, 0), (20, 3.6), (45, 3.6)]
    return {"isw": pwl(RAMP_TIME, isw, US), "rail": pwl(RAMP_TIME, rail, US)}


OVERSHOOT_TIME = np.union1d(np.linspace(0, 10 * US, 1001), np.linspace(5 * US, 5.5 * US, 501))


def overshoot_columns():
    """Pulse 5 to 5.41 us; -0.8 uA at 8.41 us inside the late window, larger spikes outside it.

    The gate falls through half the rail at 5.0129 us (before the count
    starts), at 5.1133, 5.2104 and 5.3900 us, and at 5.4600 us after the pulse.
    The rail peaks at 9 V as the clamp fires (5.01 us), dips to 6.5 V at
    5.25 us while the gate is low, and the detector node is 2.5 V at 5.46 us.
    """
    isw = [(0, 0), (5, 0), (5.01, -2e-3), (5.41, -1.5e-3), (5.42, 0), (6.41, 5e-6), (7.0, 0),
           (7.2, 3e-6), (7.3, 0), (7.5, 0), (8.41, -0.8e-6), (9.45, 0), (9.9, 9e-6), (10, 9e-6)]
    rail = [(0, 3.3), (5, 3.3), (5.01, 9), (5.015, 8), (5.2, 8), (5.25, 6.5), (5.3, 8), (5.41, 8), (5.42, 3.3),
            (8.0, 3.3), (8.1, 9.5), (8.2, 3.3), (10, 3.3)]
    gate = [(0, 0), (5.005, 0), (5.01, 8), (5.015, 1), (5.03, 8), (5.10, 8), (5.12, 2), (5.14, 8),
            (5.20, 8), (5.22, 0), (5.25, 0), (5.30, 8), (5.38, 8), (5.40, 0), (5.43, 0), (5.45, 3.3),
            (5.47, 0), (10, 0)]
    rail = pwl(OVERSHOOT_TIME, rail, US)
    zero = np.zeros_like(OVERSHOOT_TIME)
    return {"isw": pwl(OVERSHOOT_TIME, isw, US), "rail": rail, "inner": rail, "drain": rail,
            "src": zero, "gate": pwl(OVERSHOOT_TIME, gate, US), "a": zero, "b": zero, "hold": zero,
            "x": pwl(OVERSHOOT_TIME, [(0, 3.3), (5.3, 3.3), (5.5, 2.3), (10, 3.3)], US),
            "rail_l": pwl(OVERSHOOT_TIME, LONG_RAIL, US), "gate_l": pwl(OVERSHOOT_TIME, LONG_GATE, US)}


# Long overshoot to 7.01 us: the gate falls at 5.80 us (the hold), fires again
# at 6.0 us and falls at 6.505 us; the rail peaks at 8.5 V at 6.2 us.
LONG_RAIL = [(0, 3.3), (5, 3.3), (5.01, 8), (6.1, 8), (6.2, 8.5), (6.3, 8), (7.01, 8), (7.02, 3.3), (10, 3.3)]
LONG_GATE = [(0, 0), (5.005, 0), (5.01, 8), (5.79, 8), (5.81, 0), (5.99, 0), (6.0, 8), (6.5, 8), (6.51, 0), (10, 0)]


TURNON_TIME = np.union1d(np.linspace(0, 20 * US, 2001), np.linspace(0.9 * US, 3.2 * US, 2301))


def turnon_columns():
    """Step at 1 us: fires near 1.03 us, lets go at 1.604 us, fires again at 3.007 us, lets go at 3.104 us.

    Switch current: 5 uA at 9.5 us, before the late window, and 0.5 uA at
    12 us inside it. Before the step, gate and rail sit at 1e-15 V of
    alternating sign.
    """
    rail = pwl(TURNON_TIME, [(0, 0), (1.0, 0), (1.05, 1.7), (1.6, 1.7), (1.62, 3.6), (3.0, 3.6), (3.01, 1.8),
                             (3.1, 1.8), (3.12, 3.6), (20, 3.6)], US)
    gate = pwl(TURNON_TIME, [(0, 0), (1.02, 0), (1.04, 1.7), (1.6, 1.7), (1.61, 0), (3.0, 0), (3.01, 1.8),
                             (3.1, 1.8), (3.11, 0), (20, 0)], US)
    noise = 1e-15 * (-1.0) ** np.arange(len(TURNON_TIME))
    before = TURNON_TIME < 1 * US
    rail[before], gate[before] = noise[before], -noise[before]
    isw = pwl(TURNON_TIME, [(0, 0), (1.03, 0.08), (1.61, 0.08), (1.62, 0), (3.0, 0), (3.01, 0.09), (3.11, 0.09),
                            (3.12, 0), (9.4, 0), (9.5, 5e-6), (9.6, 0), (11.9, 0), (12, -0.5e-6), (12.1, 0),
                            (20, 0)], US)
    return {"isw": isw, "rail": rail, "gate": gate, "x": rail, **turnon_supply()}


def turnon_supply(settled=20e-9):
    """Supply step from 1.0 to 1.1 us to 3.6 V, drawing 50 nC into the clamp and 356.4 pC into the decoupling.

    The clamp takes 0.1 A from 1.21 to 1.70 us with 10 ns edges, all at
    3.6 V (180 nJ), on top of its settled current. The decoupling takes
    3.6 mA while the source ramps.
    """
    clamp = settled + pwl(TURNON_TIME, [(0, 0), (1.2, 0), (1.21, 0.1), (1.7, 0.1), (1.71, 0), (20, 0)], US)
    decoupling = pwl(TURNON_TIME, [(0, 0), (1.0, 0), (1.001, 3.6e-3), (1.099, 3.6e-3), (1.1, 0), (20, 0)], US)
    source = pwl(TURNON_TIME, [(0, 0), (1.0, 0), (1.1, 3.6), (20, 3.6)], US)
    return {"isup": clamp + decoupling, "iclamp": clamp, "vs": source}


def cli(argv, capsys):
    """Return code and printed figures of one measure run."""
    code = main(argv)
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return code, printed


def cli_fails(argv, capsys):
    """The measure exits 1, prints nothing on stdout and names its bench on stderr."""
    assert main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"measure {argv[0]}: ")


# ------------------------------------------------------------------
# reading
# ------------------------------------------------------------------
def test_load_picks_columns_by_name(tmp_path):
    time = np.array([0.0, 1.0, 2.0])
    path = write(tmp_path / "w.dat", wrdata_lines(time, {"B": [4, 5, 6], "extra": [0, 0, 0], "a": [7, 8, 9]}))
    waves = load(path, ["a", "b"])
    assert list(waves["time"]) == [0, 1, 2]
    assert list(waves["a"]) == [7, 8, 9]
    assert list(waves["b"]) == [4, 5, 6]


# ------------------------------------------------------------------
# single values
# ------------------------------------------------------------------
def test_maximum_of_triangle():
    time = np.linspace(0, 10, 11)
    tri = pwl(time, [(0, 0), (3, 2.0), (10, -5)], 1)
    assert maximum(time, tri, 0, 10) == pytest.approx((2.0, 3.0))
    # window end interpolated on the rising side
    assert maximum(time, tri, 0, 1.5) == pytest.approx((1.0, 1.5))


def test_average_of_ramp():
    # uneven steps, so a plain sample mean differs
    time = np.array([0, 0.1, 0.2, 4])
    assert average(time, 3 * time, 0, 4) == pytest.approx(6.0)
    assert average(time, 2 * time + 1, 0.15, 4) == pytest.approx(5.15)


def test_first_rise_takes_rising_edge():
    time = np.linspace(0, 9, 10)
    wave = pwl(time, [(0, 0), (3, 3), (6, 0), (9, 3)], 1)
    assert first_rise(time, wave, 2.0) == pytest.approx(2.0)
    assert first_rise(time, wave, 2.0, after=4.5) == pytest.approx(8.0)
    assert first_rise(time, wave, 3.5) is None


def test_first_peak_of_two_humps():
    time = np.linspace(0, 10, 101)
    wave = pwl(time, [(0, 0), (2, 4), (3, 3), (5, 6), (10, 0)], 1)
    assert first_peak(time, wave, 1.0, 0.2) == pytest.approx((4.0, 2.0))


def test_first_peak_ignores_small_dip():
    time = np.linspace(0, 10, 101)
    wave = pwl(time, [(0, 0), (2, 4), (3, 3.9), (5, 6), (10, 0)], 1)
    assert first_peak(time, wave, 1.0, 0.2) == pytest.approx((6.0, 5.0))


def test_falling_crossings_of_triangle_wave():
    time = np.linspace(0, 8, 81)
    wave = pwl(time, [(0, 0), (1, 2), (2, 0), (3, 2), (4, 0), (5, 2), (6, 0), (7, 2), (8, 0)], 1)
    assert falling_crossings(time, wave, 1.0, 0, 8) == pytest.approx([1.5, 3.5, 5.5, 7.5])
    assert falling_crossings(time, -wave, -1.0, 0, 8) == pytest.approx([0.5, 2.5, 4.5, 6.5])
    assert falling_crossings(time, wave, 1.0, 2.0, 6.0) == pytest.approx([3.5, 5.5])


def test_falling_crossings_skip_a_touch():
    time = np.arange(7.0)
    touch = np.array([2.0, 1.5, 1.0, 1.5, 1.0, 0.5, 2.0])
    assert falling_crossings(time, touch, 1.0, 0, 6) == pytest.approx([4.0])


def test_window_outside_run():
    time = np.linspace(1, 2, 11)
    with pytest.raises(MeasureError):
        maximum(time, time, 0.5, 2)
    with pytest.raises(MeasureError):
        average(time, time, 1, 2.5)
    with pytest.raises(MeasureError):
        value_at(time, time, 2.1)


# ------------------------------------------------------------------
# discharge
# ------------------------------------------------------------------
@pytest.mark.parametrize("pnp, nopnp", [(NET_A, NET_B), (NET_B, NET_A)], ids=["a_first", "b_first"])
def test_hbm_figures_take_worst_network(pnp, nopnp):
    waves = {"time": HBM_TIME, **hbm_columns(pnp, nopnp)}
    found = figures.hbm(waves, 3.3)
    assert found["peak_v_pnp"] == pytest.approx(pnp["peak"])
    assert found["peak_v_nopnp"] == pytest.approx(nopnp["peak"])
    assert found["peak_v"] == pytest.approx(6.4)
    assert found["first_peak_v"] == pytest.approx(5.0)
    assert found["first_peak_ns"] == pytest.approx(10.0)
    assert found["gate_t90_ns"] == pytest.approx(47.0)
    assert found["gate_ratio_300ns"] == pytest.approx(0.6)
    assert found["switch_peak_a"] == pytest.approx(0.9)
    assert found["peak_a"] == pytest.approx(0.97)
    assert found["peak_v_c100"] == pytest.approx(5.0)
    assert found["gate_t90_ns_c100"] == pytest.approx(56.0)
    assert found["gate_ratio_300ns_c100"] == pytest.approx(0.9)


NEG_A = dict(low=-1.9, at=10, late=-0.8, trigger=-1.3, current=-0.97)
NEG_B = dict(low=-2.2, at=12, late=-0.9, trigger=-1.6, current=-0.95)


def negative_columns(pnp=NEG_A, nopnp=NEG_B):
    """Rail, trigger and network current of both copies of the reversed discharge."""
    columns = {}
    for suffix, params in (("", pnp), ("_b", nopnp)):
        rail = [(0, 0), (params["at"], params["low"]), (30, params["low"] / 2), (300, params["late"]), (400, 0)]
        trigger = [(0, 0), (params["at"] + 1, params["trigger"]), (300, params["late"] / 2), (400, 0)]
        current = [(0, 0), (10, params["current"]), (160, 0), (400, 0)]
        columns["rail" + suffix] = pwl(HBM_TIME, rail, NS)
        columns["trigger" + suffix] = pwl(HBM_TIME, trigger, NS)
        columns["ihbm" + suffix] = pwl(HBM_TIME, current, NS)
    return columns


@pytest.mark.parametrize("pnp, nopnp", [(NEG_A, NEG_B), (NEG_B, NEG_A)], ids=["a_first", "b_first"])
def test_hbm_negative_takes_the_lower_copy(tmp_path, capsys, pnp, nopnp):
    write(tmp_path / "hbm_negative.dat", wrdata_lines(HBM_TIME, negative_columns(pnp, nopnp)))
    code, found = cli(["hbm_negative", "--dir", str(tmp_path)], capsys)
    assert code == 0
    assert found["peak_v_pnp"] == pytest.approx(pnp["low"])
    assert found["peak_v_nopnp"] == pytest.approx(nopnp["low"])
    assert found["peak_v"] == pytest.approx(-2.2)
    assert found["peak_a"] == pytest.approx(0.97)
    assert found["trigger_min_v"] == pytest.approx(-1.6)
    assert found["rail_300ns_v"] == pytest.approx(-0.9)


NEGATIVE_FAULTS = ["missing file", "missing column", "garbled value", "positive discharge"]


@pytest.mark.parametrize("case", NEGATIVE_FAULTS)
def test_hbm_negative_fault_fails_cli(tmp_path, capsys, case):
    columns = negative_columns()
    if case == "missing column":
        del columns["trigger_b"]
    if case == "positive discharge":
        columns = {name: -wave for name, wave in columns.items()}
    lines = wrdata_lines(HBM_TIME, columns)
    if case == "garbled value":
        words = lines[20].split()
        words[1] = "-1.9.1"
        lines[20] = " ".join(words)
    if case != "missing file":
        write(tmp_path / "hbm_negative.dat", lines)
    cli_fails(["hbm_negative", "--dir", str(tmp_path)], capsys)


# ------------------------------------------------------------------
# powered rail
# ------------------------------------------------------------------
IDLE_TIME = np.linspace(0, 5 * MS, 5001)


def idle_waves():
    """Idle bench columns; each part has a known average over the last millisecond (nA)."""
    time = IDLE_TIME

    def settled(start_na, end_na, surge=1e-6):
        """A surge during the ramp, then start_na to end_na over the last millisecond."""
        return pwl(time, [(0, 0), (0.02, surge), (0.1, 1e-6), (3.9, 1e-6), (4.0, start_na * 1e-9),
                          (5.0, end_na * 1e-9)], MS)

    rail = pwl(time, [(0, 0), (0.02, 3.3), (5, 3.3)], MS)
    return {"time": time, "idd": settled(10, 30, 1e-3), "isw": settled(4, 2, 5e-4), "iss": settled(12, 12),
            "idd_b": settled(6, 10, 1e-3), "iss_b": settled(8, 10), "idet": settled(0.5, 0.5),
            "ibuf": settled(1, 3), "ihold": settled(2, 1), "ifirst": settled(0.25, 0.25),
            "inor": settled(0.5, 1), "iout": settled(1, 1), "rail": rail,
            "drain": pwl(time, [(0, 0), (5, 1.2)], MS), "x": rail, "bd": 0.9 * rail,
            "hold": pwl(time, [(0, 0), (5, 0.01)], MS),
            "gate": pwl(time, [(0, 0.1), (5, 0.05)], MS)}


def test_idle_averages_last_millisecond():
    found = figures.idle(idle_waves())
    assert found["idd_na"] == pytest.approx(20.0)
    assert found["switch_na"] == pytest.approx(3.0)
    assert found["ground_na"] == pytest.approx(12.0)
    assert found["idd_nopnp_na"] == pytest.approx(8.0)
    assert found["rail_v"] == pytest.approx(3.3)
    assert found["drain_v"] == pytest.approx(1.2)
    assert found["bd_v"] == pytest.approx(2.97)
    assert found["hold_v"] == pytest.approx(0.01)
    assert found["gate_v"] == pytest.approx(0.05)


def test_idle_breakdown_adds_up():
    found = figures.idle(idle_waves())
    # to ground 20 - 3 - 12, n-well 12 - 9, buffer 2 + 0.75
    assert found["gmin_na"] == pytest.approx(5.0)
    assert found["nwell_na"] == pytest.approx(3.0)
    assert found["detector_na"] == pytest.approx(0.5)
    assert found["hold_na"] == pytest.approx(1.5)
    assert found["first_stage_na"] == pytest.approx(0.25)
    assert found["nor_stage_na"] == pytest.approx(0.75)
    assert found["output_stage_na"] == pytest.approx(1.0)
    assert found["buffer_na"] == pytest.approx(2.75)
    assert found["trigger_na"] == pytest.approx(4.75)
    assert found["rest_na"] == pytest.approx(20 - 3 - 5 - 3 - 4.75)


@pytest.mark.parametrize("case", ["missing file", "missing probe", "garbled value"])
def test_idle_fault_fails_cli(tmp_path, capsys, case):
    waves = idle_waves()
    columns = {name: waves[name] for name in figures.IDLE_COLUMNS}
    if case == "missing probe":
        del columns["iss_b"]
    lines = wrdata_lines(IDLE_TIME, columns)
    if case == "garbled value":
        lines[4000] = lines[4000].replace("e", "x", 3)
    if case != "missing file":
        write(tmp_path / "idle.dat", lines)
    code, found = cli(["idle", "--dir", str(tmp_path)], capsys)
    assert code != 0
    assert found == {}


def test_ramp_switch_peak_either_sign(tmp_path, capsys):
    write(tmp_path / "ramp.dat", wrdata_lines(RAMP_TIME, ramp_columns()))
    code, found = cli(["ramp", "--dir", str(tmp_path), "--ramp-end", "20u"], capsys)
    assert code == 0
    assert found["switch_peak_ua"] == pytest.approx(7.0)
    assert found["switch_peak_us"] == pytest.approx(25.0)


def test_overshoot_late_switch_current(tmp_path, capsys):
    write(tmp_path / "overshoot.dat", wrdata_lines(OVERSHOOT_TIME, overshoot_columns()))
    argv = ["overshoot", "--dir", str(tmp_path), "--vdd", "3.3", "--pulse-start", "5u", "--pulse-end", "5.41u"]
    code, found = cli(argv, capsys)
    assert code == 0
    assert found["switch_late_ua"] == pytest.approx(0.8)
    assert found["rail_peak_v"] == pytest.approx(9.0)
    assert found["rail_max_v"] == pytest.approx(8.0)
    assert found["switch_pulse_ma"] == pytest.approx(2.0)
    assert found["switch_pulse_end_ma"] == pytest.approx(1.5)
    assert found["switch_vds_max_v"] == pytest.approx(9.5)
    assert found["gate_swings"] == 3
    # the first firing and four more after each fall
    assert found["firings"] == 5
    assert found["rail_min_v"] == pytest.approx(6.5)
    assert found["gate_after_pulse_us"] == pytest.approx(0.05)
    # x over the rail is lowest on the rail spike at 8.1 us
    assert found["x_ratio_after_release"] == pytest.approx((2.3 + 2.6 / 4.5) / 9.5)
    assert "long_hold_us" not in found


def test_overshoot_long_pulse(tmp_path, capsys):
    write(tmp_path / "overshoot.dat", wrdata_lines(OVERSHOOT_TIME, overshoot_columns()))
    argv = ["overshoot", "--dir", str(tmp_path), "--vdd", "3.3", "--pulse-start", "5u", "--pulse-end", "5.41u", "--long-end", "7.01u"]
    code, found = cli(argv, capsys)
    assert code == 0
    assert found["long_hold_us"] == pytest.approx(0.80)
    assert found["long_swings"] == 2
    assert found["long_firings"] == 2
    assert found["long_rail_max_v"] == pytest.approx(8.5)
    assert found["gate_swings"] == 3


def test_overshoot_swings_follow_the_window(tmp_path, capsys):
    write(tmp_path / "overshoot.dat", wrdata_lines(OVERSHOOT_TIME, overshoot_columns()))
    argv = ["overshoot", "--dir", str(tmp_path), "--vdd", "3.3", "--pulse-start", "5.2u", "--pulse-end", "5.5u"]
    code, found = cli(argv, capsys)
    assert code == 0
    assert found["gate_swings"] == 2


def test_turnon_counts_firings_and_late_current(tmp_path, capsys):
    write(tmp_path / "turnon.dat", wrdata_lines(TURNON_TIME, turnon_columns()))
    code, found = cli(["turnon", "--dir", str(tmp_path), "--vdd", "3.6", "--step-start", "1u"], capsys)
    assert code == 0
    assert found["firings"] == 2
    assert found["release_us"] == pytest.approx(2.104)
    assert found["switch_late_ua"] == pytest.approx(0.5)
    assert found["rail_end_v"] == pytest.approx(3.6)


# The settled current runs through the 19 us event: 0.38 pC at 20 nA. The
# ramp's energy into the decoupling is 0.6415 nJ with its 1 ns edges.
@pytest.mark.parametrize("settled, charge, energy", [(20e-9, 50.35678, 180.6429), (1e-6, 50.3754, 180.7097)],
                         ids=["20 nA", "1 uA"])
def test_turnon_charge_and_energy(tmp_path, capsys, settled, charge, energy):
    columns = turnon_columns()
    columns.update(turnon_supply(settled))
    write(tmp_path / "turnon.dat", wrdata_lines(TURNON_TIME, columns))
    code, found = cli(["turnon", "--dir", str(tmp_path), "--vdd", "3.6", "--step-start", "1u"], capsys)
    assert code == 0
    assert found["charge_nc"] == pytest.approx(charge, abs=2e-4)
    assert found["energy_nj"] == pytest.approx(energy, abs=1e-3)
    assert found["clamp_charge_nc"] == pytest.approx(50.0, rel=1e-5)
    assert found["clamp_energy_nj"] == pytest.approx(180.0, rel=1e-5)
    assert found["settled_na"] == pytest.approx(settled * 1e9, rel=1e-5)


def test_turnon_charge_follows_the_clamp_current(tmp_path, capsys):
    columns = turnon_columns()
    columns["iclamp"] = 2 * columns["iclamp"]
    columns["isup"] = columns["iclamp"] + turnon_supply()["isup"] - turnon_supply()["iclamp"]
    write(tmp_path / "turnon.dat", wrdata_lines(TURNON_TIME, columns))
    code, found = cli(["turnon", "--dir", str(tmp_path), "--vdd", "3.6", "--step-start", "1u"], capsys)
    assert code == 0
    assert found["clamp_charge_nc"] == pytest.approx(100.0, rel=1e-5)
    assert found["clamp_energy_nj"] == pytest.approx(360.0, rel=1e-5)
    assert found["settled_na"] == pytest.approx(40.0, rel=1e-5)


def test_turnon_clamp_that_cycles_late_still_gives_figures(tmp_path, capsys):
    """A 199 nC firing from 12 to 14 us reads as a settled current of 19.9 mA over 9 to 19 us."""
    columns = turnon_columns()
    late = pwl(TURNON_TIME, [(0, 0), (12, 0), (12.01, 0.1), (13.99, 0.1), (14, 0), (20, 0)], US)
    columns["iclamp"] = columns["iclamp"] + late
    columns["isup"] = columns["isup"] + late
    write(tmp_path / "turnon.dat", wrdata_lines(TURNON_TIME, columns))
    code, found = cli(["turnon", "--dir", str(tmp_path), "--vdd", "3.6", "--step-start", "1u"], capsys)
    assert code == 0
    assert found["settled_na"] == pytest.approx(19.9e6, rel=1e-5)
    assert found["clamp_charge_nc"] == pytest.approx(50.0 + 199.0 - 199.0 * 1.9, rel=1e-5)


def scaled_turnon(share):
    """The turn-on columns with every voltage scaled, as a 1.2 V clamp would give them from 3.6 V ones."""
    columns = turnon_columns()
    for name in ("rail", "gate", "x", "vs"):
        columns[name] = share * columns[name]
    return columns


# The 1.2 V clamp's held rail sits at 0.57 V, above 0.3 of its supply
# (0.36 V) and below 0.3 of a 3.6 V one (1.08 V), where the measure would
# take the firing for a rail near zero.
@pytest.mark.parametrize("supply, fires", [("1.2", True), ("3.6", False)], ids=["own supply", "3.3 V supply"])
def test_turnon_levels_follow_the_supply(tmp_path, capsys, supply, fires):
    write(tmp_path / "turnon.dat", wrdata_lines(TURNON_TIME, scaled_turnon(1 / 3)))
    code, found = cli(["turnon", "--dir", str(tmp_path), "--vdd", supply, "--step-start", "1u"], capsys)
    if fires:
        assert code == 0
        assert found["firings"] == 2
        assert found["release_us"] == pytest.approx(2.104)
        assert found["rail_end_v"] == pytest.approx(1.2)
    else:
        assert code == 1
        assert found == {}


def test_turnon_supply_from_the_corner(tmp_path, capsys, monkeypatch):
    write(tmp_path / "turnon.dat", wrdata_lines(TURNON_TIME, scaled_turnon(1 / 3)))
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    code, found = cli(["turnon", "--dir", str(tmp_path), "--step-start", "1u"], capsys)
    assert code == 0
    assert found["firings"] == 2
    monkeypatch.setenv("SIGNOFF_VDD", "3.6")
    code, found = cli(["turnon", "--dir", str(tmp_path), "--step-start", "1u"], capsys)
    assert code == 1


@pytest.mark.parametrize("bench", ["hbm", "overshoot", "turnon"])
@pytest.mark.parametrize("supply", [None, "abc", "0", "-1.2"], ids=["none", "garbled", "zero", "negative"])
def test_missing_or_bad_supply_fails_cli(tmp_path, capsys, monkeypatch, bench, supply):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write(tmp_path / "hbm.dat", wrdata_lines(HBM_TIME, hbm_columns()))
    write(tmp_path / "overshoot.dat", wrdata_lines(OVERSHOOT_TIME, overshoot_columns()))
    write(tmp_path / "turnon.dat", wrdata_lines(TURNON_TIME, turnon_columns()))
    argv = {"hbm": ["hbm"], "overshoot": ["overshoot", "--pulse-start", "5u", "--pulse-end", "5.41u"],
            "turnon": ["turnon", "--step-start", "1u"]}[bench] + ["--dir", str(tmp_path)]
    if supply is not None:
        argv += ["--vdd", supply]
    assert main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "supply" in captured.err


TURNON_FAULTS = ["missing gate", "never fires", "no step start", "missing supply", "garbled supply",
                 "supply sign", "clamp sign", "supply and clamp swapped", "missing file"]


@pytest.mark.parametrize("case", TURNON_FAULTS)
def test_turnon_fault_fails_cli(tmp_path, capsys, case):
    columns = turnon_columns()
    argv = ["turnon", "--dir", str(tmp_path), "--vdd", "3.6", "--step-start", "1u"]
    if case == "missing gate":
        del columns["gate"]
    elif case == "never fires":
        columns["gate"] = np.zeros_like(TURNON_TIME)
    elif case == "no step start":
        argv = argv[:-2]
    elif case == "missing supply":
        del columns["isup"]
    elif case == "supply sign":
        columns["isup"] = -columns["isup"]
    elif case == "clamp sign":
        columns["iclamp"] = -columns["iclamp"]
    elif case == "supply and clamp swapped":
        columns["isup"], columns["iclamp"] = columns["iclamp"], columns["isup"]
    lines = wrdata_lines(TURNON_TIME, columns)
    if case == "garbled supply":
        words = lines[1500].split()
        words[list(columns).index("isup") + 1] = "3.6e-3e"
        lines[1500] = " ".join(words)
    if case != "missing file":
        write(tmp_path / "turnon.dat", lines)
    cli_fails(argv, capsys)


# ------------------------------------------------------------------
# failures
# ------------------------------------------------------------------
def bad_hbm(tmp_path, case):
    path = tmp_path / "hbm.dat"
    columns = hbm_columns()
    if case == "missing column":
        del columns["gate_b"]
    if case == "gate below 90%":
        columns["gate_b"] = 0.85 * columns["rail_b"]
    lines = wrdata_lines(HBM_TIME, columns)
    if case == "garbled value":
        words = lines[50].split()
        words[2] = "1.2.3"
        lines[50] = " ".join(words)
    if case == "time backwards":
        lines[50], lines[51] = lines[51], lines[50]
    if case == "truncated row":
        lines[-1] = " ".join(lines[-1].split()[:4])
    if case != "missing file":
        write(path, lines)
    return path


HBM_FAULTS = ["missing file", "missing column", "garbled value", "time backwards", "truncated row", "gate below 90%"]


@pytest.mark.parametrize("case", HBM_FAULTS)
def test_hbm_fault_raises_and_fails_cli(tmp_path, capsys, case):
    path = bad_hbm(tmp_path, case)
    with pytest.raises(MeasureError):
        figures.hbm(load(path, figures.HBM_COLUMNS), 3.3)
    cli_fails(["hbm", "--dir", str(tmp_path), "--vdd", "3.3"], capsys)


def test_ramp_window_outside_run(tmp_path, capsys):
    path = write(tmp_path / "slow.dat", wrdata_lines(RAMP_TIME, ramp_columns()))
    with pytest.raises(MeasureError):
        figures.ramp(load(path, figures.RAMP_COLUMNS), 1e-3)
    assert main(["ramp", "--dir", str(tmp_path), "--file", "slow.dat", "--ramp-end", "1m"]) == 1
    assert main(["ramp", "--dir", str(tmp_path), "--file", "slow.dat"]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("gate, after, long_hold", [("rail", 10 - 5.41, 7.01 - 5.0), ("zero", 0.0, 0.0)],
                         ids=["never falls", "never rises"])
def test_overshoot_gate_that_stays(tmp_path, capsys, gate, after, long_hold):
    columns = overshoot_columns()
    for name, rail in (("gate", "rail"), ("gate_l", "rail_l")):
        columns[name] = columns[rail].copy() if gate == "rail" else np.zeros_like(OVERSHOOT_TIME)
    write(tmp_path / "overshoot.dat", wrdata_lines(OVERSHOOT_TIME, columns))
    argv = ["overshoot", "--dir", str(tmp_path), "--vdd", "3.3", "--pulse-start", "5u", "--pulse-end", "5.41u", "--long-end", "7.01u"]
    code, found = cli(argv, capsys)
    assert code == 0
    assert found["gate_swings"] == 0
    # a gate already on the rail at the pulse start makes no rising crossing
    assert found["firings"] == 0
    assert found["gate_after_pulse_us"] == pytest.approx(after)
    assert found["long_hold_us"] == pytest.approx(long_hold)
    assert found["long_swings"] == 0


@pytest.mark.parametrize("case", ["missing gate", "pulse past the run"])
def test_overshoot_fault_fails_cli(tmp_path, capsys, case):
    columns = overshoot_columns()
    end = "5.41u"
    if case == "missing gate":
        del columns["gate"]
    else:
        end = "9.5u"
    write(tmp_path / "overshoot.dat", wrdata_lines(OVERSHOOT_TIME, columns))
    cli_fails(["overshoot", "--dir", str(tmp_path), "--vdd", "3.3", "--pulse-start", "5u", "--pulse-end", end], capsys)


def test_cli_subprocess_exit_code(tmp_path):
    bad_hbm(tmp_path, "garbled value")
    run = subprocess.run([sys.executable, "-m", "measure", "hbm", "--dir", str(tmp_path), "--vdd", "3.3"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "measure hbm: " in run.stderr
