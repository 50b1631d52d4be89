from pathlib import Path

import pytest

from jimco.cells import mux2
from jimco.characterise import arcs, liberty, run, spice

ROOT = Path(__file__).parents[1]
CORNER = "typ_1p20V_25C"
THIRD = (3, 3)


def table_value(cell, pin, related, when, form):
    library = liberty.parse((ROOT / "build" / "lib" / f"jimco_{CORNER}.lib").read_text())
    group = next(group for group in library.all("cell") if group.name == cell)
    timing = next(timing for timing in group.first("pin", pin).all("timing")
                  if timing.attributes["related_pin"] == related and timing.attributes.get("when") == when)
    return liberty.values(timing.first(form))[THIRD] * liberty.TIME


@pytest.mark.parametrize("pin", ["D0", "D1"])
def test_chosen_states_match_the_full_sweep_at_a_third_point(pin, tmp_path):
    group = next(group for group in arcs.groups(mux2.NAME) if group.pin == pin)
    cell = run.Cell.of(mux2, ROOT / "build" / "extracted" / f"{mux2.NAME}.spice")
    corner = spice.corners()[CORNER]
    point = run.Point(run.SLEWS[THIRD[0]], run.LOADS[THIRD[1]])
    swept = {state: run.transients(cell, corner, group.moving, state, [point], tmp_path / f"{k}")[0]
             for k, state in enumerate(group.states)}
    assert len(swept) == 2
    when = group.when.replace(" ", "")
    for edge, form in (("rise", "cell_rise"), ("fall", "cell_fall")):
        slowest = max(result.delays["Y", edge] for result in swept.values())
        assert table_value(mux2.NAME, "Y", pin, when, form) == pytest.approx(slowest, abs=1e-12)
