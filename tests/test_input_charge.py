"""Every side state of every input of the drawn (5:2) slice against the capacitance its Liberty writes."""

from pathlib import Path

import pytest

from jimco import golden
from jimco.benches import charge
from jimco.characterise import library, liberty
from jimco.characterise.measure import MeasureError
from jimco.slices import c52

ROOT = Path(__file__).parents[1]
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

# Signoff holds a sampled state within 1.35 of the written value; our own bound over every state is tighter.
FACTOR = 1.3


def written(corner, pin):
    text = (ROOT / "lib" / f"jimco_{corner}.lib").read_text()
    cell = next(cell for cell in liberty.parse(text).all("cell") if cell.name == c52.NAME)
    return float(cell.first("pin", pin).attributes["capacitance"]) * liberty.CAP


@pytest.mark.parametrize("corner", CORNERS)
def test_every_side_state_of_every_input_lies_within_the_factor_of_its_written_capacitance(corner):
    walks = library.stored_walks(ROOT / "build" / "characterise" / corner / "charge.json")[c52.NAME]
    inputs = golden.CELLS[c52.NAME].inputs
    assert sorted(walks) == sorted(inputs)
    misses = {}
    for pin, found in walks.items():
        assert len(found) == 2 ** (len(inputs) - 1)
        misses[pin] = [(dict(state), edge, round(value * 1e15, 2))
                       for state, edge, value in charge.outside(found, written(corner, pin), FACTOR)]
    assert misses == {pin: [] for pin in inputs}


def test_a_charge_just_past_the_factor_either_way_is_outside():
    state = (("x2", 0),)
    inside = {state: {"rise": 13e-15, "fall": 7.7e-15}}
    assert charge.outside(inside, 10e-15, FACTOR) == []
    above = {state: {"rise": 13.01e-15, "fall": 10e-15}}
    below = {state: {"rise": 10e-15, "fall": 7.69e-15}}
    assert charge.outside(above, 10e-15, FACTOR) == [(state, "rise", 13.01e-15)]
    assert charge.outside(below, 10e-15, FACTOR) == [(state, "fall", 7.69e-15)]


def test_no_walk_or_no_written_capacitance_fails():
    with pytest.raises(MeasureError, match="no walk"):
        charge.outside({}, 10e-15, FACTOR)
    with pytest.raises(MeasureError, match="cannot bound"):
        charge.outside({(("x2", 0),): {"rise": 1e-15, "fall": 1e-15}}, 0.0, FACTOR)


def test_a_missing_or_garbled_walk_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        library.stored_walks(tmp_path / "charge.json")
    (tmp_path / "charge.json").write_text('[{"cell": "jimco_c52_slice", "pin": "x1"')
    with pytest.raises(MeasureError, match="garbled"):
        library.stored_walks(tmp_path / "charge.json")
    (tmp_path / "charge.json").write_text('[{"cell": "jimco_c52_slice", "pin": "x1", "state": [["x2", "high"]]}]')
    with pytest.raises(MeasureError, match="garbled"):
        library.stored_walks(tmp_path / "charge.json")
    (tmp_path / "charge.json").write_text("[]")
    with pytest.raises(MeasureError, match="no walk"):
        library.stored_walks(tmp_path / "charge.json")
