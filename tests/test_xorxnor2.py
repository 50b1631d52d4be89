import re
from pathlib import Path

from jimco.cells import xorxnor2

ROOT = Path(__file__).parents[1]

# The plan's device table: (kind, drain, gate, source) with the stacks' inner nodes unnamed
PLAN = sorted([
    ("pmos", "X", "A", "B"), ("pmos", "X", "B", "A"), ("nmos", "X", "A", "*"), ("nmos", "*", "B", "VSS"),
    ("nmos", "X", "XN", "VSS"),
    ("nmos", "XN", "A", "B"), ("nmos", "XN", "B", "A"), ("pmos", "XN", "A", "*"), ("pmos", "*", "B", "VDD"),
    ("pmos", "XN", "X", "VDD"),
])


def schematic_devices():
    text = (ROOT / "cells" / f"{xorxnor2.NAME}.cdl").read_text()
    ports = set(re.search(r"^\.SUBCKT \S+ (.*)$", text, re.M)[1].split())
    devices = []
    for line in text.splitlines():
        if line.startswith("M"):
            _, drain, gate, source, _, model = line.split()[:6]
            kind = "pmos" if model == "sg13_lv_pmos" else "nmos"
            devices.append((kind, *(net if net in ports else "*" for net in (drain, gate, source))))
    return sorted(devices)


def test_schematic_has_the_plan_devices():
    assert schematic_devices() == PLAN


def test_each_feedback_gate_has_exactly_one_contact():
    cell = xorxnor2.draw()
    contacts = cell.on("Cont.drawing")
    for net in ("X", "XN"):
        gates = [box for box in cell.on("GatPoly.drawing", net)]
        touching = {c for c in contacts if any(g.x0 <= c.x0 and c.x1 <= g.x1 and g.y0 <= c.y0 and c.y1 <= g.y1
                                               for g in gates)}
        assert len(touching) == 1, net
