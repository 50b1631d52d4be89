* jimco_decap_slice: MOS capacitance between VDD and VSS, with the carry tracks fed through
* Schematic written by hand. The NMOS gates sit on VDD and the PMOS gates on VSS; every NMOS body is on SUB.
.SUBCKT jimco_decap_slice feed1 feed2 VDD VSS SUB
*.PININFO feed1:B feed2:B VDD:B VSS:B SUB:B
MN1 VSS VDD VSS SUB sg13_lv_nmos w=0.8u l=1u ng=1 m=1
MN2 VSS VDD VSS SUB sg13_lv_nmos w=0.8u l=1u ng=1 m=1
MP1 VDD VSS VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
MP2 VDD VSS VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
.ENDS
