import pytest

from jimco.drawing import Box, Drawing, DrawingError
from jimco.primitives import Diffusion, fingers, stack, tap_strip
from jimco.rules import RULES


def test_finger_row_reports_regions_gates_and_contacts():
    drawing = Drawing("row")
    row = fingers(drawing, "nmos", 640, 130, 110, 480,
                  [Diffusion("S", (630,)), Diffusion(None), Diffusion("D", (630, 970))], ["G1", "G2"])
    assert row.model == "sg13_lv_nmos"
    assert (row.w, row.l) == (640, 130)
    assert row.activ == Box(110, 480, 110 + 340 + 130 + 180 + 130 + 340, 1120)
    assert [gate.width for gate in row.gates] == [130, 130]
    assert row.gates[0].y0 == 480 - RULES.nm("Gat.c") and row.gates[0].y1 == 1120 + RULES.nm("Gat.c")
    assert row.gates[1].x0 - row.gates[0].x1 == RULES.nm("Gat.b")
    assert row.diffusion_x(0) == 110 + RULES.nm("Cnt.c") + RULES.nm("Cnt.a") // 2
    assert row.gates[0].x0 - (row.diffusion_x(0) + 80) == RULES.nm("Cnt.f")
    assert sorted(row.contacts) == [0, 2] and len(row.contacts[2]) == 2
    assert row.metal[2] == Box(row.diffusion_x(2) - 80, 550 - 50, row.diffusion_x(2) + 80, 1050 + 50)
    assert drawing.on("Metal1.drawing", "D") == [row.metal[2]]
    assert not drawing.on("pSD.drawing")


def test_pmos_fingers_draw_psd_around_the_gates():
    drawing = Drawing("row")
    row = fingers(drawing, "pmos", 820, 130, 110, 2480, [Diffusion("S", (2630,)), Diffusion("D", (2630,))], ["G"])
    assert row.model == "sg13_lv_pmos"
    assert drawing.on("pSD.drawing") == [row.activ.grown(RULES.nm("pSD.c"), RULES.nm("pSD.i"))]


def test_contact_off_its_diffusion_fails():
    with pytest.raises(DrawingError, match="too near a gate"):
        fingers(Drawing("row"), "nmos", 640, 130, 110, 480,
                [Diffusion("S", (630,), contact_x=200), Diffusion("D", (630,))], ["G"])


def test_width_under_rule_fails():
    with pytest.raises(DrawingError, match="under Act.a"):
        fingers(Drawing("row"), "nmos", RULES.nm("Act.a") - 5, 130, 0, 0, [Diffusion(None), Diffusion(None)], ["G"])


def test_length_under_rule_fails():
    with pytest.raises(DrawingError, match="under Gat.a2"):
        fingers(Drawing("row"), "pmos", 500, RULES.nm("Gat.a2") - 5, 0, 0, [Diffusion(None), Diffusion(None)], ["G"])


def test_width_without_room_for_a_contact_fails():
    with pytest.raises(DrawingError, match="cannot hold a contact"):
        fingers(Drawing("row"), "nmos", 295, 130, 0, 0, [Diffusion("S", (150,)), Diffusion(None)], ["G"])


def test_off_grid_request_fails():
    with pytest.raises(DrawingError, match="off the 5 nm grid"):
        fingers(Drawing("row"), "nmos", 642, 130, 0, 0, [Diffusion(None), Diffusion(None)], ["G"])
    with pytest.raises(DrawingError, match="off the 5 nm grid"):
        stack(Drawing("via"), "Metal1", "Metal2", 1001, 0)


def test_short_diffusion_fails():
    with pytest.raises(DrawingError, match="under the 380 nm it needs"):
        fingers(Drawing("row"), "nmos", 640, 130, 0, 0,
                [Diffusion(None), Diffusion("M", (320,), length=375), Diffusion(None)], ["G1", "G2"])


def test_unknown_kind_fails():
    with pytest.raises(DrawingError, match="unknown device kind 'nfet'"):
        fingers(Drawing("row"), "nfet", 640, 130, 0, 0, [Diffusion(None), Diffusion(None)], ["G"])
    with pytest.raises(DrawingError, match="unknown tap kind"):
        tap_strip(Drawing("tap"), "ptap", 0, 480, 0, 300, "VSS", [240])


def test_tap_strip_reports_activ_and_contacts():
    drawing = Drawing("tap")
    activ, cuts = tap_strip(drawing, "ptap1", 0, 960, 0, 300, "VSS", [240, 720])
    assert activ == Box(0, -150, 960, 150)
    assert [cut.centre for cut in cuts] == [(240, 0), (720, 0)]
    assert drawing.on("pSD.drawing") == [activ.grown(RULES.nm("pSD.c1"))]
    ntap = Drawing("tap")
    tap_strip(ntap, "ntap1", 0, 480, 3780, 300, "VDD", [240])
    assert not ntap.on("pSD.drawing")


def test_tap_strip_too_thin_fails():
    with pytest.raises(DrawingError, match="cannot hold a contact"):
        tap_strip(Drawing("tap"), "ntap1", 0, 480, 0, 290, "VDD", [240])


def test_stack_landings_take_the_rule_enclosures():
    drawing = Drawing("via")
    result = stack(drawing, "Metal1", "Metal2", 1000, 2000, "N", endcaps={"Metal1": "x", "Metal2": "y"})
    via = result.cuts["Via1"][0]
    assert via.width == RULES.nm("V1.a")
    metal1, metal2 = result.landings["Metal1"], result.landings["Metal2"]
    assert via.x0 - metal1.x0 == RULES.nm("V1.c1") and via.y0 - metal1.y0 == RULES.nm("V1.c")
    assert via.x0 - metal2.x0 == RULES.nm("Mn.c") and via.y0 - metal2.y0 == RULES.nm("V1.c1")
    contact = stack(Drawing("cont"), "GatPoly", "Metal1", 0, 0, endcap="y")
    assert contact.landings["Metal1"].height == RULES.nm("Cnt.a") + 2 * RULES.nm("M1.c1")
    assert "GatPoly" not in contact.landings


def test_stack_array_spacing():
    result = stack(Drawing("via"), "Metal1", "Metal2", 0, 0, columns=2, rows=1)
    left, right = result.cuts["Via1"]
    assert right.x0 - left.x1 == RULES.nm("V1.b")


def test_empty_stack_fails():
    with pytest.raises(DrawingError, match="has no cut"):
        stack(Drawing("via"), "Metal2", "Metal2", 0, 0)
