* jimco_xor2_1: static CMOS XOR, Y = A ^ B
* Schematic written by hand: n1 = NOR2(A, B), Y = AOI21(A, B, n1).
.SUBCKT jimco_xor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* NOR2
MP1 t B VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP2 n1 A t VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN1 n1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN2 n1 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
* AOI21
MP3 u n1 VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP4 Y A u VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP5 Y B u VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN3 Y n1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN4 Y A w VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN5 w B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ENDS
