# ------------------------------------------------------------------
# fit.py   model parameters from the block simulations
# ------------------------------------------------------------------
import math

import numpy as np

from .waves import MeasureError

THERMAL_SLOPE = 1.5      # n of the switch's overdrive tail, fixed
DIODE_RANGE_A = (10e-3, 0.25)
DIODE_WORST_MV = 60.0    # a fit further off than this has failed
SWITCH_RMS_PCT = 10.0
SWITCH_STEPS = 200       # Levenberg-Marquardt iterations
BISECTION_STEPS = 60


class FitError(MeasureError):
    pass


def thermal_voltage(temp_c):
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19


def _finite(name, *arrays):
    for array in arrays:
        if len(array) == 0 or not np.all(np.isfinite(array)):
            raise FitError(f"{name}: empty or non-finite data")


# ------------------------------------------------------------------
# string diode: V = n Vt ln(I / Is) + I Rs
# ------------------------------------------------------------------
def diode_voltage(params, current, temp_c):
    slope = params["n"] * thermal_voltage(temp_c)
    return slope * np.log1p(current / params["is"]) + current * params["rs"]


def diode(voltage, current, temp_c, low=DIODE_RANGE_A[0], high=DIODE_RANGE_A[1]):
    """Exponential and series part of one unit, fitted from low to high amps."""
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)
    _finite("diode", voltage, current)
    if current.max() < high:
        raise FitError(f"diode: the sweep reaches {current.max():.3g} A, short of {high:g} A")
    keep = (current >= low) & (current <= high)
    if keep.sum() < 5:
        raise FitError("diode: fewer than 5 points in the fitted range")
    basis = np.column_stack([np.log(current[keep]), np.ones(keep.sum()), current[keep]])
    (slope, offset, rs), *_ = np.linalg.lstsq(basis, voltage[keep], rcond=None)
    if slope <= 0 or rs <= 0:
        raise FitError(f"diode: unphysical fit, slope {slope:.3g} V, series {rs:.3g} Ohm")
    params = {"n": slope / thermal_voltage(temp_c), "is": math.exp(-offset / slope), "rs": rs}
    params["worst_mv"] = 1e3 * float(np.max(np.abs(diode_voltage(params, current[keep], temp_c) - voltage[keep])))
    if params["worst_mv"] > DIODE_WORST_MV:
        raise FitError(f"diode: worst error {params['worst_mv']:.0f} mV over the fitted range")
    return params


# ------------------------------------------------------------------
# switch: overdrive, velocity saturation, series part
# ------------------------------------------------------------------
def channel_current(params, vgs, vds, temp_c):
    """Current of the channel alone, between its inner nodes, vds >= 0."""
    slope = THERMAL_SLOPE * thermal_voltage(temp_c)
    overdrive = slope * np.logaddexp(0.0, (vgs - params["vth"]) / slope)
    saturation = overdrive * params["vc"] / (overdrive + params["vc"])
    effective = vds / (1 + (vds / saturation) ** 4) ** 0.25
    return (params["kp"] * (overdrive - 0.5 * effective) * effective
            / ((1 + params["theta"] * overdrive) * (1 + effective / params["vc"]))
            * (1 + params["lambda"] * vds))


def switch_current(params, vgs, vds, temp_c):
    """Terminal current, with half the series part in the source and half in the drain."""
    vgs, vds = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float))
    rs = params["rs"]
    low = np.zeros(vds.shape)
    high = np.minimum(vds / rs, channel_current(params, vgs, vds, temp_c))
    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        excess = middle - channel_current(params, vgs - 0.5 * rs * middle, vds - rs * middle, temp_c)
        high = np.where(excess > 0, middle, high)
        low = np.where(excess > 0, low, middle)
    return 0.5 * (low + high)


def conductance(params, vgs, temp_c):
    """Small-signal conductance at vds = 0, series part included."""
    slope = THERMAL_SLOPE * thermal_voltage(temp_c)
    overdrive = slope * np.logaddexp(0.0, (vgs - params["vth"]) / slope)
    channel = params["kp"] * overdrive / (1 + params["theta"] * overdrive)
    return 1.0 / (params["rs"] + 1.0 / channel)


SWITCH_NAMES = ["kp", "vth", "theta", "vc", "lambda", "rs"]
SWITCH_FLOOR = [1e-6, -1.0, 0.0, 0.05, 0.0, 1e-6]


def switch(vgs, vds, current, temp_c):
    """Fit of the switch's terminal current against vgs and vds (vds > 0 only)."""
    vgs, vds, current = (np.asarray(a, float) for a in (vgs, vds, current))
    _finite("switch", vgs, vds, current)
    keep = vds > 0
    if keep.sum() < 20:
        raise FitError("switch: fewer than 20 points with vds above 0")
    vgs, vds, current = vgs[keep], vds[keep], current[keep]
    if current.max() <= 0:
        raise FitError("switch: no current")
    weight = 1.0 / (np.abs(current) + 0.02 * current.max())

    # Start from the low-vds conductance at the top gate voltage.
    top = vgs.max()
    first = np.argmin(np.where(np.isclose(vgs, top), vds, np.inf))
    g0 = current[first] / vds[first]
    start = {"kp": 2.0 * g0 / max(top - 0.7, 0.5), "vth": 0.7, "theta": 0.1, "vc": 2.0,
             "lambda": 0.05, "rs": 0.3 / g0}

    def residual(vector):
        params = dict(zip(SWITCH_NAMES, vector))
        return weight * (switch_current(params, vgs, vds, temp_c) - current)

    vector = np.array([start[name] for name in SWITCH_NAMES])
    vector = _levenberg_marquardt(residual, vector, np.array(SWITCH_FLOOR))
    params = dict(zip(SWITCH_NAMES, (float(v) for v in vector)))
    params["rms_pct"] = 100 * float(np.sqrt(np.mean(residual(vector) ** 2)))
    if params["rms_pct"] > SWITCH_RMS_PCT:
        raise FitError(f"switch: rms error {params['rms_pct']:.1f}% after the fit")
    return params


def _levenberg_marquardt(residual, vector, floor):
    damping = 1e-2
    error = residual(vector)
    cost = error @ error
    for _ in range(SWITCH_STEPS):
        jacobian = np.empty((error.size, vector.size))
        for index in range(vector.size):
            step = 1e-6 * max(abs(vector[index]), 1e-3)
            moved = vector.copy()
            moved[index] += step
            jacobian[:, index] = (residual(moved) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            trial = vector + np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = np.maximum(trial, floor)
            trial_error = residual(trial)
            trial_cost = trial_error @ trial_error
            if trial_cost < cost:
                vector, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                return vector
    return vector


# ------------------------------------------------------------------
# trigger: detector, trip and buffer
# ------------------------------------------------------------------
def time_constant(time, node, final, start=0.0, low=0.2, high=0.8):
    """tau of a first-order rise towards final, from ln(1 - v/final) between two shares."""
    time, node = np.asarray(time, float), np.asarray(node, float)
    _finite("detector", time, node)
    if final <= 0:
        raise FitError("detector: the final value must be above 0")
    share = node / final
    keep = (time >= start) & (share >= low) & (share <= high)
    if keep.sum() < 5:
        raise FitError(f"detector: fewer than 5 points between {low:g} and {high:g} of the final value")
    slope, _ = np.polyfit(time[keep], np.log(1 - share[keep]), 1)
    if slope >= 0:
        raise FitError("detector: the node does not rise towards its final value")
    return -1.0 / slope


def trip_lag(vin, vout, vdd):
    """How far the input stands below the supply where the output first falls through half the supply."""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    _finite("trip", vin, vout)
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    half = 0.5 * vdd
    below = np.nonzero((vout[:-1] >= half) & (vout[1:] < half))[0]
    if len(below) == 0:
        raise FitError("trip: the output never falls through half the supply")
    k = below[0]
    crossing = vin[k] + (half - vout[k]) * (vin[k + 1] - vin[k]) / (vout[k + 1] - vout[k])
    if not 0 < crossing < vdd:
        raise FitError(f"trip: the output falls at {crossing:g} V, outside the supply")
    return float(vdd - crossing)


def _crossing(time, values, level, rising):
    side = values > level if rising else values < level
    after = np.nonzero(side[1:] & ~side[:-1])[0]
    if len(after) == 0:
        return None
    k = after[0]
    return float(time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def buffer_lag(time, rail, gate, vdd):
    """First-order lag whose 50% point matches the gate's rise after the rail's step."""
    time, rail, gate = (np.asarray(a, float) for a in (time, rail, gate))
    _finite("buffer", time, rail, gate)
    step = _crossing(time, rail, 0.5 * vdd, rising=True)
    rise = _crossing(time, gate, 0.5 * vdd, rising=True)
    if step is None or rise is None or rise <= step:
        raise FitError("buffer: no gate rise after the rail's step")
    return (rise - step) / math.log(2)
