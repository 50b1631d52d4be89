"""Settled levels, late nets and stage delays of benches that step through input vectors."""

import numpy as np

from jimco.characterise.measure import DELAY_LEVEL, MeasureError, crossings

# A settled net further than this share of the supply from its rail is wrong.
WRONG_SHARE = 0.1

# A net that moves by more than this share of the supply in the window before the end of its step is late.
MOVING_SHARE = 0.01
WINDOW = 500e-12


def check_run(time, stop):
    time = np.asarray(time, float)
    if time.size < 2 or not np.isfinite(time).all():
        raise MeasureError("the run holds no usable time axis")
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the run stopped at {time[-1] * 1e9:.4g} ns, before {stop * 1e9:.4g} ns")


def state(time, wave, stop, expected, vdd):
    """'late' if the net still moves in the window before stop, else 'wrong' or 'right' by its level at stop."""
    check_run(time, stop)
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if not np.isfinite(wave).all():
        raise MeasureError("a waveform holds a value that is not a number")
    start = stop - WINDOW
    inside = (time > start) & (time < stop)
    values = np.concatenate([[np.interp(start, time, wave), np.interp(stop, time, wave)], wave[inside]])
    if values.max() - values.min() > MOVING_SHARE * vdd:
        return "late"
    if abs(values[1] - expected * vdd) > WRONG_SHARE * vdd:
        return "wrong"
    return "right"


def half_crossings(time, wave, vdd, start, stop):
    level = DELAY_LEVEL * vdd
    return sorted(t for edge in ("rise", "fall") for t in crossings(time, wave, level, edge) if start <= t <= stop)


def first_crossing(time, wave, vdd, start, stop):
    """The first time in [start, stop] at which wave crosses half the supply either way, or None."""
    times = half_crossings(time, wave, vdd, start, stop)
    return times[0] if times else None


def last_crossing(time, wave, vdd, start, stop):
    """The last time in [start, stop] at which wave crosses half the supply either way, or None."""
    times = half_crossings(time, wave, vdd, start, stop)
    return times[-1] if times else None


def stage_delay(time, inputs, output, vdd, start, stop):
    """From the last half-supply crossing among the inputs to the output's last one, in [start, stop].

    None where the output does not cross. An output that crosses with no input crossing is an error."""
    settled = last_crossing(time, output, vdd, start, stop)
    if settled is None:
        return None
    causes = [found for wave in inputs if (found := last_crossing(time, wave, vdd, start, stop)) is not None]
    if not causes:
        raise MeasureError(f"an output crosses at {settled * 1e9:.4g} ns with no input crossing in its step")
    return settled - max(causes)
