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


def ideal(steps, times=None):
    """Pin waves that cross half the supply at times[(vector, pin)], or 100 ps into the vector."""
    times = times or {}
    states = [column.levels_of(operands, BITS) for operands in steps]
    return stepped(states, column.inputs(BITS) + column.outputs(BITS), PERIOD,
                   lambda index, pin: times.get((index, pin), 100e-12), VDD)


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
            found = column.measure(ideal(STEPS, times), STEPS, BITS, PERIOD)
            assert found == [("right", pytest.approx(650e-12, abs=1e-12))]


def test_a_wrong_output_is_never_timed_and_a_moving_one_is_late():
    steps = STEPS
    outputs = changed_pins(steps, "output")
    waves = ideal(steps)
    time = waves["time"]
    stuck = dict(waves)
    stuck[f"v({outputs[0]})"] = np.where(time > PERIOD, waves[f"v({outputs[0]})"][0], waves[f"v({outputs[0]})"])
    assert column.measure(stuck, steps, BITS, PERIOD) == [("wrong", None)]
    moving = dict(waves)
    moving[f"v({outputs[0]})"] = np.where(time > 2 * PERIOD - 200e-12, 0.5 * VDD, waves[f"v({outputs[0]})"])
    assert column.measure(moving, steps, BITS, PERIOD)[0][0] == "late"


def test_a_column_that_starts_wrong_fails():
    waves = ideal(STEPS)
    pin = column.outputs(BITS)[0]
    waves[f"v({pin})"] = VDD - waves[f"v({pin})"]
    with pytest.raises(MeasureError, match="starts from"):
        column.measure(waves, STEPS, BITS, PERIOD)


def test_figures_count_each_verdict():
    results = [("right", 3e-10), ("wrong", None), ("late", None), ("right", 5e-10), ("right", None)]
    assert column.figures(results) == {"vectors": 5, "wrong_vectors": 1, "late_vectors": 1, "worst_ps": pytest.approx(500)}
    assert column.figures(results[::-1])["worst_ps"] == pytest.approx(500)


def test_the_bench_fails_without_its_environment_or_a_known_corner(tmp_path):
    command = [sys.executable, "-m", "jimco.benches.column", "--vectors", "1"]
    bare = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env={"PATH": ""})
    assert bare.returncode == 2 and "is not set" in bare.stderr
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "nokit_1p00V"}
    unknown = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
    assert unknown.returncode == 2 and "no vector period" in unknown.stderr
