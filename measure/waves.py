# ------------------------------------------------------------------
# waves.py   waveform reading and the basic measurements
# ------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------
# reading
# ------------------------------------------------------------------
def _columns(path, names, first):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    header, rows = [word.lower() for word in lines[0]], lines[1:]
    if first is not None and header[0] != first:
        raise MeasureError(f"{path}: the first column is {header[0]!r}, not {first}")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not have {len(header)} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return table, header


def load(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    table, header = _columns(path, names, "time")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    waves = {"time": time}
    for name in names:
        waves[name] = table[:, header.index(name.lower())]
    return waves


def load_sweep(path, names):
    """Columns of a DC sweep's wrdata file; the swept source is 'sweep'."""
    table, header = _columns(path, names, None)
    if not header[0].endswith("-sweep"):
        raise MeasureError(f"{path}: the first column is {header[0]!r}, not a sweep")
    sweep = {"sweep": table[:, 0]}
    for name in names:
        sweep[name] = table[:, header.index(name.lower())]
    return sweep


def supply(text):
    """The corner's supply, which sets the rail levels that the figures are judged from."""
    if text is None:
        raise MeasureError("no supply: give --vdd or set SIGNOFF_VDD")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"the supply {text!r} is not a number") from None
    if not value > 0:
        raise MeasureError(f"the supply {text!r} is not a positive voltage")
    return value


# ------------------------------------------------------------------
# single values
# ------------------------------------------------------------------
def _inside(time, start, stop):
    if start < time[0] - 1e-15 or stop > time[-1] * (1 + 1e-9) or stop < start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")


def value_at(time, values, when):
    _inside(time, when, when)
    return float(np.interp(when, time, values))


def window(time, values, start, stop):
    """Samples within the window, with interpolated values at its ends."""
    _inside(time, start, stop)
    keep = (time > start) & (time < stop)
    times = np.concatenate(([start], time[keep], [stop]))
    return times, np.interp(times, time, values)


def maximum(time, values, start, stop):
    """Largest value in the window and its time."""
    times, picked = window(time, values, start, stop)
    index = int(np.argmax(picked))
    return float(picked[index]), float(times[index])


def average(time, values, start, stop):
    """Time average over the window, trapezoidal."""
    if stop <= start:
        raise MeasureError("an average needs a window of some length")
    return integral(time, values, start, stop) / (stop - start)


def integral(time, values, start, stop):
    """Time integral over the window, trapezoidal."""
    if stop <= start:
        raise MeasureError("an integral needs a window of some length")
    times, picked = window(time, values, start, stop)
    return float(np.trapezoid(picked, times))


def first_rise(time, values, level, after=None):
    """First time at or after `after` that the values reach the level from below; None if never."""
    start = time[0] if after is None else after
    times, picked = window(time, values, start, time[-1])
    if picked[0] >= level:
        return float(times[0])
    above = np.nonzero(picked >= level)[0]
    if len(above) == 0:
        return None
    index = above[0]
    t0, t1, y0, y1 = times[index - 1], times[index], picked[index - 1], picked[index]
    return float(t0 + (level - y0) * (t1 - t0) / (y1 - y0))


def first_peak(time, values, after_level, drop):
    """The first local maximum after the values pass after_level, once they fall by drop below it.

    With no such fall the global maximum is the first peak. Returns (value, time).
    """
    start = first_rise(time, values, after_level)
    if start is None:
        raise MeasureError(f"the values never reach {after_level:g}")
    times, picked = window(time, values, start, time[-1])
    best = 0
    for index in range(1, len(picked)):
        if picked[index] > picked[best]:
            best = index
        elif picked[best] - picked[index] >= drop:
            return float(picked[best]), float(times[best])
    return float(picked[best]), float(times[best])


def falling_crossings(time, values, level, start, stop):
    """Times at which the values pass downward through the level within the window.

    Samples exactly at the level are skipped, so a wave that touches the
    level and turns back is not counted.
    """
    times, picked = window(time, values, start, stop)
    side = np.sign(picked - level)
    keep = side != 0
    times, picked, side = times[keep], picked[keep], side[keep]
    found = []
    for index in np.nonzero((side[:-1] > 0) & (side[1:] < 0))[0]:
        t0, t1, y0, y1 = times[index], times[index + 1], picked[index], picked[index + 1]
        found.append(float(t0 + (y0 - level) * (t1 - t0) / (y0 - y1)))
    return found


def finite(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} could not be measured")
    return value


def load_csv(path, names):
    """Named columns of a comma-separated table with a header line; empty cells are nan."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no rows")
    header = lines[0].split(",")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in names}
    for line in lines[1:]:
        cells = line.split(",")
        if len(cells) != len(header):
            raise MeasureError(f"{path}: a row does not have {len(header)} cells")
        for name in names:
            cell = cells[header.index(name)]
            try:
                columns[name].append(float(cell) if cell else math.nan)
            except ValueError:
                raise MeasureError(f"{path}: {cell!r} is not a number") from None
    return {name: np.array(values) for name, values in columns.items()}
