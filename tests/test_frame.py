import pytest

from jimco.drawing import Box, DrawingError
from jimco.frame import NMOS_BOTTOM, PMOS_TOP, SITE_HEIGHT, row_frame


def activ_strips(drawing):
    return [box for box in drawing.on("Activ.drawing") if box.height == 300]


def test_frame_rails_wells_and_taps():
    frame = row_frame("frame", 3)
    assert (frame.width, frame.height) == (1440, SITE_HEIGHT)
    assert frame.on("Metal1.pin", "VSS") == [Box(0, -220, 1440, 220)]
    assert frame.on("Metal1.pin", "VDD") == [Box(0, 3560, 1440, 4000)]
    assert frame.on("NWell.drawing") == [Box(-240, 1800, 1680, 4170)]
    assert sorted(strip.y0 for strip in activ_strips(frame)) == [-150, 3630]
    assert len(frame.on("Cont.drawing")) == 6
    assert frame.on("prBoundary.drawing") == [Box(0, 0, 1440, 3780)]
    assert {label[1] for label in frame.labels} == {"VDD", "VSS"}


def test_device_rows_keep_the_tap_rules():
    assert NMOS_BOTTOM == 480
    assert PMOS_TOP == 3300


def test_frame_can_leave_out_the_ptap():
    frame = row_frame("frame", 2, ptap=False)
    assert [strip.y0 for strip in activ_strips(frame)] == [3630]
    assert len(frame.on("Cont.drawing")) == 2
    assert all(box.y0 > 0 for box in frame.on("pSD.drawing"))
    assert frame.on("Metal1.pin", "VSS")


def test_empty_frame_fails():
    with pytest.raises(DrawingError, match="at least one site"):
        row_frame("frame", 0)
