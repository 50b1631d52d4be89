import re
from pathlib import Path

import pytest

from jimco.cells import CELLS
from jimco.lef import macro

ROOT = Path(__file__).parents[1]

# The plan's devices: (kind, drain, gate, source), stack inner nodes as "*"
PLAN = {
    "jimco_xorxnor2_1": [
        ("pmos", "X", "A", "B"), ("pmos", "X", "B", "A"), ("nmos", "X", "A", "*"), ("nmos", "*", "B", "VSS"),
        ("nmos", "X", "XN", "VSS"),
        ("nmos", "XN", "A", "B"), ("nmos", "XN", "B", "A"), ("pmos", "XN", "A", "*"), ("pmos", "*", "B", "VDD"),
        ("pmos", "XN", "X", "VDD"),
    ],
    "jimco_xorxnor2_2": [
        ("pmos", "Xi", "A", "B"), ("pmos", "Xi", "B", "A"), ("nmos", "Xi", "A", "*"), ("nmos", "*", "B", "VSS"),
        ("nmos", "Xi", "XNi", "VSS"),
        ("nmos", "XNi", "A", "B"), ("nmos", "XNi", "B", "A"), ("pmos", "XNi", "A", "*"), ("pmos", "*", "B", "VDD"),
        ("pmos", "XNi", "Xi", "VDD"),
        ("nmos", "X", "XNi", "VSS"), ("pmos", "X", "XNi", "VDD"),
        ("nmos", "XN", "Xi", "VSS"), ("pmos", "XN", "Xi", "VDD"),
    ],
    "jimco_mux2_1": [
        ("pmos", "*", "D1", "VDD"), ("pmos", "n", "SN", "*"), ("nmos", "n", "S", "*"), ("nmos", "*", "D1", "VSS"),
        ("pmos", "n", "S", "*"), ("pmos", "*", "D0", "VDD"), ("nmos", "n", "SN", "*"), ("nmos", "*", "D0", "VSS"),
        ("pmos", "Y", "n", "VDD"), ("nmos", "Y", "n", "VSS"),
    ],
    "jimco_xor2_1": [
        ("pmos", "*", "B", "VDD"), ("pmos", "n1", "A", "*"), ("nmos", "n1", "A", "VSS"), ("nmos", "n1", "B", "VSS"),
        ("pmos", "*", "n1", "VDD"), ("pmos", "Y", "A", "*"), ("pmos", "Y", "B", "*"),
        ("nmos", "Y", "n1", "VSS"), ("nmos", "Y", "A", "*"), ("nmos", "*", "B", "VSS"),
    ],
    **{f"jimco_inv_{size}": [("nmos", "Y", "A", "VSS"), ("pmos", "Y", "A", "VDD")] * max(size, 1) for size in (0, 1, 2, 4)},
}
NAMED = {"n", "n1", "Xi", "XNi"}


def schematic_devices(name):
    text = (ROOT / "cells" / f"{name}.cdl").read_text()
    keep = set(re.search(r"^\.SUBCKT \S+ (.*)$", text, re.M)[1].split()) | NAMED
    devices = []
    for line in text.splitlines():
        if line.startswith("M"):
            _, drain, gate, source, _, model = line.split()[:6]
            kind = "pmos" if model == "sg13_lv_pmos" else "nmos"
            devices.append((kind, *(net if net in keep else "*" for net in (drain, gate, source))))
    return sorted(devices)


@pytest.mark.parametrize("name", sorted(PLAN))
def test_schematic_has_the_plan_devices(name):
    assert schematic_devices(name) == sorted(PLAN[name])


@pytest.mark.parametrize("name", sorted(CELLS))
def test_lef_pins_follow_the_port_order(name):
    module = CELLS[name]
    text = macro(module.draw(), module.PORTS.split(), module.FUNCTIONS, "test")
    assert re.findall(r"^  PIN (\S+)", text, re.M) == module.PORTS.split()
    assert f"SIZE {module.SITES * 0.48:g} BY 3.78" in text


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_port_has_one_label_and_a_pin_shape(name):
    module = CELLS[name]
    cell = module.draw()
    ports = module.PORTS.split()
    assert sorted(label[1] for label in cell.labels) == sorted(ports)
    assert all(cell.on("Metal1.pin", port) for port in ports)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cells_leave_out_the_ptap_inside_slices(name):
    with_tap, without = CELLS[name].draw(), CELLS[name].draw(ptap=False)
    assert len(without.on("Activ.drawing")) == len(with_tap.on("Activ.drawing")) - 1
