# ------------------------------------------------------------------
# figures.py   the printed figures of each bench
# ------------------------------------------------------------------
import numpy as np

from .waves import MeasureError, average, falling_crossings, finite, first_peak, first_rise, integral, maximum, value_at, window

ARMED_SHARE = 0.3        # of the supply: gate timing starts once the rail passes this
FIRST_PEAK_DROP_SHARE = 0.06   # of the supply: a fall that ends the first peak
NEGATIVE_ARMED_V = 0.1   # a reversed discharge takes the rail at least this far down
HOLD_TIME_S = 300e-9
SETTLE_S = 20e-9         # swings are counted from this long after the overshoot starts
IDLE_WINDOW_S = 1e-3
TURNON_LATE_S = (9e-6, 19e-6)   # after the supply step starts, which also ends the event
PULSE_START_SHARE = 1e-3   # of the discharge source's swing: where a pulse starts
CONDUCTS_A = 0.1         # switch current that counts as the clamp conducting
AFTER_RELEASE_S = 2e-6   # a powered run must reach this far past the last release
STEP_AFTER_S = 2e-6      # the step window runs this long past the step's edge
SECOND_WINDOW_S = 400e-9   # a second discharge's peak is sought this long after its start


# ------------------------------------------------------------------
# discharge
# ------------------------------------------------------------------
def armed_level(supply):
    """Rail level from which the trigger is judged, a share of the clamp's supply."""
    if not supply > 0:
        raise MeasureError(f"the supply {supply!r} is not a positive voltage")
    return ARMED_SHARE * supply


def gate_timing(time, rail, gate, armed_v):
    """(t90 in s, gate over rail at 300 ns) of one discharge network."""
    armed = first_rise(time, rail, armed_v)
    if armed is None:
        raise MeasureError(f"the rail never reaches {armed_v:g} V")
    t90 = first_rise(time, gate - 0.9 * rail, 0.0, after=armed)
    if t90 is None:
        raise MeasureError("the gate never reaches 90% of the rail")
    rail_hold = value_at(time, rail, HOLD_TIME_S)
    if rail_hold <= 0:
        raise MeasureError("the rail is not above 0 V at 300 ns")
    return t90, value_at(time, gate, HOLD_TIME_S) / rail_hold


def hbm(waves, supply):
    armed_v = armed_level(supply)
    time = waves["time"]
    end = time[-1]
    figures = {}
    cases = {"pnp": ("rail", "gate"), "nopnp": ("rail_b", "gate_b")}
    peaks, firsts, t90s, ratios = {}, {}, {}, {}
    for case, (rail, gate) in cases.items():
        peaks[case] = maximum(time, waves[rail], 0.0, end)[0]
        firsts[case] = first_peak(time, waves[rail], armed_v, FIRST_PEAK_DROP_SHARE * supply)
        t90s[case], ratios[case] = gate_timing(time, waves[rail], waves[gate], armed_v)
        figures[f"peak_v_{case}"] = peaks[case]
    worst_first = max(cases, key=lambda case: firsts[case][0])
    figures["peak_v"] = max(peaks.values())
    figures["first_peak_v"] = firsts[worst_first][0]
    figures["first_peak_ns"] = firsts[worst_first][1] * 1e9
    figures["gate_t90_ns"] = max(t90s.values()) * 1e9
    figures["gate_ratio_300ns"] = min(ratios.values())
    figures["peak_a"] = maximum(time, waves["ihbm"], 0.0, end)[0]
    figures["switch_peak_a"] = max(maximum(time, waves[name], 0.0, end)[0] for name in ("isw", "isw_b"))
    t90, ratio = gate_timing(time, waves["rail_c"], waves["gate_c"], armed_v)
    figures["peak_v_c100"] = maximum(time, waves["rail_c"], 0.0, end)[0]
    figures["gate_t90_ns_c100"] = t90 * 1e9
    figures["gate_ratio_300ns_c100"] = ratio
    return figures


HBM_COLUMNS = ["rail", "gate", "isw", "rail_b", "gate_b", "isw_b", "rail_c", "gate_c", "ihbm"]


def lowest(time, values):
    """Most negative value over the run."""
    return -maximum(time, -values, time[0], time[-1])[0]


def hbm_negative(waves):
    """The worse of the two networks, with and without the PNP estimates."""
    time = waves["time"]
    figures = {}
    cases = {"pnp": "", "nopnp": "_b"}
    for case, suffix in cases.items():
        figures[f"peak_v_{case}"] = lowest(time, waves["rail" + suffix])
    figures["peak_v"] = min(figures[f"peak_v_{case}"] for case in cases)
    if figures["peak_v"] > -NEGATIVE_ARMED_V:
        raise MeasureError(f"the rail never falls below -{NEGATIVE_ARMED_V:g} V")
    figures["peak_a"] = max(-lowest(time, waves["ihbm" + suffix]) for suffix in cases.values())
    figures["trigger_min_v"] = min(lowest(time, waves["trigger" + suffix]) for suffix in cases.values())
    figures["rail_300ns_v"] = min(value_at(time, waves["rail" + suffix], HOLD_TIME_S) for suffix in cases.values())
    return figures


HBM_NEGATIVE_COLUMNS = ["rail", "trigger", "rail_b", "trigger_b", "ihbm", "ihbm_b"]


# ------------------------------------------------------------------
# powered rail
# ------------------------------------------------------------------
def idle(waves):
    time = waves["time"]
    end = time[-1]
    start = end - IDLE_WINDOW_S

    def mean_na(name):
        return average(time, waves[name], start, end) * 1e9

    figures = {"idd_na": mean_na("idd")}
    figures["switch_na"] = mean_na("isw")
    figures["ground_na"] = mean_na("iss")
    figures["idd_nopnp_na"] = mean_na("idd_b")
    for name in ("rail", "drain", "x", "bd", "hold", "gate"):
        figures[f"{name}_v"] = value_at(time, waves[name], end)

    # breakdown by part
    # The clamp's own current that reaches neither VSS nor the switch's
    # source goes to the simulator's ground, which only gmin connects to.
    figures["gmin_na"] = figures["idd_na"] - figures["switch_na"] - figures["ground_na"]
    figures["nwell_na"] = figures["ground_na"] - mean_na("iss_b")
    figures["detector_na"] = mean_na("idet")
    figures["hold_na"] = mean_na("ihold")
    figures["first_stage_na"] = mean_na("ifirst")
    figures["nor_stage_na"] = mean_na("inor")
    figures["output_stage_na"] = mean_na("iout")
    figures["buffer_na"] = mean_na("ibuf") + figures["nor_stage_na"]
    figures["trigger_na"] = figures["detector_na"] + figures["hold_na"] + figures["buffer_na"]
    parts = ("switch_na", "gmin_na", "nwell_na", "trigger_na")
    figures["rest_na"] = figures["idd_na"] - sum(figures[name] for name in parts)
    return figures


IDLE_COLUMNS = ["idd", "isw", "iss", "idd_b", "iss_b", "idet", "ibuf", "ihold", "ifirst", "inor", "iout",
                "rail", "drain", "x", "bd", "hold", "gate"]


def ramp(waves, ramp_end):
    """Largest switch current, either sign, from 0 to 20 us after the ramp."""
    time = waves["time"]
    stop = ramp_end + 20e-6
    largest = maximum(time, np.abs(waves["isw"]), 0.0, stop)
    return {"switch_peak_ua": largest[0] * 1e6, "switch_peak_us": largest[1] * 1e6}


RAMP_COLUMNS = ["isw", "rail"]


def last_above(time, margin, start, stop=None):
    """Last instant in [start, stop] with the margin above zero; start if there is none."""
    stop = time[-1] if stop is None else stop
    if value_at(time, margin, stop) > 0:
        return stop
    falls = falling_crossings(time, margin, 0.0, start, stop)
    return falls[-1] if falls else start


def overshoot(waves, supply, pulse_start, pulse_end, long_end=None):
    armed_v = armed_level(supply)
    time = waves["time"]
    isw = np.abs(waves["isw"])
    figures = {"switch_late_ua": maximum(time, isw, pulse_end + 2e-6, pulse_end + 4e-6)[0] * 1e6}
    figures["rail_peak_v"] = maximum(time, waves["rail"], pulse_start, pulse_end + 2e-6)[0]
    figures["switch_pulse_ma"] = maximum(time, isw, pulse_start, pulse_end)[0] * 1e3
    figures["switch_pulse_end_ma"] = value_at(time, isw, pulse_end) * 1e3
    held = (pulse_start + SETTLE_S, pulse_end)
    margin = waves["gate"] - 0.5 * waves["rail"]
    figures["gate_swings"] = len(falling_crossings(time, margin, 0.0, *held))
    figures["firings"] = len(falling_crossings(time, -margin, 0.0, pulse_start, time[-1]))
    released = last_above(time, margin, pulse_start)
    figures["gate_after_pulse_us"] = max(0.0, released - pulse_end) * 1e6
    after = window(time, waves["x"] / np.maximum(waves["rail"], armed_v), max(released, pulse_end), time[-1])[1]
    figures["x_ratio_after_release"] = float(np.min(after))
    figures["rail_min_v"] = -maximum(time, -waves["rail"], *held)[0]
    figures["rail_max_v"] = maximum(time, waves["rail"], *held)[0]
    span = (time[0], time[-1])
    figures["switch_vds_max_v"] = maximum(time, np.abs(waves["drain"] - waves["src"]), *span)[0]
    figures["switch_vgs_max_v"] = maximum(time, np.abs(waves["gate"] - waves["src"]), *span)[0]
    inner = waves["inner"]
    nodes = [waves[name] for name in ("x", "a", "b", "hold", "gate")]
    largest = np.max([np.maximum(np.abs(node), np.abs(inner - node)) for node in nodes], axis=0)
    figures["buffer_v_max_v"] = maximum(time, largest, *span)[0]
    if long_end is not None:
        long_margin = waves["gate_l"] - 0.5 * waves["rail_l"]
        long_falls = falling_crossings(time, long_margin, 0.0, pulse_start, long_end)
        long_released = long_falls[0] if long_falls else last_above(time, long_margin, pulse_start, long_end)
        figures["long_hold_us"] = (long_released - pulse_start) * 1e6
        figures["long_swings"] = len(falling_crossings(time, long_margin, 0.0, pulse_start + SETTLE_S, long_end))
        figures["long_firings"] = len(falling_crossings(time, -long_margin, 0.0, pulse_start, time[-1]))
        figures["long_rail_max_v"] = maximum(time, waves["rail_l"], long_released, long_end)[0]
    return figures


OVERSHOOT_COLUMNS = ["isw", "rail", "inner", "drain", "src", "gate", "x", "a", "b", "hold"]
LONG_COLUMNS = ["rail_l", "gate_l"]


def turnon(waves, supply, step_start):
    """Firings and the late switch current after a fast supply step."""
    time = waves["time"]
    margin = waves["gate"] - 0.5 * waves["rail"]
    # Near zero rail the gate and rail sit near zero and their difference
    # changes sign on rounding alone.
    margin = np.where(waves["rail"] < armed_level(supply), -1.0, margin)
    rises = falling_crossings(time, -margin, 0.0, step_start, time[-1])
    falls = falling_crossings(time, margin, 0.0, step_start, time[-1])
    if not rises or not falls:
        raise MeasureError("the clamp does not both fire and let go after the step")
    late = (step_start + TURNON_LATE_S[0], step_start + TURNON_LATE_S[1])
    found = {"switch_late_ua": maximum(time, np.abs(waves["isw"]), *late)[0] * 1e6,
             "firings": len(rises),
             "release_us": (falls[-1] - step_start) * 1e6,
             "rail_end_v": value_at(time, waves["rail"], time[-1])}
    found.update(turnon_cost(waves, step_start))
    return found


def turnon_cost(waves, step_start):
    """Charge and energy that one turn-on draws from the supply, and the clamp's own part of them.

    The clamp's own part is what flows into the clamp over the event less
    its settled current, which is taken as the clamp current averaged over
    the late window. A clamp that still cycles there has no settled current,
    and its own part can then read below zero, so only the charge into the
    clamp as a whole must be positive.
    """
    time = waves["time"]
    event = (step_start, step_start + TURNON_LATE_S[1])
    late = (step_start + TURNON_LATE_S[0], step_start + TURNON_LATE_S[1])
    supply, clamp, source = waves["isup"], waves["iclamp"], waves["vs"]

    settled = average(time, clamp, *late)
    charge = integral(time, supply, *event)
    into_clamp = integral(time, clamp, *event)
    if charge <= 0:
        raise MeasureError("the supply delivers no charge over the turn-on")
    if into_clamp <= 0:
        raise MeasureError("the clamp takes no charge over the turn-on")
    if charge - into_clamp <= 0:
        raise MeasureError("the decoupling takes no charge over the turn-on")

    return {"charge_nc": charge * 1e9,
            "energy_nj": integral(time, source * supply, *event) * 1e9,
            "clamp_charge_nc": (into_clamp - settled * (event[1] - event[0])) * 1e9,
            "clamp_energy_nj": integral(time, source * (clamp - settled), *event) * 1e9,
            "settled_na": settled * 1e9}


TURNON_COLUMNS = ["isw", "rail", "gate", "x", "isup", "iclamp", "vs"]


# ------------------------------------------------------------------
# discharge into the powered rail
# ------------------------------------------------------------------
def pulse_start(time, source, after=None):
    """Where a discharge source leaves its resting level, at or after `after`."""
    start = time[0] if after is None else after
    rest = value_at(time, source, start)
    swing = maximum(time, source, start, time[-1])[0] - rest
    if not swing > 0:
        raise MeasureError("the discharge source never rises")
    found = first_rise(time, source - rest, PULSE_START_SHARE * swing, after=start)
    if found is None or found <= start:
        raise MeasureError("the discharge source starts high")
    return found


def gate_events(time, rail, gate, start, stop=None):
    """Firings and releases: rising and falling crossings of the gate through half the rail."""
    stop = time[-1] if stop is None else stop
    margin = gate - 0.5 * rail
    if value_at(time, margin, start) >= 0:
        raise MeasureError("the switch gate is already above half the rail when the event starts")
    rises = falling_crossings(time, -margin, 0.0, start, stop)
    falls = falling_crossings(time, margin, 0.0, start, stop)
    return rises, falls


def discharge_events(waves):
    """Pulse start, firings and releases of one discharge, which must both fire and let go."""
    time = waves["time"]
    start = pulse_start(time, waves["src"])
    rises, falls = gate_events(time, waves["rail"], waves["gate"], start)
    if not rises:
        raise MeasureError("the clamp never fires")
    if not falls:
        raise MeasureError("the clamp never lets go")
    return start, rises, falls


def powered(waves):
    """Peak, first conduction and the firings of one discharge into the powered rail."""
    time = waves["time"]
    end = time[-1]
    start, rises, falls = discharge_events(waves)
    if end - falls[-1] < AFTER_RELEASE_S:
        raise MeasureError(f"the run ends {(end - falls[-1]) * 1e6:.3g} us after the last release, "
                           f"short of {AFTER_RELEASE_S * 1e6:g} us")
    conducts = first_rise(time, np.abs(waves["isw"]), CONDUCTS_A, after=start)
    if conducts is None:
        raise MeasureError(f"the switch never carries {CONDUCTS_A:g} A")
    held = maximum(time, -(waves["hb"] - 0.5 * waves["rail"]), start, end)[0] > 0
    single = len(rises) == 1 and len(falls) == 1 and held
    return {"peak_v": maximum(time, waves["rail"], start, end)[0],
            "conduct_ns": (conducts - start) * 1e9,
            "firings": len(rises),
            "releases": len(falls),
            "hold_set": int(held),
            "single_event": int(single),
            "release_us": (falls[-1] - start) * 1e6,
            "rail_end_v": value_at(time, waves["rail"], end),
            "switch_vds_max_v": maximum(time, waves["drain"] - waves["source"], start, end)[0]}


POWERED_COLUMNS = ["isw", "rail", "gate", "hb", "src", "drain", "source"]


# ------------------------------------------------------------------
# second discharge around the release
# ------------------------------------------------------------------
SECOND_COPIES = ["a", "b", "c"]
SECOND_FIRST_COLUMNS = ["rail", "gate", "src"]
SECOND_COLUMNS = [f"{name}_{copy}" for copy in SECOND_COPIES for name in ("rail", "src")]


def second(first, waves):
    """Peak rail under a second discharge in each copy, with its offset from the first release."""
    start, _, falls = discharge_events(first)
    release = falls[0]
    time = waves["time"]
    figures = {"release_us": (release - start) * 1e6}
    peaks = {}
    for copy in SECOND_COPIES:
        begin = pulse_start(time, waves[f"src_{copy}"])
        stop = begin + SECOND_WINDOW_S
        if stop > time[-1]:
            raise MeasureError(f"the run ends before {SECOND_WINDOW_S * 1e9:g} ns past copy {copy}'s second pulse")
        peaks[copy] = maximum(time, waves[f"rail_{copy}"], begin, stop)[0]
        figures[f"peak_v_{copy}"] = peaks[copy]
        figures[f"offset_ns_{copy}"] = (begin - release) * 1e9
    figures["second_peak_v"] = max(peaks.values())
    return figures


def step(waves):
    """Largest switch current from a supply step's start to 2 us past its edge."""
    time = waves["time"]
    source = waves["vs"]
    start = pulse_start(time, source)
    base = value_at(time, source, time[0])
    top = maximum(time, source, start, time[-1])[0]
    edge_end = first_rise(time, source, top - PULSE_START_SHARE * (top - base), after=start)
    stop = edge_end + STEP_AFTER_S
    if stop > time[-1]:
        raise MeasureError(f"the run ends before {STEP_AFTER_S * 1e6:g} us past the step")
    rises, _ = gate_events(time, waves["rail"], waves["gate"], start, stop)
    largest = maximum(time, np.abs(waves["isw"]), start, stop)
    return {"switch_peak_ua": largest[0] * 1e6,
            "switch_peak_us": (largest[1] - start) * 1e6,
            "firings": len(rises),
            "step_v": top - base,
            "rail_peak_v": maximum(time, waves["rail"], start, stop)[0]}


STEP_COLUMNS = ["isw", "rail", "gate", "vs"]


def checked(figures):
    return {name: finite(name, value) for name, value in figures.items()}
