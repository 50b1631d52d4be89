"""jimco_fa_slice: (3,2) full adder, CO = P ? CI : A."""

import sys

from jimco import slice as frame
from jimco.cells import mux2, xor2, xorxnor2

NAME = "jimco_fa_slice"
PORTS = "A B CI S CO VDD VSS SUB"
FUNCTIONS = {"S": "A ^ B ^ CI", "CO": "(A & B) | (A & CI) | (B & CI)"}
LIBERTY = {"S": "(A^B^CI)", "CO": "((A&B)|(A&CI)|(B&CI))"}

CELLS = [
    ("propagate", xorxnor2, {"A": "A", "B": "B", "X": "P", "XN": "PN"}),
    ("sum", xor2, {"A": "P", "B": "CI", "Y": "S"}),
    ("carry", mux2, {"D0": "A", "D1": "CI", "S": "P", "SN": "PN", "Y": "CO"}),
]

# Routing column of each cell pin's Via1, in slice columns
ACCESS = {
    ("propagate", "A"): 3, ("propagate", "B"): 2, ("propagate", "X"): 0, ("propagate", "XN"): 4,
    ("sum", "A"): 9, ("sum", "B"): 10, ("sum", "Y"): 12,
    ("carry", "D1"): 16, ("carry", "SN"): 17, ("carry", "S"): 19, ("carry", "D0"): 20, ("carry", "Y"): 22,
}

# Data pins by column, carries by track
EDGES = {"A": ("top", 3), "B": ("top", 2), "S": ("bottom", 12),
         "CI": ("left", frame.CARRY_TRACKS[0]), "CO": ("right", frame.CARRY_TRACKS[0])}

STRAPS = {"VSS": 7, "VDD": 14}


def draw():
    return frame.build(sys.modules[__name__])
