* jimco_decap_slice_mim: jimco_decap_slice with a cap_cmim between VDD and VSS over it
* Schematic written by hand. The NMOS gates sit on VDD and the PMOS gates on VSS; every NMOS body is on SUB.
* The MIM's top plate (TopMetal1) is VDD and its Metal5 plate VSS.
.SUBCKT jimco_decap_slice_mim feed1 feed2 VDD VSS SUB
*.PININFO feed1:B feed2:B VDD:B VSS:B SUB:B
MN1 VSS VDD VSS SUB sg13_lv_nmos w=0.8u l=1u ng=1 m=1
MN2 VSS VDD VSS SUB sg13_lv_nmos w=0.8u l=1u ng=1 m=1
MP1 VDD VSS VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
MP2 VDD VSS VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
XC1 VDD VSS cap_cmim w=2.04u l=1.54u
.ENDS
