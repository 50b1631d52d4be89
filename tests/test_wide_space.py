from pathlib import Path

import klayout.db as db
import pytest

from jimco import wide_space
from jimco.cells import CELLS
from jimco.layers import layer
from jimco.slices import SLICES, SUPPORT

ROOT = Path(__file__).parents[1]


def write(path, boxes, tops=("case",)):
    """A GDS of boxes given as (metal, x0, y0, x1, y1) in um, in the first of the top cells named."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]
    for metal, *corners in boxes:
        index = layout.layer(*layer(f"{metal}.drawing"))
        cells[0].shapes(index).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def two_lines(path, metal="Metal5", width=0.62, space=0.21, run=2.0, other_width=None):
    """A line 3 um long and one run um long above it, space um apart."""
    other = width if other_width is None else other_width
    return write(path, [(metal, 0, 0, 3.0, width), (metal, 0.5, width + space, 0.5 + run, width + space + other)])


# Space, width and run, each just past its limit
@pytest.mark.parametrize("space, found", [(0.235, [0.235]), (0.24, [])])
def test_two_wide_lines_keep_mn_e(tmp_path, space, found):
    violations = wide_space.check(two_lines(tmp_path / "case.gds", space=space))
    assert [violation.space for violation in violations] == found
    assert all(violation.rule == "M5.e" for violation in violations)


def test_a_pair_is_placed_at_its_centre(tmp_path):
    (violation,) = wide_space.check(two_lines(tmp_path / "case.gds", space=0.21))
    assert (violation.x, violation.y) == (1.5, 0.725)


@pytest.mark.parametrize("width, found", [(0.39, 0), (0.395, 1)])
def test_only_lines_wider_than_mn_e_width_are_wide(tmp_path, width, found):
    assert len(wide_space.check(two_lines(tmp_path / "case.gds", width=width))) == found


@pytest.mark.parametrize("run, found", [(1.0, 0), (1.005, 1)])
def test_only_a_run_longer_than_mn_e_run_counts(tmp_path, run, found):
    assert len(wide_space.check(two_lines(tmp_path / "case.gds", run=run))) == found


@pytest.mark.parametrize("space, found", [(0.215, 1), (0.22, 0)])
def test_metal1_keeps_m1_e(tmp_path, space, found):
    violations = wide_space.check(two_lines(tmp_path / "case.gds", metal="Metal1", width=0.31, space=space))
    assert [violation.rule for violation in violations] == ["M1.e"] * found


def test_a_narrow_line_beside_a_wide_one_is_left_to_the_kits_deck(tmp_path):
    assert wide_space.check(two_lines(tmp_path / "case.gds", other_width=0.3)) == []


def test_two_wide_parts_that_a_narrow_neck_joins_count_as_two_lines(tmp_path):
    boxes = [("Metal5", 0, 0, 3.0, 0.62), ("Metal5", 1.4, 0.62, 1.6, 0.83), ("Metal5", 0, 0.83, 3.0, 1.45)]
    violations = wide_space.check(write(tmp_path / "case.gds", boxes))
    assert [(violation.x, violation.space) for violation in violations] == [(1.5, 0.21)]


@pytest.mark.parametrize("order", [(0.215, 0.23), (0.23, 0.215)])
def test_every_pair_is_reported_in_either_order(tmp_path, order):
    boxes = []
    for number, space in enumerate(order):
        x = number * 5.0
        boxes += [("Metal3", x, 0, x + 3.0, 0.5), ("Metal3", x, 0.5 + space, x + 3.0, 1.0 + space)]
    violations = wide_space.check(write(tmp_path / "case.gds", boxes))
    assert [violation.space for violation in violations] == list(order)


# Inputs that cannot be read
def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(wide_space.WideSpaceError, match="missing"):
        wide_space.check(tmp_path / "none.gds")


def test_a_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    with pytest.raises(wide_space.WideSpaceError, match="cannot be read"):
        wide_space.check(path)


def test_a_layout_with_two_top_cells_fails(tmp_path):
    path = write(tmp_path / "two.gds", [("Metal5", 0, 0, 1, 1)], tops=("one", "two"))
    with pytest.raises(wide_space.WideSpaceError, match="2 top cells"):
        wide_space.check(path)


def test_the_command_fails_on_a_missing_layout_and_on_a_violation(tmp_path, capsys):
    assert wide_space.main([str(tmp_path / "none.gds")]) == 2
    assert wide_space.main([str(two_lines(tmp_path / "case.gds"))]) == 1
    assert "case: M5.e: 0.210 um at (1.500, 0.725)" in capsys.readouterr().out
    assert wide_space.main([]) == 2


# The library
@pytest.mark.parametrize("name", sorted(CELLS | SLICES | SUPPORT))
def test_every_drawn_cell_keeps_the_wide_line_space(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    assert path.exists(), f"{path} is missing: run make gds first"
    assert [str(violation) for violation in wide_space.check(path)] == []


def test_two_mim_slices_side_by_side_keep_the_wide_line_space(tmp_path):
    """The two Metal5 plates face each other across the shared edge, each its inset from it."""
    path = ROOT / "build" / "gds" / "jimco_decap_slice_mim.gds"
    assert path.exists(), f"{path} is missing: run make gds first"
    layout = db.Layout()
    layout.read(str(path))
    slice_cell = layout.top_cell()
    width = SUPPORT["jimco_decap_slice_mim"].draw().width
    top = layout.create_cell("abutted")
    for trans in (db.Trans(0, 0), db.Trans(width, 0)):
        top.insert(db.CellInstArray(slice_cell.cell_index(), trans))
    layout.write(str(tmp_path / "abutted.gds"))
    assert [str(violation) for violation in wide_space.check(tmp_path / "abutted.gds")] == []
