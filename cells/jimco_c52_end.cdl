* jimco_c52_end: right end of a (5:2) column, cout1 and cout2 of the last bit out to pins at the bottom edge
* Schematic written by hand. It holds no device; ntap1 and ptap1 are wires. SUB has a Metal4 strap here.
.SUBCKT jimco_c52_end cout1 cout2 VDD VSS SUB
*.PININFO cout1:B cout2:B VDD:B VSS:B SUB:B
.ENDS
