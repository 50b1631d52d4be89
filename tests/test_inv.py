import types

import pytest

from jimco import slice as frame
from jimco.cells import inv
from jimco.drawing import DrawingError
from jimco.rules import RULES


def test_the_smallest_inverter_takes_the_narrowest_devices_that_hold_a_contact():
    narrowest = RULES.nm("Cnt.a") + 2 * RULES.nm("Cnt.c")
    assert (inv.INV_0.nmos_width, inv.INV_0.pmos_width) == (narrowest, narrowest) == (300, 300)
    with pytest.raises(DrawingError, match="cannot hold a contact"):
        inv.Inverter("jimco_inv_narrow", 3, narrowest - RULES.grid, narrowest, 1).draw()


def test_fingers_alternate_supply_and_output_from_a_supply_at_each_end():
    assert inv.INV_1.nets() == ["Y", "S"]
    assert inv.INV_2.nets() == ["S", "Y", "S"]
    assert inv.INV_4.nets() == ["S", "Y", "S", "Y", "S"]
    with pytest.raises(DrawingError, match="even number"):
        inv.Inverter("jimco_inv_3", 5, 740, 1120, 3).nets()


def test_an_inverter_too_wide_for_its_sites_fails():
    with pytest.raises(DrawingError, match="do not fit"):
        inv.Inverter("jimco_inv_tight", 4, 740, 1120, 4).draw()


def test_a_slice_places_an_inverter_without_its_ptap_and_routes_its_pins():
    """One jimco_inv_1 in the slice frame, A from the top edge and Y to the bottom edge."""
    module = types.SimpleNamespace(
        NAME="inverter_slice", PORTS="a y VDD VSS SUB", CELLS=[("stage", inv.INV_1, {"A": "a", "Y": "y"})],
        ACCESS={("stage", "A"): 2, ("stage", "Y"): 0}, EDGES={"a": ("top", 2), "y": ("bottom", 0)}, STRAPS={})
    drawing = frame.build(module)
    assert drawing.width == inv.INV_1.SITES * frame.SITE_WIDTH
    assert sorted({label[1] for label in drawing.labels}) == ["SUB", "VDD", "VSS", "a", "y"]
    assert drawing.on("Metal2.pin", "a") and drawing.on("Metal2.pin", "y")

    # Only the quiet tap line holds a ptap1: the inverter's own strip under VSS is left out
    taps = [box for box in drawing.on("Activ.drawing") if box.y1 <= frame.VSS_Y]
    assert [(box.y0, box.y1) for box in taps] == [(100, 400)]
