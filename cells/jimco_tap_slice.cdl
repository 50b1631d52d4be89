* jimco_tap_slice: extra ntap1 on VDD and ptap1 on SUB, with the carry tracks fed through
* Schematic written by hand. It holds no device; ntap1 and ptap1 are wires.
.SUBCKT jimco_tap_slice feed1 feed2 VDD VSS SUB
*.PININFO feed1:B feed2:B VDD:B VSS:B SUB:B
.ENDS
