"""Waveform measurements shared by the lenvern benches.

Every function raises MeasureError on input it cannot judge, so a bench that
calls it exits non-zero instead of printing a figure it did not measure.
"""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def load_wrdata(path, count):
    """Time and one array per vector from an ngspice wrdata file of `count` vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: not a numeric table ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * count:
        raise MeasureError(f"{path}: expected {2 * count} columns and some rows, found {table.shape}")
    time = table[:, 0]
    if not np.all(np.isfinite(table)) or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not increasing or a value is not finite")
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], time):
            raise MeasureError(f"{path}: vectors do not share one time axis")
    return time, [table[:, column] for column in range(1, table.shape[1], 2)]


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in the given direction, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs matching time and value arrays of two points or more")
    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def wrap(delay, period):
    """A delay folded into (-period/2, period/2]."""
    folded = np.mod(np.asarray(delay, float) + period / 2, period) - period / 2
    return np.where(folded == -period / 2, period / 2, folded)


def edge_errors(reference, output, period, start, stop):
    """For each reference edge in [start, stop], the output edge nearest to it in phase, as a signed delay.

    Positive means the output edge comes after the reference edge (it is late)."""
    reference = np.asarray(reference, float)
    output = np.asarray(output, float)
    chosen = reference[(reference >= start) & (reference <= stop)]
    if chosen.size == 0:
        raise MeasureError(f"no reference edge between {start:.4g} s and {stop:.4g} s")
    errors = []
    for edge in chosen:
        near = output[np.abs(output - edge) <= period]
        if near.size == 0:
            raise MeasureError(f"no output edge within one period of the reference edge at {edge:.4g} s")
        offsets = wrap(near - edge, period)
        errors.append(offsets[np.argmin(np.abs(offsets))])
    return np.array(errors)


def mean_power(time, current, volts, start, stop):
    """Mean power drawn from a supply whose source current is `current` (ngspice sign: negative when delivering)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"power window {start:.4g}..{stop:.4g} s lies outside the run {time[0]:.4g}..{time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    drawn = np.interp(grid, time, -current)
    return volts * np.trapezoid(drawn, grid) / (stop - start)


def whole_periods(start, stop, period):
    """The last whole number of periods that fits in [start, stop], as (start, stop)."""
    count = math.floor((stop - start) / period + 1e-9)
    if count < 1:
        raise MeasureError("the window holds less than one period")
    return stop - count * period, stop


def duty_cycle(time, value, level, windows):
    """High time as a share of the period, in percent, over the whole periods inside the windows.

    A period runs from one rising crossing of level to the next, both inside one window, so a
    runt counts as high or low time lost from its period."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    high = total = 0.0
    for start, stop in windows:
        inside = rises[(rises >= start) & (rises <= stop)]
        for first, second in zip(inside[:-1], inside[1:]):
            # crossings alternate, so one falling edge lies between
            high += falls[(falls > first) & (falls < second)][0] - first
            total += second - first
    if total <= 0:
        raise MeasureError("no whole period inside the duty cycle's windows")
    return 100 * high / total
