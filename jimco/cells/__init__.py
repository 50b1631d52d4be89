"""The row cells, by name."""

from jimco.cells import inv, mux2, xor2, xorxnor2, xorxnor2_2

CELLS = {module.NAME: module for module in (xorxnor2, xorxnor2_2, mux2, xor2, *inv.INVERTERS)}
