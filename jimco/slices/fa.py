"""jimco_fa_slice: (3,2) full adder, CO = P ? CI : A."""

import sys

from jimco import slice as frame
from jimco.cells import inv, mux2, xor2, xorxnor2

NAME = "jimco_fa_slice"
PORTS = "A B CI S CO VDD VSS SUB"
FUNCTIONS = {"S": "A ^ B ^ CI", "CO": "(A & B) | (A & CI) | (B & CI)"}
LIBERTY = {"S": "(A^B^CI)", "CO": "((A&B)|(A&CI)|(B&CI))"}

# A and B each enter the XOR-XNOR through a jimco_inv_1, so that the charge of P and PN comes from inside the
# slice and not from the driver of the other pin. The XOR of the inverted pins is that of the pins, and the mux
# takes A itself, on its data gates.
CELLS = [
    ("stage_B", inv.INV_1, {"A": "B", "Y": "Bb"}),
    ("stage_A", inv.INV_1, {"A": "A", "Y": "Ab"}),
    ("propagate", xorxnor2, {"A": "Ab", "B": "Bb", "X": "P", "XN": "PN"}),
    ("sum", xor2, {"A": "P", "B": "CI", "Y": "S"}),
    ("carry", mux2, {"D0": "A", "D1": "CI", "S": "P", "SN": "PN", "Y": "CO"}),
]

# Routing column of each cell pin's Via1, in slice columns
ACCESS = {
    ("stage_B", "A"): 2, ("stage_B", "Y"): 0, ("stage_A", "A"): 5, ("stage_A", "Y"): 3,
    ("propagate", "A"): 9, ("propagate", "B"): 8, ("propagate", "X"): 6, ("propagate", "XN"): 10,
    ("sum", "A"): 15, ("sum", "B"): 16, ("sum", "Y"): 18,
    ("carry", "D1"): 22, ("carry", "SN"): 23, ("carry", "S"): 25, ("carry", "D0"): 26, ("carry", "Y"): 28,
}

# Data pins by column, carries by track
EDGES = {"A": ("top", 5), "B": ("top", 2), "S": ("bottom", 18),
         "CI": ("left", frame.CARRY_TRACKS[0]), "CO": ("right", frame.CARRY_TRACKS[0])}

STRAPS = {"VSS": 13, "VDD": 20}


def draw():
    return frame.build(sys.modules[__name__])
