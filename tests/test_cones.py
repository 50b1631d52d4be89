import itertools
import types
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from jimco import golden
from jimco.cells import xorxnor2
from jimco.characterise import cones, library, liberty, run, spice
from jimco.slices import c52, fa

ROOT = Path(__file__).parents[1]
CORNER = "typ_1p20V_25C"

# The middle point of the slice grid, which the side-state sweep never uses (640.8 ps, 108 fF)
MIDDLE = (2, 2)


def arc(module, pin, output):
    return next(found for found in cones.arcs(module) if (found.pin, found.output) == (pin, output))


def test_full_adder_groups_by_the_other_inputs_stage_and_the_carry():
    found = arc(fa, "A", "S")
    assert found.keys == ("Bb", "CI")
    assert sorted(key for key, _ in found.groups) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert arc(fa, "CI", "S").keys == ("P",)


def test_x1_to_sum_is_grouped_by_the_other_inputs_of_its_path():
    """x1 reaches A through its input stage, so A's other input is x2's stage output."""
    found = arc(c52, "x1", "sum")
    assert found.keys == ("B", "F", "cin2", "x2b")
    assert len(found.groups) == 16
    assert all(len(members) == 4 for _, members in found.groups)


def test_groups_split_the_states_that_move_the_output():
    for found in cones.arcs(c52):
        states = found.states()
        assert len(states) == len(set(states))
        inputs = golden.CELLS[c52.NAME].inputs
        side = [pin for pin in inputs if pin != found.pin]
        for values in itertools.product((0, 1), repeat=len(side)):
            state = tuple(zip(side, values))
            low = golden.slice_table(**dict(state) | {found.pin: 0})[found.output]
            high = golden.slice_table(**dict(state) | {found.pin: 1})[found.output]
            assert (state in states) == (low != high)


def test_cout1_has_no_arc_from_x4():
    assert not [found for found in cones.arcs(c52) if found.output == "cout1" and found.pin in ("x4", "x5", "cin1", "cin2")]


def test_representatives_hold_every_group_and_do_not_depend_on_order():
    mine = [found for found in cones.arcs(c52) if found.pin == "x1"]
    chosen = cones.representatives(mine)
    for found in mine:
        assert all(set(chosen) & set(members) for _, members in found.groups)
    assert cones.representatives(mine[::-1]) == chosen
    assert len(chosen) == 16


def test_a_slice_with_an_undriven_net_fails():
    broken = types.SimpleNamespace(NAME="broken", CELLS=[("A", xorxnor2, {"A": "x1", "B": "nowhere", "X": "A", "XN": None})])
    with pytest.raises(ValueError, match="nowhere"):
        cones.evaluate(broken, {"x1": 0})


def slowest(results, output, pin, function):
    """The slowest delay to each output edge over the runs, by the edge the output makes."""
    found = {"rise": 0.0, "fall": 0.0}
    for state, result in results.items():
        for in_edge in ("rise", "fall"):
            if (output, in_edge) not in result.delays:
                continue
            after = function(**dict(state) | {pin: int(in_edge == "rise")})[output]
            out_edge = "rise" if after else "fall"
            found[out_edge] = max(found[out_edge], result.delays[output, in_edge])
    return found


# How far below the slowest of all side states the representatives may come. The key leaves out whether
# an XOR-XNOR's low is weak (both its inputs low, held by the feedback NMOS alone), which moves sum and
# carry by up to 1.2% at the middle point.
GROUPED = 0.015


@pytest.fixture(scope="module")
def characterised():
    return library.stored(ROOT / "build" / "characterise" / CORNER / "results.json")


# Listed miss: on the sized slice the representatives of x1 come 1.6% under the slowest state of sum's fall.
X1_SHORT = pytest.mark.xfail(strict=True, reason="listed miss plan:miss:grouped_x1_sum: on the sized slice the "
                             "representatives of x1 give sum's fall 2.040 ns at the middle point, 1.6% under the "
                             "2.072 ns of the slowest of its 64 side states")


@pytest.mark.parametrize("pin", [pytest.param(pin, marks=X1_SHORT) if pin == "x1" else pin
                                 for pin in golden.CELLS[c52.NAME].inputs])
def test_grouped_states_find_the_slowest_of_the_full_sweep(pin, characterised, tmp_path):
    """Every side state of the pin at the middle grid point, against the representatives alone. The states
    that the characterisation ran over the whole grid are read from its results."""
    cell = run.Cell.of(c52, ROOT / "build" / "extracted" / f"{c52.NAME}.spice")
    corner = spice.corners()[CORNER]
    point = run.Point(cell.slews[MIDDLE[0]], cell.loads[MIDDLE[1]])
    side = [other for other in cell.inputs if other != pin]
    states = [tuple(zip(side, values)) for values in itertools.product((0, 1), repeat=len(side))]

    def one(item):
        index, state = item
        if (c52.NAME, (pin,), state, point) in characterised:
            return state, characterised[c52.NAME, (pin,), state, point]
        return state, run.transients(cell, corner, (pin,), state, [point], tmp_path / str(index))[0]

    with ThreadPoolExecutor(spice.cores()) as pool:
        swept = dict(pool.map(one, enumerate(states)))
    function = golden.CELLS[c52.NAME].function
    chosen = set(cones.representatives([found for found in cones.arcs(c52) if found.pin == pin]))
    for output in cell.outputs:
        every = slowest(swept, output, pin, function)
        grouped = slowest({state: swept[state] for state in chosen}, output, pin, function)
        for edge in ("rise", "fall"):
            assert every[edge] * (1 - GROUPED) <= grouped[edge] <= every[edge], (output, edge)


def test_slowest_picks_the_largest_in_either_order():
    state_a, state_b = (("B", 0),), (("B", 1),)
    fast = run.Result(None, delays={("Y", "rise"): 100e-12})
    slow = run.Result(None, delays={("Y", "rise"): 300e-12})

    def follow(A, B):
        return {"Y": A}
    assert slowest({state_a: fast, state_b: slow}, "Y", "A", follow)["rise"] == 300e-12
    assert slowest({state_a: slow, state_b: fast}, "Y", "A", follow)["rise"] == 300e-12
