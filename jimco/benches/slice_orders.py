"""Cell orders of jimco_c52_slice with their input stages, drawn and extracted for the sizing study."""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from jimco.cells import inv
from jimco.slices import c52

ROOT = Path(__file__).parents[2]
FOLDER = ROOT / "build" / "orders"

# The drawn order, and two that put the XOR-XNOR tree's cells next to the cells their outputs drive. Each stage
# sits just left of the XOR-XNOR that it drives.
ORDERS = {
    "drawn": c52.FIRST_ORDER,
    "tree": ("F", "carry", "G", "sum", "cout2", "C", "B", "A", "cout1"),
    "ends": ("sum", "carry", "G", "F", "cout2", "C", "B", "A", "cout1"),
}

# Input sets that take a stage: all six pass inputs, or only x5 and cin1, which break the charge rule once A, B,
# C and F are restored
STAGED = {"all": ("x1", "x2", "x3", "x4", "x5", "cin1"), "f": ("x5", "cin1")}

INVERTERS = {inverter.NAME: inverter for inverter in inv.INVERTERS}


class OrderError(Exception):
    pass


@dataclass(frozen=True)
class Layout:
    """One drawn slice of the study: a cell order, the inputs that take a stage and the stage's inverter."""
    order: str
    staged: str
    inverter: str

    @property
    def name(self):
        return f"c52_{self.order}_{self.staged}_{self.inverter.removeprefix('jimco_')}"

    def stages(self):
        if self.order not in ORDERS or self.staged not in STAGED or self.inverter not in INVERTERS:
            raise OrderError(f"{self.name}: no order {self.order!r}, input set {self.staged!r} or inverter "
                             f"{self.inverter!r}")
        return {pin: INVERTERS[self.inverter] for pin in STAGED[self.staged]}

    def module(self):
        stages = self.stages()
        cells = []
        for cell in ORDERS[self.order]:
            module, nets = c52.CONNECTIONS[cell]
            if module.NAME == "jimco_xorxnor2_1":
                cells += [c52.stage_name(nets[pin]) for pin in ("A", "B") if nets[pin] in stages]
            cells.append(cell)
        return c52.arranged(self.name, cells, stages)


# Schematic from the connection rule

def subcircuits(path):
    """Each .SUBCKT block of a CDL file by name."""
    try:
        text = path.read_text()
    except OSError as error:
        raise OrderError(f"cannot read {path}: {error.strerror}") from None
    found = {match[1]: match[0] for match in re.finditer(r"^\.SUBCKT (\S+).*?^\.ENDS\n", text, re.M | re.S)}
    if not found:
        raise OrderError(f"{path} holds no subcircuit")
    return found


def stage_subcircuit(name):
    """An inverter cell's schematic with its NMOS bodies on SUB, as inside a slice."""
    text = subcircuits(ROOT / "cells" / f"{name}.cdl").get(name)
    if text is None:
        raise OrderError(f"cells/{name}.cdl does not define {name}")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[0] == ".SUBCKT":
            line = f".SUBCKT c52_{name.removeprefix('jimco_')} A Y VDD VSS SUB"
        elif words[0].startswith("MN"):
            line = " ".join(words[:4] + ["SUB"] + words[5:])
        lines.append(line)
    return "\n".join(lines) + "\n"


def schematic(layout):
    """The layout's CDL, written from its cells and connections without reading the drawing."""
    module = layout.module()
    cells = subcircuits(ROOT / "cells" / f"{c52.NAME}.cdl")
    kinds = {"jimco_xorxnor2_1": "c52_xorxnor", "jimco_xor2_1": "c52_xor", "jimco_mux2_1": "c52_mux"}
    lines = [f"* {layout.name}: jimco_c52_slice in order {layout.order} with stages of {layout.inverter} on "
             f"{' '.join(STAGED[layout.staged])}, written by jimco.benches.slice_orders", ""]
    lines += [cells[kind] for kind in kinds.values()] + [stage_subcircuit(layout.inverter)]
    lines.append(f".SUBCKT {layout.name} {c52.PORTS}")
    for cell, cell_module, nets in module.CELLS:
        # An open output is named as in the drawn slice's schematic, BN and FN
        ports = [nets.get(port) or f"{cell}N" for port in cell_module.PORTS.split() if port not in ("VDD", "VSS")]
        kind = kinds.get(cell_module.NAME, f"c52_{layout.inverter.removeprefix('jimco_')}")
        lines.append(f"X{cell} {' '.join(ports)} VDD VSS SUB {kind}")
    return "\n".join(lines + [".ENDS"]) + "\n"


def configuration(layouts):
    """A sign-off configuration that names the layouts, for signoff extract only."""
    lines = ["# Written by jimco.benches.slice_orders: the sizing study's slices, for signoff extract alone",
             'include = "signoff/jimco.limits.toml"', "", "[library]",
             f"cells = [{', '.join(repr(layout.name).replace(chr(39), chr(34)) for layout in layouts)}]",
             'layout = "build/orders/{cell}.gds"', 'schematic = "build/orders/{cell}.cdl"']
    for layout in layouts:
        lines += ["", "[[cell]]", f'name = "{layout.name}"', "row = false", f'ports = "{c52.PORTS}"',
                  'bias = {SUB = "0"}']
    return "\n".join(lines) + "\n"


def build(layouts):
    """Draws, writes and extracts each layout; returns the extracted netlists by layout."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    for layout in layouts:
        layout.module().draw().write_gds(FOLDER / f"{layout.name}.gds")
        (FOLDER / f"{layout.name}.cdl").write_text(schematic(layout))
    config = FOLDER / "jimco_orders.toml"
    config.write_text(configuration(layouts))
    done = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT))] + [layout.name for layout in layouts],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise OrderError(f"signoff extract failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    found = {layout: ROOT / "build" / "extracted" / f"{layout.name}.spice" for layout in layouts}
    missing = [str(path) for path in found.values() if not path.exists()]
    if missing:
        raise OrderError(f"signoff extract wrote no {', '.join(missing)}")
    return found
