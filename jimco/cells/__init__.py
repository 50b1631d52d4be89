"""The row cells, by name."""

from jimco.cells import xorxnor2

CELLS = {module.NAME: module for module in (xorxnor2,)}
