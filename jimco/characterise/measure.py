"""Crossings, delays, slews, charge and energy from simulated waveforms."""

import numpy as np

DELAY_LEVEL = 0.5
SLEW_LOWER, SLEW_UPPER = 0.2, 0.8


class MeasureError(Exception):
    pass


def crossings(time, wave, level, edge):
    """Times at which wave crosses level going up (edge 'rise') or down ('fall'), by linear interpolation."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError("a waveform needs at least two points and one time for each value")
    if not np.isfinite(wave).all() or not np.isfinite(time).all():
        raise MeasureError("a waveform holds a value that is not a number")
    above = wave >= level
    if edge == "rise":
        found = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    share = (level - wave[found]) / (wave[found + 1] - wave[found])
    return time[found] + share * (time[found + 1] - time[found])


def first_crossing(time, wave, level, edge, start, stop):
    times = [t for t in crossings(time, wave, level, edge) if start <= t <= stop]
    if not times:
        raise MeasureError(f"no {edge} through {level:.4g} V between {start * 1e9:.4g} ns and {stop * 1e9:.4g} ns")
    return times[0]


def last_crossing(time, wave, level, edge, start, stop):
    times = [t for t in crossings(time, wave, level, edge) if start <= t <= stop]
    if not times:
        raise MeasureError(f"no {edge} through {level:.4g} V between {start * 1e9:.4g} ns and {stop * 1e9:.4g} ns")
    return times[-1]


def delay(time, source, output, vdd, source_edge, output_edge, start, stop):
    """From the source's 50% crossing to the output's last 50% crossing of the window."""
    level = DELAY_LEVEL * vdd
    begin = first_crossing(time, source, level, source_edge, start, stop)
    return last_crossing(time, output, level, output_edge, begin, stop) - begin


def slew(time, output, vdd, edge, start, stop):
    """20% to 80% time of the output's last edge in the window, derate 1."""
    low, high = SLEW_LOWER * vdd, SLEW_UPPER * vdd
    if edge == "rise":
        return last_crossing(time, output, high, "rise", start, stop) - last_crossing(time, output, low, "rise", start, stop)
    return last_crossing(time, output, low, "fall", start, stop) - last_crossing(time, output, high, "fall", start, stop)


def settled(time, wave, target, vdd, at, share=0.01):
    """Whether wave sits within share of the supply from target at time at."""
    return abs(np.interp(at, time, wave) - target) <= share * vdd


def integral(time, values, start, stop):
    """Trapezoid integral of values over [start, stop]."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"the window {start * 1e9:.4g} ns to {stop * 1e9:.4g} ns is outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2)


def slowest(values):
    """The key of the largest value; the first such key where two are equal."""
    if not values:
        raise MeasureError("there is no value to pick the slowest from")
    return max(values, key=lambda key: values[key])
