from pathlib import Path

from jimco.cells import xorxnor2
from jimco.characterise import library, run, spice
from jimco.slices import c52

ROOT = Path(__file__).parents[1]
CANDIDATES = (2e-12, 5e-12, 10e-12, 20e-12)
REFERENCE = 0.5e-12


def delays(step, folder):
    """A to X and XN with B low; at the characteriser's own step, as the characterisation ran it."""
    cell = run.Cell.of(xorxnor2, ROOT / "build" / "extracted" / "jimco_xorxnor2_1.spice")
    corner = spice.corners()["typ_1p20V_25C"]
    points = [run.Point(run.SLEWS[0], run.LOADS[0]), run.Point(run.SLEWS[3], run.LOADS[3])]
    if step == run.MAX_STEP:
        characterised = library.stored(ROOT / "build" / "characterise" / corner.name / "results.json")
        results = [characterised[cell.name, ("A",), (("B", 0),), point] for point in points]
    else:
        results = run.transients(cell, corner, ("A",), (("B", 0),), points, folder, step=step)
    return [value for result in results for value in result.delays.values()]


def largest_held(measure, candidates, reference, folder):
    """The largest candidate step whose delays all lie within 1 ps of the reference step's."""
    expected = measure(reference, folder / "reference")
    within = [step for step in candidates
              if max(abs(a - b) for a, b in zip(measure(step, folder / f"{step:g}"), expected)) <= 1e-12]
    assert within, "no candidate step holds the delays within 1 ps"
    return max(within)


def test_the_maximum_step_is_the_largest_that_holds_delays_within_1ps(tmp_path):
    assert run.MAX_STEP == largest_held(delays, CANDIDATES, REFERENCE, tmp_path)


# A slice's longest arc, x1 to sum with every other input low, at the slow corner where its delays are longest
SLICE_CANDIDATES = (10e-12, 20e-12, 40e-12)
SLICE_REFERENCE = 1e-12


def slice_delays(step, folder):
    cell = run.Cell.of(c52, ROOT / "build" / "extracted" / f"{c52.NAME}.spice")
    corner = spice.corners()["slow_1p08V_125C"]
    grid = cell.grid()
    state = tuple((pin, 0) for pin in cell.inputs if pin != "x1")
    results = run.transients(cell, corner, ("x1",), state, [grid[0], grid[-1]], folder, step=step)
    return [value for result in results for value in result.delays.values()]


def test_the_slices_maximum_step_is_the_largest_that_holds_delays_within_1ps(tmp_path):
    assert run.SLICE_MAX_STEP == largest_held(slice_delays, SLICE_CANDIDATES, SLICE_REFERENCE, tmp_path)
