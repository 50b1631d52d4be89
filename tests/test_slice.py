import pytest

from jimco import golden, slice as frame
from jimco.cells import inv, mux2, xor2, xorxnor2, xorxnor2_2
from jimco.drawing import Box, DrawingError
from jimco.slices import c52, fa

CELL_WIDTHS = {module.NAME: module.SITES * 480 for module in (xorxnor2, mux2, xor2, inv.INV_1)}


@pytest.fixture(scope="module")
def drawn():
    return fa.draw()


def placed():
    slice_ = frame.Slice(fa.NAME, fa.PORTS.split())
    for name, module, nets in fa.CELLS:
        slice_.place(name, module, nets)
    return slice_


def test_rails_and_tap_line_span_the_slice(drawn):
    width = drawn.width
    assert drawn.height == 5040
    assert drawn.on("Metal1.pin", "SUB") == [Box(0, 100, width, 400)]
    assert drawn.on("Metal1.pin", "VSS") == [Box(0, 620, width, 1060)]
    assert drawn.on("Metal1.pin", "VDD") == [Box(0, 4400, width, 4840)]
    assert Box(0, 100, width, 400) in drawn.on("Activ.drawing")
    assert drawn.on("prBoundary.drawing") == [Box(0, 0, width, 5040)]


def test_nwell_runs_from_2p64_to_5p01(drawn):
    wells = drawn.on("NWell.drawing")
    assert {(box.y0, box.y1) for box in wells} == {(2640, 5010)}
    assert min(box.x0 for box in wells) <= 0 and max(box.x1 for box in wells) >= drawn.width


def test_fa_pitch_is_the_sum_of_its_cells(drawn):
    assert drawn.width == sum(CELL_WIDTHS[module.NAME] for _, module, _ in fa.CELLS) == 13920


def test_c52_pitch_from_the_drawn_cells():
    """The (5:2) slice holds an XOR-XNOR for each stage of the tree, the output XOR, a mux for each carry and an
    input stage on each pass input, and is as wide as they are."""
    kinds = [module.NAME for _, module, _ in c52.CELLS]
    assert kinds.count(xorxnor2.NAME) + kinds.count(xorxnor2_2.NAME) == len(golden.XOR_TREE)
    assert kinds.count(xor2.NAME) == 1 and kinds.count(mux2.NAME) == len(golden.SLICE_MUXES)
    assert kinds.count(inv.INV_0.NAME) == len(c52.STAGES) == 6
    pitch = sum(module.SITES * 480 for _, module, _ in c52.CELLS)
    assert c52.draw().width == pitch == 46560
    assert pitch % frame.WIDTH_GRID == 0


def test_carry_pins_meet_across_the_edge(drawn):
    (carry_in,) = drawn.on("Metal3.pin", "CI")
    (carry_out,) = drawn.on("Metal3.pin", "CO")
    track = frame.TRACKS[frame.CARRY_TRACKS[0]]
    assert carry_in.x0 == 0 and carry_out.x1 == drawn.width
    assert (carry_in.y0, carry_in.y1) == (carry_out.y0, carry_out.y1) == (track - 100, track + 100)


def test_data_pins_sit_on_columns_at_their_edges(drawn):
    for net, (side, column) in ((net, place) for net, place in fa.EDGES.items() if place[0] in ("top", "bottom")):
        (pin,) = drawn.on("Metal2.pin", net)
        assert pin.centre[0] == frame.column_x(column)
        assert (pin.y1 == drawn.height) if side == "top" else (pin.y0 == 0)


def test_every_port_has_one_label(drawn):
    assert sorted(label[1] for label in drawn.labels) == sorted(fa.PORTS.split())


def test_straps_run_bottom_to_top(drawn):
    for net in ("VDD", "VSS"):
        (strap,) = drawn.on("Metal4.pin", net)
        assert (strap.y0, strap.y1, strap.width) == (0, 5040, frame.STRAP_WIDTH)


def test_routed_metal_keeps_its_space(drawn):
    for layer in ("Metal2.drawing", "Metal3.drawing"):
        shapes = [shape for shape in drawn.shapes if shape.layer == layer]
        for index, shape in enumerate(shapes):
            for other in shapes[index + 1:]:
                if shape.net != other.net and shape.net and other.net:
                    assert frame.gap(shape.box, other.box) >= 210, (shape, other)


def test_access_off_the_pin_fails():
    with pytest.raises(DrawingError, match="propagate.A has no Metal1 on column 20"):
        frame.access(placed(), "propagate", "A", 20)


def test_access_next_to_another_net_fails():
    # Column 1 of the XOR-XNOR puts a Via1 on X right beside the cell's own Via1 of the X jumper
    with pytest.raises(DrawingError, match="propagate.X has no Metal1 on column 7"):
        frame.access(placed(), "propagate", "X", 7)


def test_access_picks_the_stretch_of_a_stub():
    pin = frame.access(placed(), "carry", "Y", 28)
    assert pin.endcap == "y" and pin.y0 < pin.y1


def test_unconnected_cell_port_fails():
    slice_ = frame.Slice("broken", [])
    with pytest.raises(DrawingError, match="leaves XN unconnected"):
        slice_.place("propagate", xorxnor2, {"A": "A", "B": "B", "X": "P"})


def test_unknown_cell_fails():
    with pytest.raises(DrawingError, match="has no cell nothing"):
        placed().instance("nothing")
