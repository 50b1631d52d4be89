* jimco_inv_0: inverter, Y = !A
* Schematic written by hand: the smallest NMOS and PMOS that hold a contact on each diffusion.
.SUBCKT jimco_inv_0 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ENDS
