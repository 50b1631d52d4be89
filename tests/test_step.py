from pathlib import Path

from jimco.cells import xorxnor2
from jimco.characterise import run, spice

ROOT = Path(__file__).parents[1]
CANDIDATES = (2e-12, 5e-12, 10e-12, 20e-12)
REFERENCE = 0.5e-12


def delays(step, folder):
    cell = run.Cell.of(xorxnor2, ROOT / "build" / "extracted" / "jimco_xorxnor2_1.spice")
    corner = spice.corners()["typ_1p20V_25C"]
    points = [run.Point(run.SLEWS[0], run.LOADS[0]), run.Point(run.SLEWS[3], run.LOADS[3])]
    results = run.transients(cell, corner, ("A",), (("B", 0),), points, folder, step=step)
    return [value for result in results for value in result.delays.values()]


def test_the_maximum_step_is_the_largest_that_holds_delays_within_1ps(tmp_path):
    reference = delays(REFERENCE, tmp_path / "reference")
    within = [step for step in CANDIDATES
              if max(abs(a - b) for a, b in zip(delays(step, tmp_path / f"{step:g}"), reference)) <= 1e-12]
    assert within, "no candidate step holds the delays within 1 ps"
    assert run.MAX_STEP == max(within)
