* jimco_fa_slice: (3,2) full adder, S = A ^ B ^ CI, CO = P ? CI : A with P = A ^ B
* Schematic written by hand. The slice's cells have no ptap1 of their own, so every NMOS body is on SUB.
.SUBCKT jimco_fa_slice A B CI S CO VDD VSS SUB
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B SUB:B
* input stages: jimco_inv_1 on B and A
MN16 Bb B VSS SUB sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP16 Bb B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN17 Ab A VSS SUB sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP17 Ab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* propagate: jimco_xorxnor2_1 on the inverted pins, P = Ab ^ Bb = A ^ B, PN = !(A ^ B)
MP1 P Ab Bb VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP2 P Bb Ab VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN3 P Ab ps SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN4 ps Bb VSS SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN5 P PN VSS SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN1 PN Ab Bb SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN2 PN Bb Ab SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP3 PN Ab pns VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP4 pns Bb VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP5 PN P VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1 m=1
* sum: jimco_xor2_1, S = P ^ CI
MP6 st CI VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP7 sn P st VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN6 sn P VSS SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN7 sn CI VSS SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP8 su sn VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP9 S P su VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP10 S CI su VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN8 S sn VSS SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN9 S P sw SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN10 sw CI VSS SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
* carry: jimco_mux2_1, CO = P ? CI : A, selects P and PN
MP11 c1 CI VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP12 cn PN c1 VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN12 cn P d1 SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN11 d1 CI VSS SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP13 cn P c0 VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP14 c0 A VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN13 cn PN d0 SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN14 d0 A VSS SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP15 CO cn VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN15 CO cn VSS SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ENDS
