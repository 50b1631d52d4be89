* jimco_mux2_1: complementary CMOS multiplexer, Y = S ? D1 : D0, legal only with SN = !S
* Schematic written by hand: two tri-state inverters on node n and an output inverter.
.SUBCKT jimco_mux2_1 D0 D1 S SN Y VDD VSS
*.PININFO D0:I D1:I S:I SN:I Y:O VDD:B VSS:B
* D1 branch, enabled by S
MP1 p1 D1 VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP2 n SN p1 VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN2 n S q1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN1 q1 D1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
* D0 branch, enabled by SN
MP3 n S p0 VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP4 p0 D0 VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN3 n SN q0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN4 q0 D0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
* Output inverter
MP5 Y n VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN5 Y n VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ENDS
