import types

from jimco import slice as frame
from jimco.cells import xorxnor2_2
from jimco.cells.common import column


def touching(box, other):
    return box.x0 <= other.x1 and other.x0 <= box.x1 and box.y0 <= other.y1 and other.y0 <= box.y1


def poly_reached_from(cell, start):
    """Every GatPoly box joined to start, through poly alone."""
    poly = cell.on("GatPoly.drawing")
    found, pending = {start}, [start]
    while pending:
        box = pending.pop()
        for other in poly:
            if other not in found and touching(box, other):
                found.add(other)
                pending.append(other)
    return found


def test_each_feedback_gate_has_exactly_one_contact():
    cell = xorxnor2_2.draw()
    contacts = cell.on("Cont.drawing")
    long = [box for box in cell.on("GatPoly.drawing") if box.width == xorxnor2_2.FEEDBACK_LENGTH]
    gates = {frozenset(poly_reached_from(cell, box)) for box in long}
    assert len(gates) == 2
    for poly in gates:
        inside = {c for c in contacts if any(p.x0 <= c.x0 and c.x1 <= p.x1 and p.y0 <= c.y0 and c.y1 <= p.y1
                                             for p in poly)}
        assert len(inside) == 1, sorted(poly, key=lambda box: box.y0)


def test_every_pin_crosses_its_routing_column():
    cell = xorxnor2_2.draw(ptap=False)
    for pin, k in xorxnor2_2.COLUMNS.items():
        assert any(box.x0 <= column(k) <= box.x1 for box in cell.on("Metal1.pin", pin)), pin
    assert len(set(xorxnor2_2.COLUMNS.values())) == len(xorxnor2_2.COLUMNS)


def test_a_slice_places_the_restored_xorxnor_and_routes_its_pins():
    """One jimco_xorxnor2_2 in the slice frame, A and B from the top edge, X and XN to the bottom edge."""
    columns = xorxnor2_2.COLUMNS
    module = types.SimpleNamespace(
        NAME="restored_slice", PORTS="a b x xn VDD VSS SUB",
        CELLS=[("restored", xorxnor2_2, {"A": "a", "B": "b", "X": "x", "XN": "xn"})],
        ACCESS={("restored", pin): k for pin, k in columns.items()},
        EDGES={"a": ("top", columns["A"]), "b": ("top", columns["B"]), "x": ("bottom", columns["X"]),
               "xn": ("bottom", columns["XN"])},
        STRAPS={})
    drawing = frame.build(module)
    assert drawing.width == xorxnor2_2.SITES * frame.SITE_WIDTH
    assert sorted({label[1] for label in drawing.labels}) == ["SUB", "VDD", "VSS", "a", "b", "x", "xn"]
    assert all(drawing.on("Metal2.pin", net) for net in ("a", "b", "x", "xn"))

    # Only the quiet tap line holds a ptap1
    taps = [box for box in drawing.on("Activ.drawing") if box.y1 <= frame.VSS_Y]
    assert [(box.y0, box.y1) for box in taps] == [(100, 400)]
