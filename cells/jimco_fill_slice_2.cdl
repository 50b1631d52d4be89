* jimco_fill_slice_2: spacer of 2 columns (0.48 um each) with the carry tracks fed through
* Schematic written by hand. It holds no device; ntap1 and ptap1 are wires.
.SUBCKT jimco_fill_slice_2 feed1 feed2 VDD VSS SUB
*.PININFO feed1:B feed2:B VDD:B VSS:B SUB:B
.ENDS
