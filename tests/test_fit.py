# ------------------------------------------------------------------
# test_fit.py   model parameter fits against known answers
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure import fit
from measure.waves import MeasureError, load_csv, load_sweep

TEMP = 27.0
SWITCH = {"kp": 0.8, "vth": 0.72, "theta": 0.14, "vc": 1.9, "lambda": 0.06, "rs": 0.36}


# ------------------------------------------------------------------
# diode
# ------------------------------------------------------------------
def diode_sweep(n=2.8, saturation=6e-7, rs=2.1, top=0.3):
    current = np.logspace(-9, math.log10(top), 300)
    voltage = n * fit.thermal_voltage(TEMP) * np.log(current / saturation) + rs * current
    return voltage, current


def test_diode_recovers_its_law():
    voltage, current = diode_sweep()
    params = fit.diode(voltage, current, TEMP)
    assert params["n"] == pytest.approx(2.8, rel=1e-3)
    assert params["is"] == pytest.approx(6e-7, rel=1e-2)
    assert params["rs"] == pytest.approx(2.1, rel=1e-3)
    assert params["worst_mv"] < 1


def test_diode_series_part_doubles():
    voltage, current = diode_sweep(rs=4.2)
    assert fit.diode(voltage, current, TEMP)["rs"] == pytest.approx(4.2, rel=1e-3)


def test_diode_short_sweep_fails():
    voltage, current = diode_sweep(top=0.1)
    with pytest.raises(fit.FitError):
        fit.diode(voltage, current, TEMP)


def test_diode_falling_voltage_fails():
    voltage, current = diode_sweep()
    with pytest.raises(fit.FitError):
        fit.diode(-voltage, current, TEMP)


def test_diode_garbled_fails():
    voltage, current = diode_sweep()
    voltage[100] = np.nan
    with pytest.raises(fit.FitError):
        fit.diode(voltage, current, TEMP)


# ------------------------------------------------------------------
# switch
# ------------------------------------------------------------------
def switch_sweep(params):
    vds, vgs = np.meshgrid(np.arange(0, 4.01, 0.1), np.arange(1, 6.01, 0.5))
    vds, vgs = vds.ravel(), vgs.ravel()
    return vgs, vds, fit.switch_current(params, vgs, vds, TEMP)


def test_switch_recovers_its_conductance():
    params = fit.switch(*switch_sweep(SWITCH), TEMP)
    assert params["rms_pct"] < 0.5
    assert fit.conductance(params, 5.0, TEMP) == pytest.approx(fit.conductance(SWITCH, 5.0, TEMP), rel=0.02)


def test_switch_a_tenth_as_wide_conducts_a_tenth():
    narrow = dict(SWITCH, kp=SWITCH["kp"] / 10, rs=SWITCH["rs"] * 10)
    wide = fit.conductance(fit.switch(*switch_sweep(SWITCH), TEMP), 5.0, TEMP)
    slim = fit.conductance(fit.switch(*switch_sweep(narrow), TEMP), 5.0, TEMP)
    assert wide / slim == pytest.approx(10, rel=0.02)


def test_switch_current_is_zero_at_zero_drain():
    assert fit.switch_current(SWITCH, 5.0, 0.0, TEMP) == pytest.approx(0, abs=1e-12)
    low, high = fit.switch_current(SWITCH, [5.0, 5.0], [0.5, 1.0], TEMP)
    assert 0 < low < high


def test_switch_too_few_points_fails():
    vgs, vds, current = switch_sweep(SWITCH)
    with pytest.raises(fit.FitError):
        fit.switch(vgs[:10], vds[:10], current[:10], TEMP)


def test_switch_garbled_fails():
    vgs, vds, current = switch_sweep(SWITCH)
    current[5] = np.inf
    with pytest.raises(fit.FitError):
        fit.switch(vgs, vds, current, TEMP)


# ------------------------------------------------------------------
# detector, trip and buffer
# ------------------------------------------------------------------
def test_time_constant_known():
    time = np.linspace(0, 8e-6, 4001)
    node = 3.3 * (1 - np.exp(-np.clip(time - 1e-9, 0, None) / 1.0e-6))
    assert fit.time_constant(time, node, 3.3, start=1e-9) == pytest.approx(1.0e-6, rel=1e-2)
    slower = 3.3 * (1 - np.exp(-time / 2.0e-6))
    assert fit.time_constant(time, slower, 3.3) == pytest.approx(2.0e-6, rel=1e-2)


def test_time_constant_falling_node_fails():
    time = np.linspace(0, 8e-6, 4001)
    with pytest.raises(fit.FitError):
        fit.time_constant(time, 3.3 * np.exp(-time / 1e-6), 3.3)


def test_trip_lag_known_in_both_orders():
    vin = np.linspace(0, 4, 801)
    vout = 3.3 / (1 + np.exp((vin - 2.5) / 0.05))
    assert fit.trip_lag(vin, vout, 3.3) == pytest.approx(0.8, abs=1e-3)
    assert fit.trip_lag(vin[::-1], vout[::-1], 3.3) == pytest.approx(0.8, abs=1e-3)
    earlier = 3.3 / (1 + np.exp((vin - 1.65) / 0.05))
    assert fit.trip_lag(vin, earlier, 3.3) == pytest.approx(1.65, abs=1e-3)
    # the lag follows the supply, not a share of it
    assert fit.trip_lag(vin, 3.6 / (1 + np.exp((vin - 2.8) / 0.05)), 3.6) == pytest.approx(0.8, abs=1e-3)


def test_trip_lag_rising_output_fails():
    vin = np.linspace(0, 4, 801)
    with pytest.raises(fit.FitError):
        fit.trip_lag(vin, 3.3 / (1 + np.exp(-(vin - 1.8) / 0.05)), 3.3)


def test_trip_lag_outside_the_supply_fails():
    vin = np.linspace(0, 4, 801)
    with pytest.raises(fit.FitError):
        fit.trip_lag(vin, 3.3 / (1 + np.exp((vin - 3.5) / 0.05)), 3.3)


def test_buffer_lag_known():
    time = np.linspace(0, 10e-9, 2001)
    rail = np.where(time < 1e-9, 0.0, 3.3)
    gate = np.where(time < 1e-9, 0.0, 3.3 * (1 - np.exp(-(time - 1e-9) / 0.6e-9)))
    assert fit.buffer_lag(time, rail, gate, 3.3) == pytest.approx(0.6e-9, rel=0.02)


def test_buffer_lag_swapped_fails():
    time = np.linspace(0, 10e-9, 2001)
    rail = np.where(time < 1e-9, 0.0, 3.3)
    gate = np.where(time < 1e-9, 0.0, 3.3 * (1 - np.exp(-(time - 1e-9) / 0.6e-9)))
    with pytest.raises(fit.FitError):
        fit.buffer_lag(time, gate, rail, 3.3)


# ------------------------------------------------------------------
# sweep files
# ------------------------------------------------------------------
def test_load_sweep_known(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep current gate\n 0 0 1\n 0.05 1e-3 1\n 0 0 1.5\n 0.05 2e-3 1.5\n")
    sweep = load_sweep(path, ["current", "gate"])
    assert list(sweep["sweep"]) == [0, 0.05, 0, 0.05]
    assert list(sweep["current"]) == [0, 1e-3, 0, 2e-3]


def test_load_sweep_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        load_sweep(tmp_path / "none.dat", ["current"])
    path = tmp_path / "garbled.dat"
    path.write_text(" v-sweep current\n 0 0\n 0.05 x\n")
    with pytest.raises(MeasureError):
        load_sweep(path, ["current"])
    path.write_text(" time current\n 0 0\n 0.05 1\n")
    with pytest.raises(MeasureError):
        load_sweep(path, ["current"])


def test_load_csv_known_missing_and_garbled(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("level_v,model_peak_v,transistor_peak_v\n1500,4.70,4.66\n2000,5.69,\n")
    table = load_csv(path, ["level_v", "transistor_peak_v"])
    assert list(table["level_v"]) == [1500, 2000]
    assert table["transistor_peak_v"][0] == 4.66 and np.isnan(table["transistor_peak_v"][1])
    with pytest.raises(MeasureError):
        load_csv(tmp_path / "none.csv", ["level_v"])
    path.write_text("level_v,model_peak_v\n1500,x\n")
    with pytest.raises(MeasureError):
        load_csv(path, ["model_peak_v"])
    with pytest.raises(MeasureError):
        load_csv(path, ["transistor_peak_v"])
