"""jimco_c52_slice: (5:2) compressor bit slice, the second architecture of Gu and Chang."""

import sys

from jimco import slice as frame
from jimco.cells import mux2, xor2, xorxnor2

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

# The tree's cells are named by their X net; BN and FN are left open. cin1 and cin2 come in on the
# left, so the cells that take them sit at the left end, and the cout muxes at the right.
CELLS = [
    ("F", xorxnor2, {"A": "x5", "B": "cin1", "X": "F", "XN": None}),
    ("sum", xor2, {"A": "G", "B": "cin2", "Y": "sum"}),
    ("carry", mux2, {"D0": "x5", "D1": "cin2", "S": "G", "SN": "GN", "Y": "carry"}),
    ("G", xorxnor2, {"A": "C", "B": "F", "X": "G", "XN": "GN"}),
    ("C", xorxnor2, {"A": "A", "B": "B", "X": "C", "XN": "CN"}),
    ("cout2", mux2, {"D0": "x4", "D1": "cin1", "S": "C", "SN": "CN", "Y": "cout2"}),
    ("A", xorxnor2, {"A": "x1", "B": "x2", "X": "A", "XN": "AN"}),
    ("B", xorxnor2, {"A": "x3", "B": "x4", "X": "B", "XN": None}),
    ("cout1", mux2, {"D0": "x1", "D1": "x3", "S": "A", "SN": "AN", "Y": "cout1"}),
]

# Each input has up to 64 side states, too many for an arc each, so the characteriser groups them by the
# nets that feed each arc's paths and writes one arc from each input to each output.
GROUPED_ARCS = True

# Routing column of each cell pin's Via1, in slice columns
ACCESS = {
    ("F", "A"): 3, ("F", "B"): 2, ("F", "X"): 0,
    ("sum", "A"): 9, ("sum", "B"): 10, ("sum", "Y"): 12,
    ("carry", "D1"): 16, ("carry", "SN"): 17, ("carry", "S"): 19, ("carry", "D0"): 20, ("carry", "Y"): 22,
    ("G", "X"): 23, ("G", "B"): 25, ("G", "A"): 26, ("G", "XN"): 27,
    ("C", "X"): 31, ("C", "B"): 33, ("C", "A"): 34, ("C", "XN"): 35,
    ("cout2", "D1"): 40, ("cout2", "SN"): 41, ("cout2", "S"): 43, ("cout2", "D0"): 44, ("cout2", "Y"): 46,
    ("A", "X"): 47, ("A", "B"): 49, ("A", "A"): 50, ("A", "XN"): 51,
    ("B", "X"): 55, ("B", "B"): 57, ("B", "A"): 58,
    ("cout1", "D1"): 64, ("cout1", "SN"): 65, ("cout1", "S"): 67, ("cout1", "D0"): 68, ("cout1", "Y"): 70,
}

# Data pins by column, carries by track
EDGES = {"x1": ("top", 50), "x2": ("top", 49), "x3": ("top", 58), "x4": ("top", 57), "x5": ("top", 3),
         "sum": ("bottom", 12), "carry": ("bottom", 22),
         "cin1": ("left", frame.CARRY_TRACKS[0]), "cin2": ("left", frame.CARRY_TRACKS[1]),
         "cout1": ("right", frame.CARRY_TRACKS[0]), "cout2": ("right", frame.CARRY_TRACKS[1])}

STRAPS = {"VSS": 24, "VDD": 45}


def draw():
    return frame.build(sys.modules[__name__])
