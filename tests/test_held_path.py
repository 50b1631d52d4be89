from pathlib import Path

import pytest

from jimco.benches import held_path
from jimco.benches.held_path import CASES, PathError
from jimco.characterise import spice

ROOT = Path(__file__).parents[1]
CORNERS = tuple(spice.corners())
PATHS = [(case.pin, case.edge, output) for case in CASES for output in held_path.output_edges(case)]


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    folder = tmp_path_factory.mktemp("held_path")
    return {corner: held_path.compare(corner, ROOT / "lib" / f"jimco_{corner}.lib", folder / corner)
            for corner in CORNERS}


@pytest.mark.parametrize("corner, path", [(corner, path) for corner in CORNERS for path in PATHS],
                         ids=lambda value: value if isinstance(value, str) else "_".join(value))
def test_timing_analysis_is_not_early_on_a_path_whose_side_inputs_buffers_hold(compared, corner, path):
    analysis, simulated, shares = compared[corner]
    assert shares[path] <= held_path.EARLY_LIMIT, \
        f"sta {analysis[path] * 1e12:.1f} ps against ngspice {simulated[path] * 1e12:.1f} ps"


def test_each_case_moves_s_and_co_follows_only_a_falling_pin():
    assert held_path.output_edges(CASES[0]) == {"S": "rise", "CO": "fall"}
    assert held_path.output_edges(CASES[1]) == {"S": "rise"}


def test_a_path_just_past_the_limit_misses_in_either_order():
    shares = {("A", "fall", "S"): 0.0501, ("B", "fall", "S"): 0.05}
    assert held_path.misses(shares) == [("A", "fall", "S")]
    assert held_path.misses(dict(reversed(shares.items()))) == [("A", "fall", "S")]


def test_early_is_the_share_of_ngspices_delay_and_late_is_negative():
    shares = held_path.early({("A", "fall", "S"): 380e-12, ("B", "fall", "S"): 420e-12},
                             {("A", "fall", "S"): 400e-12, ("B", "fall", "S"): 400e-12})
    assert shares[("A", "fall", "S")] == pytest.approx(0.05)
    assert shares[("B", "fall", "S")] == pytest.approx(-0.05)


@pytest.mark.parametrize("analysis, simulated", [
    ({("A", "fall", "S"): 400e-12}, {("B", "fall", "S"): 400e-12}),
    ({("A", "fall", "S"): 0.0}, {("A", "fall", "S"): 400e-12}),
    ({("A", "fall", "S"): 400e-12}, {("A", "fall", "S"): -1e-12}),
])
def test_unmatched_or_empty_delays_fail(analysis, simulated):
    with pytest.raises(PathError):
        held_path.early(analysis, simulated)


def report(arrival):
    sections = []
    for pin, edge, output in PATHS:
        sections += [f"== {pin} {edge} {output} rise", "Startpoint: a_in", f"  {arrival}   data arrival time"]
    return "\n".join(sections) + "\n"


def test_arrivals_read_every_section_in_nanoseconds():
    found = held_path.arrivals(report("0.4212"))
    assert set(found) == set(PATHS)
    assert found[PATHS[0]] == pytest.approx(421.2e-12)


def test_a_section_without_an_arrival_fails():
    with pytest.raises(PathError, match="no path"):
        held_path.arrivals(report("0.4212").replace("0.4212   data arrival time", "No paths found.", 1))


def test_a_missing_section_fails():
    text = report("0.4212")
    with pytest.raises(PathError, match="no section"):
        held_path.arrivals(text[text.index("\n== ", 1) + 1:])


def test_a_garbled_report_fails():
    with pytest.raises(PathError):
        held_path.arrivals("sta: segmentation fault\n")


def test_a_kit_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(PathError, match="PDK_ROOT"):
        held_path.sta_script(CORNERS[0], ROOT / "lib" / f"jimco_{CORNERS[0]}.lib")


def test_a_missing_extracted_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(held_path, "EXTRACTED", tmp_path)
    with pytest.raises(PathError, match="is missing"):
        held_path.simulation(spice.corners()[CORNERS[0]], tmp_path / "runs")
