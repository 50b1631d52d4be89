"""The row cells, by name."""

from jimco.cells import inv, mux2, xor2, xorxnor2

CELLS = {module.NAME: module for module in (xorxnor2, mux2, xor2, *inv.INVERTERS)}
