import itertools
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jimco import golden
from jimco.benches import column
from jimco.characterise.measure import MeasureError
from tests.waves import stepped

ROOT = Path(__file__).parents[1]
VDD = 1.2
PERIOD = 2e-9
BITS = 2


def test_pin_levels_add_up_to_the_sum_of_the_operands():
    for operands in itertools.product(range(1 << BITS), repeat=column.OPERANDS):
        pins = column.levels_of(operands, BITS)
        total = sum(pins[f"sum_{bit}"] << bit for bit in range(BITS)) + \
            sum(pins[f"carry_{bit}"] << (bit + 1) for bit in range(BITS)) + \
            ((pins[f"cout1_{BITS - 1}"] + pins[f"cout2_{BITS - 1}"]) << BITS)
        assert total == sum(operands) == golden.column(list(operands), BITS)
        assert pins["x3_1"] == (operands[2] >> 1) & 1


def test_vectors_come_from_the_seed():
    assert column.vectors(8, 4, 1) == column.vectors(8, 4, 1)
    assert column.vectors(8, 4, 1) != column.vectors(8, 4, 2)
    assert len(column.vectors(8, 4, 1)) == 9


def test_pieces_take_every_vector_once_after_the_one_they_start_on():
    steps = list(range(33))
    runs = column.pieces(steps)
    assert len(runs) == column.PIECES
    assert [step for run in runs for step in run[1:]] == steps[1:]
    assert all(run[0] == previous[-1] for previous, run in zip(runs, runs[1:]))
    assert column.pieces(list(range(3))) == [[0, 1], [1, 2]]


def ideal(steps, times=None, current=None):
    """Pin waves that cross half the supply at times[(vector, pin)], or 100 ps into the vector, and a supply
    current (drawn current is negative, as ngspice gives it)."""
    times = times or {}
    states = [column.levels_of(operands, BITS) for operands in steps]
    waves = stepped(states, column.inputs(BITS) + column.outputs(BITS), PERIOD,
                    lambda index, pin: times.get((index, pin), 100e-12), VDD)
    waves["i(vdd)"] = np.zeros_like(waves["time"]) if current is None else current(waves["time"])
    return waves


# x1 of both bits rises, so sum_0 and sum_1 rise
STEPS = [(0, 0, 0, 0, 0), (3, 0, 0, 0, 0)]


def changed_pins(steps, kind):
    before, after = (column.levels_of(operands, BITS) for operands in steps)
    pins = column.inputs(BITS) if kind == "input" else column.outputs(BITS)
    return [pin for pin in pins if before[pin] != after[pin]]


def test_the_delay_runs_from_the_earliest_input_to_the_latest_output_in_either_order():
    inputs, outputs = changed_pins(STEPS, "input"), changed_pins(STEPS, "output")
    assert len(inputs) == 2 and len(outputs) == 2
    for early, late in (inputs, inputs[::-1]):
        for first, last in (outputs, outputs[::-1]):
            times = {(1, early): 50e-12, (1, late): 150e-12, (1, first): 500e-12, (1, last): 700e-12}
            found = column.measure_vectors(ideal(STEPS, times), STEPS, BITS, PERIOD)
            assert [(vector.verdict, vector.delay) for vector in found] == [("right", pytest.approx(650e-12, abs=1e-12))]


def test_a_glitch_on_an_output_that_keeps_its_level_counts_in_the_delay():
    waves = ideal(STEPS, {(1, pin): 300e-12 for pin in changed_pins(STEPS, "output")})
    quiet = next(pin for pin in column.outputs(BITS) if pin not in changed_pins(STEPS, "output"))
    time = waves["time"]
    level = waves[f"v({quiet})"][0]
    waves[f"v({quiet})"] = np.where((time > PERIOD + 900e-12) & (time < PERIOD + 1000e-12), VDD - level, level)
    found = column.measure_vectors(waves, STEPS, BITS, PERIOD)
    assert found[0].delay == pytest.approx(1000e-12 - 100e-12, abs=2e-12)


def test_a_wrong_output_is_never_timed_and_a_moving_one_is_late():
    steps = STEPS
    outputs = changed_pins(steps, "output")
    waves = ideal(steps)
    time = waves["time"]
    stuck = dict(waves)
    stuck[f"v({outputs[0]})"] = np.where(time > PERIOD, waves[f"v({outputs[0]})"][0], waves[f"v({outputs[0]})"])
    assert [(vector.verdict, vector.delay) for vector in column.measure_vectors(stuck, steps, BITS, PERIOD)] == \
        [("wrong", None)]
    moving = dict(waves)
    moving[f"v({outputs[0]})"] = np.where(time > 2 * PERIOD - 200e-12, 0.5 * VDD, waves[f"v({outputs[0]})"])
    assert column.measure_vectors(moving, steps, BITS, PERIOD)[0].verdict == "late"


def test_a_column_that_starts_wrong_fails():
    waves = ideal(STEPS)
    pin = column.outputs(BITS)[0]
    waves[f"v({pin})"] = VDD - waves[f"v({pin})"]
    with pytest.raises(MeasureError, match="starts from"):
        column.measure_vectors(waves, STEPS, BITS, PERIOD)


def vector(verdict="right", delay=3e-10, peak=1e-4, rms=5e-5, energy=1e-13):
    return column.Vector(verdict, delay, peak, rms, energy)


def test_figures_count_each_verdict_and_pick_the_worst_in_either_order():
    ours = [vector(delay=3e-10), vector("wrong", None), vector("late", None), vector(delay=5e-10), vector(delay=None)]
    kit = [vector(delay=2e-10)] * 5
    for order in (ours, ours[::-1]):
        found = column.figures(order, kit)
        assert (found["vectors"], found["wrong_vectors"], found["late_vectors"]) == (5, 1, 1)
        assert found["worst_ps"] == pytest.approx(500) and found["median_ps"] == pytest.approx(400)
        assert found["worst_ratio"] == pytest.approx(2.5)


def test_a_current_just_below_the_kit_is_no_miss_and_an_equal_one_is():
    kit = [vector(peak=2e-4, rms=1e-4), vector(peak=1e-4, rms=2e-4)]
    below = [vector(peak=2e-4 * 0.999, rms=1e-4 * 0.999), vector(peak=1e-4 * 0.999, rms=2e-4 * 0.999)]
    assert (column.figures(below, kit)["peak_misses"], column.figures(below, kit)["rms_misses"]) == (0, 0)
    equal = [vector(peak=2e-4, rms=1e-4 * 0.5), vector(peak=1e-4 * 0.5, rms=2e-4)]
    assert column.misses(equal, kit, "peak") == [1] and column.misses(equal, kit, "rms") == [2]
    found = column.figures(equal, kit)
    assert found["peak_ua"] == pytest.approx(200) and found["kit_rms_ua"] == pytest.approx(200)


def test_energy_ratio_is_ours_over_the_kits_mean():
    found = column.figures([vector(energy=1e-13), vector(energy=3e-13)], [vector(energy=4e-13)] * 2)
    assert (found["energy_fj"], found["kit_energy_fj"]) == (pytest.approx(200), pytest.approx(400))
    assert found["energy_ratio"] == pytest.approx(0.5)


def test_figures_fail_without_a_timed_vector_or_on_unequal_runs():
    with pytest.raises(column.ColumnError, match="no vector of the kit column"):
        column.figures([vector()], [vector("wrong", None)])
    with pytest.raises(column.ColumnError, match="ran 2 and 1"):
        column.figures([vector()] * 2, [vector()])


def test_supply_figures_of_a_pulse_against_a_hand_calculation():
    """A 200 uA pulse of 0.5 ns in a 2 ns window: peak 200 uA, RMS 200 uA times the root of a quarter,
    energy V times 100 fC."""
    time = np.linspace(0, 2e-9, 20001)
    current = -np.where((time >= 0.5e-9) & (time < 1e-9), 200e-6, 0.0)
    peak, rms, energy = column.supply(time, current, VDD, 0, 2e-9)
    assert peak == pytest.approx(200e-6)
    assert rms == pytest.approx(100e-6, rel=1e-3)
    assert energy == pytest.approx(VDD * 100e-15, rel=1e-3)


def test_the_peak_is_the_larger_pulse_in_either_order_and_either_sense():
    time = np.linspace(0, 2e-9, 20001)
    first = (time >= 0.2e-9) & (time < 0.4e-9)
    second = (time >= 1.2e-9) & (time < 1.4e-9)
    for big, small in ((first, second), (second, first)):
        assert column.supply(time, -np.where(big, 300e-6, np.where(small, 100e-6, 0.0)), VDD, 0, 2e-9)[0] == \
            pytest.approx(300e-6)
    assert column.supply(time, np.where(first, 250e-6, 0.0), VDD, 0, 2e-9)[0] == pytest.approx(250e-6)
    with pytest.raises(MeasureError, match="not a number"):
        column.supply(time, np.full_like(time, np.nan), VDD, 0, 2e-9)


def test_misses_are_written_with_their_vectors(tmp_path):
    steps = [(0, 0, 0, 0, 0), (1, 0, 0, 0, 0), (1, 1, 0, 0, 0)]
    ours, kit = [vector(peak=3e-4), vector(peak=0.5e-4, rms=1e-4)], [vector(peak=2e-4), vector(rms=2e-4)]
    column.write_misses(tmp_path / "misses.csv", steps, ours, kit)
    lines = (tmp_path / "misses.csv").read_text().splitlines()
    assert lines[1:] == ["1,0 0 0 0 0,1 0 0 0 0,300.0,200.0,50.0,50.0"]


def test_the_bench_fails_without_its_environment_or_a_known_corner(tmp_path):
    command = [sys.executable, "-m", "jimco.benches.column", "--vectors", "1"]
    bare = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env={"PATH": ""})
    assert bare.returncode == 2 and "is not set" in bare.stderr
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "nokit_1p00V"}
    unknown = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
    assert unknown.returncode == 2 and "no vector period" in unknown.stderr
