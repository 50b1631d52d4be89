import numpy as np
import pytest

from jimco.benches import levels
from jimco.characterise.measure import MeasureError

VDD = 1.2
STOP = 4e-9


def flat(level, end=STOP, points=801):
    time = np.linspace(0, end, points)
    return time, np.full_like(time, level)


def test_a_level_just_inside_and_just_past_the_wrong_limit():
    time, wave = flat(0.099 * VDD)
    assert levels.state(time, wave, STOP, 0, VDD) == "right"
    time, wave = flat(0.101 * VDD)
    assert levels.state(time, wave, STOP, 0, VDD) == "wrong"
    time, wave = flat(VDD - 0.101 * VDD)
    assert levels.state(time, wave, STOP, 1, VDD) == "wrong"
    assert levels.state(time, wave, STOP, 0, VDD) == "wrong"


def test_a_net_that_moves_just_more_than_the_limit_in_the_window_is_late():
    time = np.linspace(0, STOP, 801)
    start = STOP - levels.WINDOW
    for swing, expected in ((0.0099 * VDD, "right"), (0.0101 * VDD, "late")):
        wave = np.interp(time, [0, start, STOP], [VDD, VDD, VDD - swing])
        assert levels.state(time, wave, STOP, 1, VDD) == expected


def test_a_late_net_is_late_even_at_the_wrong_level():
    time = np.linspace(0, STOP, 801)
    wave = np.interp(time, [0, STOP - 100e-12, STOP], [0, 0, 0.5])
    assert levels.state(time, wave, STOP, 1, VDD) == "late"


def test_a_glitch_inside_the_window_is_late():
    time = np.linspace(0, STOP, 801)
    wave = np.interp(time, [0, STOP - 300e-12, STOP - 250e-12, STOP - 200e-12, STOP], [VDD, VDD, 0.9, VDD, VDD])
    assert levels.state(time, wave, STOP, 1, VDD) == "late"


def test_a_short_or_garbled_run_fails():
    time, wave = flat(0.0, end=STOP / 2)
    with pytest.raises(MeasureError, match="stopped"):
        levels.state(time, wave, STOP, 0, VDD)
    time, wave = flat(0.0)
    wave[10] = np.nan
    with pytest.raises(MeasureError, match="not a number"):
        levels.state(time, wave, STOP, 0, VDD)
    with pytest.raises(MeasureError, match="time axis"):
        levels.check_run([0.0], STOP)


def edge(at, rising=True, end=STOP, points=4001):
    time = np.linspace(0, end, points)
    low, high = (0, VDD) if rising else (VDD, 0)
    return time, np.interp(time, [0, at - 50e-12, at + 50e-12, end], [low, low, high, high])


def test_first_and_last_crossing_of_a_glitching_net():
    time = np.linspace(0, STOP, 4001)
    wave = np.interp(time, [0, 1e-9, 1.1e-9, 1.2e-9, 2e-9, 2.1e-9, STOP], [0, 0, VDD, 0, 0, VDD, VDD])
    assert levels.first_crossing(time, wave, VDD, 0, STOP) == pytest.approx(1.05e-9, abs=1e-12)
    assert levels.last_crossing(time, wave, VDD, 0, STOP) == pytest.approx(2.05e-9, abs=1e-12)
    assert levels.first_crossing(time, wave, VDD, 2.5e-9, STOP) is None


def test_stage_delay_runs_from_the_later_input_in_either_order():
    time, early = edge(1e-9)
    _, late = edge(1.4e-9, rising=False)
    _, output = edge(2e-9)
    for inputs in ([early, late], [late, early]):
        assert levels.stage_delay(time, inputs, output, VDD, 0, STOP) == pytest.approx(0.6e-9, abs=1e-12)


def test_stage_delay_without_an_output_crossing_is_none_and_without_a_cause_fails():
    time, source = edge(1e-9)
    assert levels.stage_delay(time, [source], np.zeros_like(time), VDD, 0, STOP) is None
    _, output = edge(2e-9)
    with pytest.raises(MeasureError, match="no input crossing"):
        levels.stage_delay(time, [np.zeros_like(time)], output, VDD, 0, STOP)
