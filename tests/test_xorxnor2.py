from jimco.cells import xorxnor2


def test_each_feedback_gate_has_exactly_one_contact():
    cell = xorxnor2.draw()
    contacts = cell.on("Cont.drawing")
    for net in ("X", "XN"):
        gates = cell.on("GatPoly.drawing", net)
        touching = {c for c in contacts if any(g.x0 <= c.x0 and c.x1 <= g.x1 and g.y0 <= c.y0 and c.y1 <= g.y1
                                               for g in gates)}
        assert len(touching) == 1, net
