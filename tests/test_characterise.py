from pathlib import Path

import numpy as np
import pytest

from jimco.cells import xorxnor2
from jimco.characterise import arcs, library, liberty, run, spice
from jimco.characterise.liberty import LibertyError
from jimco.characterise.measure import MeasureError
from jimco.characterise.spice import SpiceError

CASES = Path(__file__).parent / "cases"


def test_corners_come_from_the_locked_limits():
    corners = spice.corners()
    assert corners["typ_1p20V_25C"] == spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
    assert corners["slow_1p08V_125C"].section == "mos_ss"


def test_missing_or_incomplete_limits_fail(tmp_path):
    with pytest.raises(SpiceError, match="cannot read the corners"):
        spice.corners(tmp_path / "none.toml")
    with pytest.raises(SpiceError, match="has no temp"):
        spice.corners(CASES / "limits_corner_without_temp.toml")


def test_raw_files_that_are_cut_short_or_missing_fail(tmp_path):
    with pytest.raises(SpiceError, match="cut short"):
        spice.read_raw(CASES / "raw_cut_short.dat")
    whole = (CASES / "raw_cut_short.dat").read_bytes()
    (tmp_path / "odd.raw").write_bytes(whole[:-3])
    with pytest.raises(SpiceError, match="cut short"):
        spice.read_raw(tmp_path / "odd.raw")
    (tmp_path / "whole.raw").write_bytes(whole + bytes(24))
    assert len(spice.read_raw(tmp_path / "whole.raw")["time"]) == 3
    (tmp_path / "long.raw").write_bytes(whole + bytes(32))
    with pytest.raises(SpiceError, match="more than"):
        spice.read_raw(tmp_path / "long.raw")
    with pytest.raises(SpiceError, match="garbled header"):
        spice.read_raw(CASES / "raw_garbled_header.dat")
    with pytest.raises(SpiceError, match="cannot read"):
        spice.read_raw(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(SpiceError, match="no binary raw file"):
        spice.read_raw(tmp_path / "text.raw")


def test_multiplexer_groups_follow_its_selects():
    groups = arcs.groups("jimco_mux2_1")
    data = [group for group in groups if group.pin == "D0"]
    assert len(data) == 1 and data[0].when == "!S & SN" and len(data[0].states) == 2
    select = {(group.pin, group.sense): group.when for group in groups if group.pin in ("S", "SN")}
    assert select == {("S", "positive_unate"): "!D0 & D1", ("S", "negative_unate"): "D0 & !D1",
                      ("SN", "negative_unate"): "!D0 & D1", ("SN", "positive_unate"): "D0 & !D1"}
    assert arcs.partners("jimco_mux2_1") == {"S": "SN", "SN": "S"}


def test_xor_groups_split_by_the_other_input():
    groups = arcs.groups("jimco_xorxnor2_1")
    assert len(groups) == 8
    assert {(group.output, group.when, group.sense) for group in groups if group.pin == "A"} == {
        ("X", "!B", "positive_unate"), ("X", "B", "negative_unate"),
        ("XN", "!B", "negative_unate"), ("XN", "B", "positive_unate")}
    assert not arcs.quiet("jimco_xorxnor2_1")


def test_timing_leaves_room_for_both_edges():
    for point in (run.grid()[0], run.grid()[-1]):
        first, second, end = run.timing(point)
        assert 0 < first - run.ramp(point.slew) / 2
        assert second - first > run.ramp(point.slew) and end > second + run.ramp(point.slew) / 2


def test_liberty_reader_reads_the_kit():
    library = liberty.parse((Path(spice.os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
                             / "sg13g2_stdcell_typ_1p20V_25C.lib").read_text())
    cell = next(cell for cell in library.all("cell") if cell.name == "sg13g2_xor2_1")
    timing = cell.first("pin", "X").all("timing")[0]
    assert timing.attributes["when"] == "!B"
    assert liberty.values(timing.first("cell_rise")).shape == (7, 7)
    assert liberty.values(timing.first("cell_rise"))[3, 3] == pytest.approx(0.541445)


def test_truncated_or_short_liberty_fails():
    with pytest.raises(LibertyError, match="ends inside"):
        liberty.parse((CASES / "liberty_truncated.lib").read_text())
    table = liberty.parse((CASES / "liberty_short_table.lib").read_text()).first("cell").first("pin").first("timing")
    with pytest.raises(LibertyError, match="3 values for 2 by 2"):
        liberty.values(table.first("cell_rise"))
    with pytest.raises(LibertyError, match="no Liberty library"):
        liberty.parse("cell (x) { }")


def test_written_tables_read_back():
    lines = ["library (x) {", "  cell (c) {", "    pin (Y) {", "      timing () {"]
    values = np.arange(49).reshape(7, 7) * 1e-12
    lines += liberty.table("cell_rise", "delay_7x7", run.SLEWS, run.LOADS, values, liberty.TIME, 8)
    lines += ["      }", "    }", "  }", "}"]
    table = liberty.parse("\n".join(lines)).first("cell").first("pin").first("timing").first("cell_rise")
    assert table.attributes["index_1"] == ["0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074"]
    assert table.attributes["index_2"] == ["0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3"]
    assert liberty.values(table)[6, 6] == pytest.approx(0.048)
    assert liberty.values(table)[1, 0] == pytest.approx(0.007)


def test_a_deck_that_ngspice_refuses_fails(tmp_path):
    corner = spice.corners()["typ_1p20V_25C"]
    lines = spice.header(corner, [], "refused") + ["x1 a 0 no_such_cell", ".control", "op", ".endc", ".end"]
    with pytest.raises(SpiceError, match="error|exited"):
        spice.simulate(lines, tmp_path)


def characterisation(tmp_path, monkeypatch, calls):
    """A characterisation of the XOR-XNOR whose transients are recorded instead of simulated."""
    def transients(cell, corner, moving, state, points, folder):
        calls.append((moving, state, tuple(points)))
        return [run.Result(point, delays={("X", "rise"): point.slew}) for point in points]

    monkeypatch.setattr(run, "transients", transients)
    return library.Characterisation([xorxnor2], spice.corners()["typ_1p20V_25C"], tmp_path, tmp_path, workers=1)


def test_a_point_already_run_for_a_state_is_not_run_again(tmp_path, monkeypatch):
    calls = []
    work = characterisation(tmp_path, monkeypatch, calls)
    grid = tuple(work.cells[xorxnor2.NAME].grid())
    state = (("B", 0),)
    work.simulate([library.Job(xorxnor2.NAME, ("A",), state, (grid[-1], grid[0]))])
    work.simulate([library.Job(xorxnor2.NAME, ("A",), state, grid), library.Job(xorxnor2.NAME, ("A",), state, grid)])
    assert calls == [(("A",), state, (grid[-1], grid[0])), (("A",), state, grid[1:-1])]
    assert work.counts[xorxnor2.NAME] == len(grid)
    assert [result.point for result in work.runs(xorxnor2.NAME, ("A",), state, grid)] == list(grid)


def test_saved_points_read_back_and_a_missing_garbled_or_empty_file_fails(tmp_path, monkeypatch):
    work = characterisation(tmp_path, monkeypatch, [])
    grid = tuple(work.cells[xorxnor2.NAME].grid())
    work.simulate([library.Job(xorxnor2.NAME, ("A",), (("B", 1),), grid[:2])])
    work.results[xorxnor2.NAME, ("A",), (("B", 1),), grid[0]].supply["rise"] = 3.5e-14
    library.save(work, tmp_path / "results.json")
    assert library.stored(tmp_path / "results.json") == work.results

    with pytest.raises(MeasureError, match="run make first"):
        library.stored(tmp_path / "none.json")
    for text, message in (("[{", "is garbled"), ('[{"cell": "x"}]', "garbled record"), ("[]", "holds no point")):
        (tmp_path / "bad.json").write_text(text)
        with pytest.raises(MeasureError, match=message):
            library.stored(tmp_path / "bad.json")


def test_a_slice_input_takes_the_geometric_middle_of_a_skewed_set_in_either_order():
    """16 states at 12 fF and 48 at 21 fF: the median, 21 fF, is 1.75 times the least, and the middle lies
    within the same factor, 1.32, of both ends."""
    skewed = [12e-15] * 16 + [21e-15] * 48
    for values in (skewed, skewed[::-1]):
        found = library.middle(values)
        assert found * 1e15 == pytest.approx((12 * 21) ** 0.5)
        assert found / 12e-15 == pytest.approx(21e-15 / found)
        assert found / 12e-15 < 1.35 < np.median(values) / 12e-15
    with pytest.raises(MeasureError, match="positive charge"):
        library.middle([])
    with pytest.raises(MeasureError, match="positive charge"):
        library.middle([0.0, 12e-15])
