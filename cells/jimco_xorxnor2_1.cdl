* jimco_xorxnor2_1: composite XOR-XNOR, X = A ^ B, XN = !(A ^ B)
* Schematic written by hand from the architecture's device table.
.SUBCKT jimco_xorxnor2_1 A B X XN VDD VSS
*.PININFO A:I B:I X:O XN:O VDD:B VSS:B
* X: PMOS pass pair, NMOS stack, feedback NMOS
MP1 X A B VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP2 X B A VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN3 X A xs VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN4 xs B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN5 X XN VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
* XN: NMOS pass pair, PMOS stack, feedback PMOS
MN1 XN A B VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN2 XN B A VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP3 XN A xns VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP4 xns B VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP5 XN X VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1 m=1
.ENDS
