import numpy as np
import pytest

from jimco.characterise import measure
from jimco.characterise.measure import MeasureError

VDD = 1.2


def ramp(start, stop, low=0.0, high=VDD, end=10e-9, points=2001):
    time = np.linspace(0, end, points)
    return time, np.interp(time, [0, start, stop, end], [low, low, high, high])


def test_crossing_just_past_each_threshold():
    time = np.array([0.0, 1e-9, 2e-9])
    for level in (0.2 * VDD, 0.5 * VDD, 0.8 * VDD):
        wave = np.array([0.0, level + 1e-6, VDD])
        assert measure.crossings(time, wave, level, "rise") == pytest.approx([1e-9 * level / (level + 1e-6)])
        short = np.array([0.0, level - 1e-6, level - 1e-6])
        assert measure.crossings(time, short, level, "rise").size == 0


def test_falling_crossings_need_a_falling_wave():
    time, wave = ramp(1e-9, 2e-9)
    assert measure.crossings(time, wave, 0.6, "fall").size == 0
    assert measure.crossings(time, VDD - wave, 0.6, "fall") == pytest.approx([1.5e-9])


def test_delay_and_slew_of_a_ramp():
    time, source = ramp(1e-9, 2e-9)
    _, output = ramp(1.5e-9, 4.5e-9)
    assert measure.delay(time, source, output, VDD, "rise", "rise", 0, 10e-9) == pytest.approx(1.5e-9, abs=1e-13)
    assert measure.slew(time, output, VDD, "rise", 0, 10e-9) == pytest.approx(0.6 * 3e-9, abs=1e-13)
    falling = VDD - output
    assert measure.slew(time, falling, VDD, "fall", 0, 10e-9) == pytest.approx(0.6 * 3e-9, abs=1e-13)


def test_delay_takes_the_last_output_crossing_after_a_glitch():
    time = np.linspace(0, 10e-9, 10001)
    source = np.interp(time, [0, 1e-9, 1.1e-9, 10e-9], [0, 0, VDD, VDD])
    output = np.interp(time, [0, 1.2e-9, 1.3e-9, 1.4e-9, 3e-9, 3.2e-9, 10e-9], [0, 0, 0.8, 0, 0, VDD, VDD])
    assert measure.delay(time, source, output, VDD, "rise", "rise", 0, 10e-9) == pytest.approx(2.05e-9, abs=2e-12)


def test_missing_output_edge_fails():
    time, source = ramp(1e-9, 2e-9)
    with pytest.raises(MeasureError, match="no rise"):
        measure.delay(time, source, np.zeros_like(time), VDD, "rise", "rise", 0, 10e-9)


def test_garbled_waveforms_fail():
    with pytest.raises(MeasureError, match="not a number"):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5, "rise")
    with pytest.raises(MeasureError, match="at least two points"):
        measure.crossings([0], [0], 0.5, "rise")
    with pytest.raises(MeasureError, match="must be 'rise' or 'fall'"):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_integral_of_a_constant_and_a_ramp():
    time = np.linspace(0, 10e-9, 101)
    assert measure.integral(time, np.full_like(time, 2.0), 1e-9, 4e-9) == pytest.approx(6e-9)
    assert measure.integral(time, time, 0, 10e-9) * 1e18 == pytest.approx(50)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.integral(time, time, 0, 11e-9)


def test_slowest_picks_the_largest_in_either_order():
    assert measure.slowest({"a": 2e-10, "b": 3e-10}) == "b"
    assert measure.slowest({"b": 3e-10, "a": 2e-10}) == "b"
    assert measure.slowest({"a": 3e-10, "b": 2e-10}) == "a"
    with pytest.raises(MeasureError, match="no value"):
        measure.slowest({})


def test_settled_within_one_percent():
    time, wave = ramp(1e-9, 2e-9)
    assert measure.settled(time, wave, VDD, VDD, 9e-9)
    assert not measure.settled(time, wave, VDD, VDD, 1.5e-9)
