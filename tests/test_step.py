from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from jimco.cells import xorxnor2
from jimco.characterise import run, spice
from jimco.slices import c52, fa

ROOT = Path(__file__).parents[1]

# The rules are held to runs at this largest step
REFERENCE = 5e-12
TIME_BOUND = 1e-12
ENERGY_BOUND = 0.005

# A to X and XN of the XOR-XNOR with B low, the row cell whose pass devices need the smallest step; x1 to sum of
# the (5:2) slice with every other input low, its longest path
ARCS = {
    "row": (xorxnor2, ("A",), (("B", 0),)),
    "slice": (c52, ("x1",), tuple((pin, 0) for pin in ("x2", "x3", "x4", "x5", "cin1", "cin2"))),
}


def errors(reference, trial):
    """The largest difference in delay and in slew over the arcs of one point, and the relative difference of the
    energy that the supply gives over both edges."""
    for name in ("delays", "slews", "supply"):
        if set(getattr(reference, name)) != set(getattr(trial, name)):
            raise ValueError(f"the two runs measured different {name}")
    if not reference.delays:
        raise ValueError("the runs measured no delay")
    delay = max(abs(trial.delays[key] - reference.delays[key]) for key in reference.delays)
    slew = max(abs(trial.slews[key] - reference.slews[key]) for key in reference.slews)
    energy = abs(sum(trial.supply.values()) / sum(reference.supply.values()) - 1)
    return delay, slew, energy


def held(reference, trial):
    delay, slew, energy = errors(reference, trial)
    return delay <= TIME_BOUND and slew <= TIME_BOUND and energy <= ENERGY_BOUND


def result(delays, slews=None, supply=(30e-15, 10e-15)):
    return run.Result(None, delays=dict(delays), slews=dict(slews or delays),
                      supply={"rise": supply[0], "fall": supply[1]})


def test_a_rule_grows_with_the_load_from_its_floor_to_its_ceiling():
    rule = run.StepRule(10e-12, 30e-12, 150e-15)
    at = lambda load: rule.at(run.Point(18.6e-12, load * 1e-15)) * 1e12
    assert at(1) == 10 and at(50) == pytest.approx(10)
    assert at(100) == pytest.approx(20)
    assert at(150) == pytest.approx(30) and at(300) == pytest.approx(30)


def test_a_slow_slew_holds_the_step_down_at_every_load():
    rule = run.StepRule(10e-12, 30e-12, 150e-15, 20e-12 * 1000e-12)
    at = lambda slew, load: rule.at(run.Point(slew * 1e-12, load * 1e-15)) * 1e12
    assert at(500, 300) == pytest.approx(30) and at(1000, 300) == pytest.approx(20)
    assert at(2000, 1) == pytest.approx(10) and at(4000, 300) == pytest.approx(5)


def test_a_difference_just_past_each_bound_fails():
    reference = result({("Y", "rise"): 100e-12, ("Y", "fall"): 200e-12})
    assert held(reference, result({("Y", "rise"): 100.99e-12, ("Y", "fall"): 200e-12},
                                  {("Y", "rise"): 100e-12, ("Y", "fall"): 200e-12}))
    assert not held(reference, result({("Y", "rise"): 101.01e-12, ("Y", "fall"): 200e-12},
                                      {("Y", "rise"): 100e-12, ("Y", "fall"): 200e-12}))
    assert not held(reference, result({("Y", "rise"): 100e-12, ("Y", "fall"): 200e-12},
                                      {("Y", "rise"): 100e-12, ("Y", "fall"): 198.99e-12}))
    assert held(reference, result(reference.delays, supply=(30.19e-15, 10e-15)))
    assert not held(reference, result(reference.delays, supply=(30.21e-15, 10e-15)))


def test_the_largest_difference_counts_in_either_order():
    reference = result({("Y", "rise"): 100e-12, ("Z", "rise"): 100e-12})
    first = result({("Y", "rise"): 102e-12, ("Z", "rise"): 100.5e-12})
    second = result({("Y", "rise"): 100.5e-12, ("Z", "rise"): 102e-12})
    assert errors(reference, first)[0] == errors(reference, second)[0] == pytest.approx(2e-12)
    assert errors(first, reference)[0] == pytest.approx(2e-12)


def test_runs_of_different_arcs_or_without_a_delay_fail():
    with pytest.raises(ValueError, match="different delays"):
        errors(result({("Y", "rise"): 1e-12}), result({("Z", "rise"): 1e-12}))
    with pytest.raises(ValueError, match="no delay"):
        errors(result({}), result({}))


@pytest.mark.parametrize("arc", ARCS)
@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_the_rule_holds_at_the_ends_of_the_grid(corner, arc, tmp_path):
    """Both settings run here, so that the test follows every redrawing of the cells."""
    module, moving, state = ARCS[arc]
    netlist = ROOT / "build" / "extracted" / f"{module.NAME}.spice"
    if not netlist.exists():
        raise AssertionError(f"{netlist} is missing: run make first")
    cell = run.Cell.of(module, netlist)
    conditions = spice.corners()[corner]
    grid = cell.grid()
    points = [grid[0], grid[-1]]

    def one(step):
        return run.transients(cell, conditions, moving, state, points, tmp_path / f"{step}", step=step)

    with ThreadPoolExecutor(2) as pool:
        ruled, fixed = pool.map(one, (None, REFERENCE))
    for reference, trial in zip(fixed, ruled):
        delay, slew, energy = errors(reference, trial)
        assert held(reference, trial), (f"at {trial.point}: delay {delay * 1e12:.2f} ps, slew {slew * 1e12:.2f} ps, "
                                        f"energy {energy:.2%}")


# With B low and CI high, a slow ramp on A moves both the carry multiplexer's data (D0) and, through A's stage and P,
# its select.
def test_the_rule_holds_where_a_slow_ramp_moves_the_carry_select_and_data(tmp_path):
    netlist = ROOT / "build" / "extracted" / f"{fa.NAME}.spice"
    if not netlist.exists():
        raise AssertionError(f"{netlist} is missing: run make first")
    cell = run.Cell.of(fa, netlist)
    corner = spice.corners()["slow_1p08V_125C"]
    point = run.Point(cell.slews[3], cell.loads[0])

    def one(step):
        return run.transients(cell, corner, ("A",), (("B", 0), ("CI", 1)), [point], tmp_path / f"{step}", step=step)[0]

    with ThreadPoolExecutor(2) as pool:
        ruled, fixed = pool.map(one, (None, REFERENCE))
    assert held(fixed, ruled), errors(fixed, ruled)
