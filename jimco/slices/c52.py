"""jimco_c52_slice: (5:2) compressor bit slice, the second architecture of Gu and Chang."""

import sys
from types import SimpleNamespace

from jimco import slice as frame
from jimco.cells import inv, mux2, xor2, xorxnor2, xorxnor2_2

NAME = "jimco_c52_slice"
PORTS = "x1 x2 x3 x4 x5 cin1 cin2 sum carry cout1 cout2 VDD VSS SUB"
FUNCTIONS = {
    "sum": "x1 ^ x2 ^ x3 ^ x4 ^ x5 ^ cin1 ^ cin2",
    "carry": "(x1 ^ x2 ^ x3 ^ x4 ^ x5 ^ cin1) ? cin2 : x5",
    "cout1": "(x1 ^ x2) ? x3 : x1",
    "cout2": "(x1 ^ x2 ^ x3 ^ x4) ? cin1 : x4",
}
LIBERTY = {
    "sum": "(x1^x2^x3^x4^x5^cin1^cin2)",
    "carry": "((x1^x2^x3^x4^x5^cin1)&cin2)|(!(x1^x2^x3^x4^x5^cin1)&x5)",
    "cout1": "((x1^x2)&x3)|(!(x1^x2)&x1)",
    "cout2": "((x1^x2^x3^x4)&cin1)|(!(x1^x2^x3^x4)&x4)",
}

# Each input has up to 64 side states, too many for an arc each, so the characteriser groups them by the
# nets that feed each arc's paths and writes one arc from each input to each output.
GROUPED_ARCS = True

# The tree's cells are named by their X net; BN and FN are left open.
CONNECTIONS = {
    "F": (xorxnor2, {"A": "x5", "B": "cin1", "X": "F", "XN": None}),
    "sum": (xor2, {"A": "G", "B": "cin2", "Y": "sum"}),
    "carry": (mux2, {"D0": "x5", "D1": "cin2", "S": "G", "SN": "GN", "Y": "carry"}),
    "G": (xorxnor2, {"A": "C", "B": "F", "X": "G", "XN": "GN"}),
    "C": (xorxnor2, {"A": "A", "B": "B", "X": "C", "XN": "CN"}),
    "cout2": (mux2, {"D0": "x4", "D1": "cin1", "S": "C", "SN": "CN", "Y": "cout2"}),
    "A": (xorxnor2, {"A": "x1", "B": "x2", "X": "A", "XN": "AN"}),
    "B": (xorxnor2, {"A": "x3", "B": "x4", "X": "B", "XN": None}),
    "cout1": (mux2, {"D0": "x1", "D1": "x3", "S": "A", "SN": "AN", "Y": "cout1"}),
}

# The first drawing's order, which the sizing study keeps as its order "drawn". cin1 and cin2 come in on the
# left, so the cells that take them sit at the left end, and the cout muxes at the right.
FIRST_ORDER = ("F", "sum", "carry", "G", "C", "cout2", "A", "B", "cout1")

# The drawn slice is the point that the second sizing study chose: the smallest inverter in front of every pass
# input, the tree's cells next to the cells they drive, and A, B, C and F restored
ORDER = ("sum", "carry", "G", "stage_x5", "stage_cin1", "F", "cout2", "C", "stage_x3", "stage_x4", "B",
         "stage_x1", "stage_x2", "A", "cout1")
STAGES = {pin: inv.INV_0 for pin in ("x1", "x2", "x3", "x4", "x5", "cin1")}
RESTORED = ("A", "B", "C", "F")

# Routing column of each cell pin's Via1, from the cell's left edge
PIN_COLUMNS = {xorxnor2.NAME: {"X": 0, "B": 2, "A": 3, "XN": 4}, xor2.NAME: {"A": 1, "B": 2, "Y": 4},
               mux2.NAME: {"D1": 1, "SN": 2, "S": 4, "D0": 5, "Y": 7}}

# Input stages come in pairs, one pair into each XOR-XNOR, so that its XOR is that of the pins
STAGE_PAIRS = (("x1", "x2"), ("x3", "x4"), ("x5", "cin1"))

# Data pins on the top edge over the cell pin they reach, and the other edges
TOP = {"x1": ("A", "A"), "x2": ("A", "B"), "x3": ("B", "A"), "x4": ("B", "B"), "x5": ("F", "A")}
BOTTOM = {"sum": ("sum", "Y"), "carry": ("carry", "Y")}
SIDES = {"cin1": ("left", frame.CARRY_TRACKS[0]), "cin2": ("left", frame.CARRY_TRACKS[1]),
         "cout1": ("right", frame.CARRY_TRACKS[0]), "cout2": ("right", frame.CARRY_TRACKS[1])}

# Supply straps on a free column inside a cell that every order holds
STRAP_CELLS = {"VSS": ("G", 1), "VDD": ("cout2", 6)}


def stage_name(pin):
    return f"stage_{pin}"


def inverted(pin):
    return f"{pin}b"


def pin_columns(module):
    return getattr(module, "COLUMNS", None) or PIN_COLUMNS[module.NAME]


def arranged(name, order, stages=None, restored=()):
    """A slice module of the (5:2) cells in the given order. stages maps a slice input to the inverter that
    drives its XOR-XNOR pins; the muxes keep their data pins on the slice input. The XOR-XNOR cells named in
    restored are the restored cell."""
    stages = dict(stages or {})
    if set(restored) - {cell for cell, (module, _) in CONNECTIONS.items() if module is xorxnor2}:
        raise ValueError(f"{name}: only XOR-XNOR cells can be restored, not {', '.join(sorted(restored))}")
    for pair in STAGE_PAIRS:
        if len(set(pair) & set(stages)) == 1:
            raise ValueError(f"{name}: the inputs {' and '.join(pair)} take input stages together or not at all")
    unknown = set(stages) - {pin for pair in STAGE_PAIRS for pin in pair}
    wanted = set(CONNECTIONS) | {stage_name(pin) for pin in stages}
    if unknown or sorted(order) != sorted(wanted):
        raise ValueError(f"{name}: the order must hold each of {', '.join(sorted(wanted))} once")

    # Cells, with the XOR-XNOR pins of a staged input on its inverted net
    cells = []
    for cell in order:
        if cell in CONNECTIONS:
            module, nets = CONNECTIONS[cell]
            if module is xorxnor2:
                nets = {pin: inverted(net) if net in stages else net for pin, net in nets.items()}
                module = xorxnor2_2 if cell in restored else module
            cells.append((cell, module, nets))
        else:
            pin = cell.removeprefix("stage_")
            cells.append((cell, stages[pin], {"A": pin, "Y": inverted(pin)}))

    # Access columns from each cell's left edge
    columns, left = {}, 0
    for cell, module, nets in cells:
        columns[cell] = left
        left += module.draw(ptap=False).width // frame.COLUMN_PITCH
    access = {(cell, pin): columns[cell] + column for cell, module, nets in cells
              for pin, column in pin_columns(module).items() if nets.get(pin)}

    # Edges and straps
    edges = {}
    for pin, (cell, port) in TOP.items():
        edges[pin] = ("top", access[(stage_name(pin), "A") if pin in stages else (cell, port)])
    edges |= {pin: ("bottom", access[place]) for pin, place in BOTTOM.items()} | SIDES
    straps = {net: columns[cell] + column for net, (cell, column) in STRAP_CELLS.items()}

    module = SimpleNamespace(NAME=name, PORTS=PORTS, FUNCTIONS=FUNCTIONS, LIBERTY=LIBERTY,
                             GROUPED_ARCS=GROUPED_ARCS, CELLS=cells, ACCESS=access, EDGES=edges, STRAPS=straps)
    module.draw = lambda: frame.build(module)
    return module


FIRST = arranged(NAME, FIRST_ORDER)
DRAWN = arranged(NAME, ORDER, STAGES, RESTORED)
CELLS, ACCESS, EDGES, STRAPS = DRAWN.CELLS, DRAWN.ACCESS, DRAWN.EDGES, DRAWN.STRAPS


def draw():
    return frame.build(sys.modules[__name__])
