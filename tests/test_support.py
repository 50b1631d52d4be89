"""Support slices: widths, feed-throughs, extra taps and decap devices as drawn."""

from pathlib import Path

import pytest

from jimco import slice as frame
from jimco.drawing import Drawing, DrawingError
from jimco.lef import block
from jimco.rules import RULES
from jimco.slices import SUPPORT, support
from jimco.verilog import model

AREA = round(RULES["Mn.d"] * 1e6)


def feeds(width):
    drawing = Drawing("feeds", width, frame.HEIGHT)
    for net, track in support.FEEDS.items():
        support.feed_wire(drawing, net, track, width)
    return drawing


def metal3_area(drawing, net):
    boxes = drawing.on("Metal3.pin", net)
    return sum(box.width * box.height for box in boxes) - sum(
        max(0, min(a.x1, b.x1) - max(a.x0, b.x0)) * max(0, min(a.y1, b.y1) - max(a.y0, b.y0))
        for i, a in enumerate(boxes) for b in boxes[i + 1:])


def test_fill_slices_are_one_two_and_four_columns_wide():
    assert [SUPPORT[f"jimco_fill_slice_{n}"].draw().width for n in (1, 2, 4)] == [480, 960, 1920]


@pytest.mark.parametrize("name", sorted(name for name, module in SUPPORT.items() if module.FEEDS))
def test_each_feed_runs_edge_to_edge_on_its_carry_track(name):
    drawing = SUPPORT[name].draw()
    for net, track in SUPPORT[name].FEEDS.items():
        wires = [box for box in drawing.on("Metal3.pin", net) if box.x0 == 0 and box.x1 == drawing.width]
        assert len(wires) == 1, net
        assert wires[0].centre[1] == frame.TRACKS[track]
        assert metal3_area(drawing, net) >= AREA


def test_a_feed_just_short_of_the_area_rule_grows_and_one_that_meets_it_does_not():
    half = RULES.nm("Mn.a") // 2
    meets = -(-AREA // (2 * half))
    meets += -meets % RULES.grid
    short = meets - RULES.grid
    assert len(feeds(meets).on("Metal3.pin", "feed1")) == 1
    grown = feeds(short)
    assert len(grown.on("Metal3.pin", "feed1")) == 2
    assert metal3_area(grown, "feed1") >= AREA


def test_the_two_feeds_grow_away_from_each_other():
    drawing = feeds(480)
    low = min(box.y0 for box in drawing.on("Metal3.pin", "feed1"))
    high = max(box.y1 for box in drawing.on("Metal3.pin", "feed2"))
    assert low < frame.TRACKS[support.FEEDS["feed1"]] - RULES.nm("Mn.a") // 2
    assert high > frame.TRACKS[support.FEEDS["feed2"]] + RULES.nm("Mn.a") // 2


def test_a_slice_too_narrow_for_its_feeds_fails():
    with pytest.raises(DrawingError, match="too narrow"):
        feeds(RULES.nm("Mn.b") // 2 * 2)


def test_the_narrowest_tap_line_implant_meets_its_area_rule():
    drawing = SUPPORT["jimco_fill_slice_1"].draw()
    implants = [box for box in drawing.on("pSD.drawing") if box.y0 < frame.VSS_Y]
    assert max(box.width * box.height for box in implants) >= round(RULES["pSD.k"] * 1e6)


def test_the_tap_slice_joins_its_ptap1_to_the_tap_line_away_from_the_vss_strap():
    drawing = SUPPORT["jimco_tap_slice"].draw()
    jumpers = [box for box in drawing.on("Metal2.drawing", "SUB") if box.y0 < frame.VSS_Y < box.y1]
    assert jumpers
    strap = frame.column_x(support.TAP.straps["VSS"])
    assert all(abs(box.centre[0] - strap) > frame.COLUMN_PITCH for box in jumpers)


def test_a_tap_slice_with_no_free_column_fails():
    crowded = support.Support("crowded", 4, {"VSS": 1}, taps=True)
    with pytest.raises(DrawingError, match="no column"):
        crowded.draw()


def test_the_decap_gates_sit_on_the_far_rail():
    drawing = SUPPORT["jimco_decap_slice"].draw()
    gates = {shape.net for shape in drawing.shapes if shape.layer == "GatPoly.drawing" and shape.net}
    assert gates == {"VDD", "VSS"}
    activ = drawing.on("Activ.drawing")
    nmos = [box for box in activ if frame.VSS_Y < box.y0 and box.y1 < frame.CELL_Y + 1800]
    assert len(nmos) == 1 and nmos[0].height == support.DECAP_NMOS


def test_feeds_are_inout_in_the_lef_and_the_verilog():
    module = SUPPORT["jimco_fill_slice_2"]
    lef = block(module.draw(), module.PORTS.split(), module.FUNCTIONS, "test", module.FEEDS)
    for net in support.FEEDS:
        assert f"PIN {net}\n    DIRECTION INOUT ;" in lef
    verilog = model(module.NAME, module.PORTS.split(), module.FUNCTIONS, "test", feeds=module.FEEDS)
    assert "inout feed1;" in verilog and "input" not in verilog


def test_the_mim_is_the_size_that_the_schematic_gives():
    drawing = Drawing("mim", 3840, frame.HEIGHT)
    width, length = support.draw_mim(drawing, 3840, support.DECAP_MIM.straps)
    schematic = (Path(__file__).parents[1] / "cells" / "jimco_decap_slice_mim.cdl").read_text()
    assert f"cap_cmim w={width / 1000:g}u l={length / 1000:g}u" in schematic


def test_the_top_plate_keeps_half_its_space_from_every_edge():
    drawing = SUPPORT["jimco_decap_slice_mim"].draw()
    (top,) = drawing.on("TopMetal1.drawing")
    half = RULES.nm("TM1.b") // 2
    assert (top.x0, top.y0, drawing.width - top.x1, frame.HEIGHT - top.y1) == (half, half, half, half)
    (mim,) = drawing.on("MIM.drawing")
    assert top.x0 < mim.x0 and top.y0 < mim.y0 and mim.x1 < top.x1 and mim.y1 < top.y1


def test_a_slice_too_small_for_a_mim_fails():
    with pytest.raises(DrawingError, match="no room for a MIM"):
        support.draw_mim(Drawing("mim", 2400, frame.HEIGHT), 2400, {"VSS": 1, "VDD": 3})


def test_the_end_slice_takes_each_carry_from_its_track_to_the_bottom_edge():
    module = SUPPORT["jimco_c52_end"]
    drawing = module.draw()
    for net, (track, column) in module.drops.items():
        (entry,) = drawing.on("Metal3.pin", net)
        assert entry.x0 == 0 and entry.centre[1] == frame.TRACKS[track]
        (exit_,) = drawing.on("Metal2.pin", net)
        assert exit_.y0 == 0 and exit_.centre[0] == frame.column_x(column)
    assert drawing.on("Metal4.pin", "SUB")
    assert module.PASSIVE == ("cout1", "cout2")


def test_the_tie_drives_each_carry_out_on_its_track_at_the_right_edge():
    module = SUPPORT["jimco_c52_tie"]
    drawing = module.draw()
    for net, track in module.rises.items():
        (wire,) = drawing.on("Metal3.pin", net)
        assert wire.x1 == drawing.width and wire.centre[1] == frame.TRACKS[track]
    assert drawing.on("Metal4.pin", "SUB")


def test_the_written_tie_is_two_constant_lows_with_one_leakage():
    from jimco.characterise import liberty

    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        library = liberty.parse((Path(__file__).parents[1] / "lib" / f"jimco_{corner}.lib").read_text())
        (tie,) = [cell for cell in library.all("cell") if cell.name == "jimco_c52_tie"]
        assert {pin.name: pin.attributes["function"].strip('"') for pin in tie.all("pin")} == {"cin1": "0", "cin2": "0"}
        assert not tie.all("leakage_power")
        assert float(tie.attributes["cell_leakage_power"]) > 0
