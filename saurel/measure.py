import math

import numpy as np


class MeasureError(ValueError):
    pass


def _waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"time and values differ in shape ({time.shape} against {values.shape})")
    if len(time) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, values


def _edges(time, values, level, edge):
    if edge == "rise":
        hits = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    elif edge == "fall":
        hits = np.flatnonzero((values[:-1] > level) & (values[1:] <= level))
    else:
        raise MeasureError(f"edge is {edge!r}, not 'rise' or 'fall'")
    fraction = (level - values[hits]) / (values[hits + 1] - values[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def crossing(time, values, level, edge, after=0.0):
    """First time past `after` at which the waveform crosses `level` on the given edge, interpolated."""
    time, values = _waveform(time, values)
    times = _edges(time, values, level, edge)
    times = times[times > after]
    if not len(times):
        raise MeasureError(f"no {edge} through {level:g} after {after:g} s")
    return float(times[0])


def access_time(time, rwl, q, vdd, expect):
    """From RWL rising through vdd/2 to Q's last crossing of vdd/2 towards `expect`, which must hold to the end."""
    time, rwl = _waveform(time, rwl)
    time, q = _waveform(time, q)
    if expect not in (0, 1):
        raise MeasureError(f"expected value is {expect!r}, not 0 or 1")
    half = vdd / 2

    # last sample on the wrong side
    wrong = np.flatnonzero(q <= half if expect else q >= half)
    if not len(wrong):
        raise MeasureError(f"Q never leaves {expect}, so no read transition is seen")
    last = wrong[-1]
    if last == len(q) - 1:
        raise MeasureError(f"Q does not settle at {expect} by the end of the run")
    settled = time[last] + (half - q[last]) / (q[last + 1] - q[last]) * (time[last + 1] - time[last])

    # the read that caused it
    starts = _edges(time, rwl, half, "rise")
    starts = starts[starts < settled]
    if not len(starts):
        raise MeasureError(f"RWL does not rise through {half:g} V before Q settles at {settled:g} s")
    return float(settled - starts[-1])


def worst(pairs):
    """The (value, where) pair with the smallest value. Ties go to the lowest `where` so order never matters."""
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("no margins to pick from")
    for value, where in pairs:
        if not isinstance(value, (int, float, np.floating, np.integer)) or math.isnan(value):
            raise MeasureError(f"margin at {where} is {value!r}, not a number")
    return min(pairs, key=lambda pair: (pair[0], str(pair[1])))
