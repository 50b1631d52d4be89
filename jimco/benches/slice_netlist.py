"""Schematic netlists of jimco_c52_slice and of its cells whose device sizes are parameters, for the sizing study."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from jimco.benches.slice_orders import Layout as Order
from jimco.cells import inv, mux2, xor2, xorxnor2, xorxnor2_2
from jimco.slices import c52

ROOT = Path(__file__).parents[2]
CDL = ROOT / "cells"
EXTRACTED = ROOT / "build" / "extracted"

# Devices of each cell that are sized together, by the device names of its CDL
GROUPS = {
    xorxnor2.NAME: {"MP1": "pass_p", "MP2": "pass_p", "MN1": "pass_n", "MN2": "pass_n", "MN3": "stack_n",
                    "MN4": "stack_n", "MP3": "stack_p", "MP4": "stack_p", "MN5": "feedback_n", "MP5": "feedback_p"},
    mux2.NAME: {"MP1": "branch_p", "MP2": "branch_p", "MP3": "branch_p", "MP4": "branch_p", "MN1": "branch_n",
                "MN2": "branch_n", "MN3": "branch_n", "MN4": "branch_n", "MP5": "out_p", "MN5": "out_n"},
    xor2.NAME: {"MP1": "nor_p", "MP2": "nor_p", "MN1": "nor_n", "MN2": "nor_n", "MP3": "aoi_p", "MP4": "aoi_p",
                "MP5": "aoi_p", "MN3": "aoi_n", "MN4": "aoi_n", "MN5": "aoi_n"},
}

# A restoring pair behind an XOR-XNOR drives X from XN and XN from X, so both outputs still move together
RESTORE = (("MN6", "X", "XNi", "VSS", "nmos"), ("MP6", "X", "XNi", "VDD", "pmos"),
           ("MN7", "XN", "Xi", "VSS", "nmos"), ("MP7", "XN", "Xi", "VDD", "pmos"))
RESTORE_GROUPS = {"MN6": "restore_n", "MP6": "restore_p", "MN7": "restore_n", "MP7": "restore_p"}
GROUPS[xorxnor2_2.NAME] = GROUPS[xorxnor2.NAME] | RESTORE_GROUPS
RESTORE_SIZE = {"restore_n": (0.64, 0.13), "restore_p": (0.82, 0.13)}

# Wiring on a restored cell's own pass outputs, which are not drawn yet; the routing stays on its outputs.
INNER_WIRE = 0.5e-15


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    kind: str
    width: float
    length: float


@dataclass(frozen=True)
class Point:
    """A design point: sizes as (width, length) in um by stage and group, the XOR-XNOR stages with a
    restoring pair, and the drawn order with its input stages (None for the drawn slice, which has none)."""
    name: str
    sizes: dict = field(default_factory=dict)
    restored: frozenset = frozenset()
    order: Order = None

    def size(self, stage, group, drawn):
        return self.sizes.get((stage, group), drawn)

    @property
    def layout(self):
        return self.order.name if self.order else c52.NAME

    def module(self):
        return self.order.module() if self.order else c52.DRAWN


@dataclass
class Layout:
    """An extracted netlist: each transistor's nets and sizes, and every wiring capacitor, with the
    transistors' lines as written."""
    devices: list
    capacitors: list
    lines: list = field(default_factory=list)


# Scale of each suffix against the unit: lengths in um (u, n) and areas in um2 (p, f)
SUFFIXES = {"": 1.0, "u": 1.0, "p": 1.0, "n": 1e-3, "f": 1e-3}


def number(text):
    """A SPICE length or area as extraction writes it, in um or um2 (a width of 0.64u, an area of 0.2176p
    or 57f)."""
    match = re.fullmatch(r"([-+\d.e]+)([upnf]?)", text)
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match[1]) * SUFFIXES[match[2]]


def cell_devices(name):
    """The transistors of one of our cells as its CDL gives them."""
    path = CDL / f"{name}.cdl"
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("M"):
            continue
        values = dict(word.split("=") for word in words[6:] if "=" in word)
        kind = "pmos" if words[5].endswith("pmos") else "nmos"
        found.append(Device(words[0], words[1], words[2], words[3], kind, number(values["w"]), number(values["l"])))
    if not found:
        raise NetlistError(f"{path} holds no transistor")
    return found


def layout(name):
    """The devices and capacitors of an extracted cell or slice."""
    path = EXTRACTED / f"{name}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}; run make first") from None
    devices, capacitors, lines = [], [], []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("X") and words[5].startswith("sg13_lv_"):
            values = dict(word.split("=") for word in words[6:] if "=" in word)
            devices.append((words[1:5], words[5], {key: number(value) for key, value in values.items()
                                                   if key in ("ad", "as", "pd", "ps", "w")}))
            lines.append(line)
        elif words and words[0].startswith("C"):
            try:
                capacitors.append((words[1], words[2], float(words[3])))
            except (IndexError, ValueError):
                raise NetlistError(f"{path}: cannot read the capacitor {line!r}") from None
    if not devices or not capacitors:
        raise NetlistError(f"{path} holds no transistor or no capacitor")
    return Layout(devices, capacitors, lines)


@dataclass(frozen=True)
class Placement:
    """A cell as the netlist places it: its stage name, module, the net on each port, and the name of an inner
    net."""
    stage: str
    module: object
    ports: dict
    prefix: str
    body: str

    def net(self, name):
        return self.ports.get(name, f"{self.prefix}{name}")


def slice_placements(point=None):
    """The slice's cells on its nets, named as extraction names them; an open output keeps its drawn name.
    Input stages are left out, because they are drawn inverters that the netlist takes as extracted."""
    found = []
    cells = point.module().CELLS if point else c52.CELLS
    for stage, module, nets in cells:
        if isinstance(module, inv.Inverter):
            continue
        ports = {port: (net if net else f"{stage}N").lower() for port, net in nets.items()}
        found.append(Placement(stage, module, ports | {"VDD": "VDD", "VSS": "VSS"}, f"x{stage.lower()}_", "SUB"))
    return found


def cell_placement(stage, module):
    """One cell alone, on its own port names."""
    ports = {port: port for port in module.PORTS.split()}
    return Placement(stage, module, ports, "", "VSS")


def transistors(point, placements):
    """Every transistor with its stage, size group and nets. A restored stage's pass outputs move to inner
    nets, and its restoring pair drives the nets that the outputs had."""
    found = []
    for place in placements:
        if place.stage in point.restored:
            if place.module is not xorxnor2:
                raise NetlistError(f"{point.name}: only an XOR-XNOR stage takes a restoring pair, not {place.stage}")
            inner = {"X": place.net("Xi"), "XN": place.net("XNi")}
            ports = dict(place.ports, X=inner["X"], XN=inner["XN"], Xi=inner["X"], XNi=inner["XN"])
            outputs = {"X": place.ports["X"], "XN": place.ports["XN"]}
        else:
            ports, outputs = place.ports, {}
        net = lambda name: ports.get(name, f"{place.prefix}{name}")
        groups = GROUPS[place.module.NAME]
        for device in cell_devices(place.module.NAME):
            found.append((place, device, groups[device.name], net(device.drain), net(device.gate), net(device.source)))
        if outputs:
            for name, drain, gate, source, kind in RESTORE:
                width, length = RESTORE_SIZE[RESTORE_GROUPS[name]]
                device = Device(name, drain, gate, source, kind, width, length)
                found.append((place, device, RESTORE_GROUPS[name], outputs[drain], net(gate), net(source)))
    return found


def junctions(placements, drawn):
    """Drain and source area and perimeter per um of width of each drawn device, from the extracted device
    with the same nets and width."""
    found = {}
    for place, device, _, *terminals in transistors(Point("drawn"), placements):
        # SPICE names are not case-sensitive, and extraction writes a cell's inner nets in lower case
        drain, gate, source = (net.lower() for net in terminals)
        body = (place.body if device.kind == "nmos" else "VDD").lower()
        devices = [([net.lower() for net in nets], model, values) for nets, model, values in drawn.devices]
        matches = [(nets, values) for nets, model, values in devices
                   if model.endswith(device.kind) and nets[1] == gate and {nets[0], nets[2]} == {drain, source}
                   and nets[3] == body and abs(values["w"] - device.width) < 1e-6]
        if len(matches) != 1:
            raise NetlistError(f"{place.stage} {device.name}: {len(matches)} extracted devices have its nets")
        nets, values = matches[0]
        ends = ("ad", "pd", "as", "ps") if nets[0] == drain else ("as", "ps", "ad", "pd")
        found[place.stage, device.name] = tuple(values[key] / device.width for key in ends)
    return found


def stage_devices(point, drawn):
    """The input stages' transistors as extracted: gate on a staged input, drain or source on its inverted net."""
    found = []
    for pin in [nets["A"] for _, module, nets in point.module().CELLS if isinstance(module, inv.Inverter)]:
        inverted = c52.inverted(pin).lower()
        lines = [line for (nets, _, _), line in zip(drawn.devices, drawn.lines)
                 if nets[1] == pin and inverted in (nets[0], nets[2])]
        if not lines:
            raise NetlistError(f"{point.layout}: no extracted device drives {inverted} from {pin}")
        found += [f"Xstage_{pin}_{index} {line.split(maxsplit=1)[1]}" for index, line in enumerate(lines)]
    return found


def parameter(stage, group, dimension):
    return f"{stage.lower()}_{group}_{dimension}"


def subcircuit(name, ports, point, placements, drawn, inner_wire, stages=()):
    """A subcircuit at the point's sizes, with the given input stages and the wiring capacitors of the drawn
    layout."""
    found = transistors(point, placements)
    per_width = junctions(placements, drawn)

    # A restoring device takes the junctions of the output stage of the mux, which is an inverter
    output = junctions([cell_placement("inverter", mux2)], layout(mux2.NAME))
    inverter = {"nmos": output["inverter", "MN5"], "pmos": output["inverter", "MP5"]}
    lines = [f".subckt {name} {ports}"]

    # Sizes
    sizes = {}
    for place, device, group, *_ in found:
        width, length = point.size(place.stage, group, (device.width, device.length))
        sizes[parameter(place.stage, group, "w")] = width
        sizes[parameter(place.stage, group, "l")] = length
    lines += [f".param {key}={value:g}u" for key, value in sizes.items()]

    # Transistors. Areas are in square picometres and perimeters in microns per micron of width, and a width
    # parameter is in metres. pre_layout=0, as extraction writes it, because the wiring is given below.
    for place, device, group, drain, gate, source in found:
        body = place.body if device.kind == "nmos" else "VDD"
        area_d, edge_d, area_s, edge_s = per_width.get((place.stage, device.name), inverter[device.kind])
        width, length = parameter(place.stage, group, "w"), parameter(place.stage, group, "l")
        lines.append(f"X{place.stage.lower()}_{device.name.lower()} {drain} {gate} {source} {body} "
                     f"sg13_lv_{device.kind} w={{{width}}} l={{{length}}} ad={{{area_d:.6g}e-6*{width}}} "
                     f"pd={{{edge_d:.6g}*{width}}} as={{{area_s:.6g}e-6*{width}}} ps={{{edge_s:.6g}*{width}}} "
                     "pre_layout=0")

    # Input stages and wiring
    lines += list(stages)
    lines += [f"cw{index} {first} {second} {farads:.6g}" for index, (first, second, farads) in enumerate(drawn.capacitors)]
    for place in placements:
        if place.stage in point.restored:
            lines += [f"cw{place.stage.lower()}_{net.lower()} {place.net(net)} VSS {inner_wire:g}" for net in ("Xi", "XNi")]
    return lines + [f".ends {name}"]


def write(point):
    """The netlist of jimco_c52_slice at a design point, with the drawn slice's wiring."""
    title = f"* jimco_c52_slice at design point {point.name}, written by jimco.benches.slice_netlist"
    drawn = layout(point.layout)
    lines = subcircuit(c52.NAME, c52.PORTS, point, slice_placements(point), drawn, INNER_WIRE,
                       stage_devices(point, drawn))
    return "\n".join([title] + lines) + "\n"


def cell_name(point, stage):
    return f"sized_{point.name}_{stage}".lower()


def write_cells(point):
    """Each cell of the slice alone at the point's sizes, under cell_name, with its own drawn wiring."""
    lines = [f"* Cells of jimco_c52_slice at design point {point.name}, written by jimco.benches.slice_netlist"]
    for stage, module, _ in c52.FIRST.CELLS:
        lines += subcircuit(cell_name(point, stage), module.PORTS, point, [cell_placement(stage, module)],
                            layout(module.NAME), INNER_WIRE)
    return "\n".join(lines) + "\n"
