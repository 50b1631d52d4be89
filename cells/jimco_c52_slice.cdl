* jimco_c52_slice: (5:2) compressor slice, sum = x1 ^ ... ^ cin2, carry = G ? cin2 : x5,
* cout1 = A ? x3 : x1, cout2 = C ? cin1 : x4, with A = x1 ^ x2, C = A ^ B, G = C ^ F
* Schematic written by hand. The slice's cells have no ptap1 of their own, so every NMOS body is on SUB.

* jimco_xorxnor2_1 with its NMOS bodies on SUB
.SUBCKT c52_xorxnor A B X XN VDD VSS SUB
MP1 X A B VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP2 X B A VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN3 X A xs SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN4 xs B VSS SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN5 X XN VSS SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN1 XN A B SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN2 XN B A SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP3 XN A xns VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP4 xns B VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP5 XN X VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1 m=1
.ENDS

* jimco_xor2_1 with its NMOS bodies on SUB
.SUBCKT c52_xor A B Y VDD VSS SUB
MP1 t B VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP2 n1 A t VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN1 n1 A VSS SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN2 n1 B VSS SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP3 u n1 VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP4 Y A u VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP5 Y B u VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN3 Y n1 VSS SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN4 Y A w SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN5 w B VSS SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ENDS

* jimco_mux2_1 with its NMOS bodies on SUB, Y = S ? D1 : D0
.SUBCKT c52_mux D0 D1 S SN Y VDD VSS SUB
MP1 p1 D1 VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP2 n SN p1 VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN2 n S q1 SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN1 q1 D1 VSS SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP3 n S p0 VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MP4 p0 D0 VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN3 n SN q0 SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN4 q0 D0 VSS SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP5 Y n VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN5 Y n VSS SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ENDS

* jimco_xorxnor2_2 with its NMOS bodies on SUB: the core drives Xi and XNi, and the restoring pair
* drives X from XNi and XN from Xi
.SUBCKT c52_xorxnor2 A B X XN VDD VSS SUB
MP1 Xi A B VDD sg13_lv_pmos w=0.39u l=0.13u ng=1 m=1
MP2 Xi B A VDD sg13_lv_pmos w=0.39u l=0.13u ng=1 m=1
MN3 Xi A xs SUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN4 xs B VSS SUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN5 Xi XNi VSS SUB sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1
MN1 XNi A B SUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN2 XNi B A SUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP3 XNi A xns VDD sg13_lv_pmos w=0.39u l=0.13u ng=1 m=1
MP4 xns B VDD VDD sg13_lv_pmos w=0.39u l=0.13u ng=1 m=1
MP5 XNi Xi VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1 m=1
MN6 X XNi VSS SUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP6 X XNi VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN7 XN Xi VSS SUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP7 XN Xi VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
.ENDS

* jimco_inv_0 with its NMOS body on SUB
.SUBCKT c52_inv_0 A Y VDD VSS SUB
MN1 Y A VSS SUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ENDS

.SUBCKT jimco_c52_slice x1 x2 x3 x4 x5 cin1 cin2 sum carry cout1 cout2 VDD VSS SUB
*.PININFO x1:I x2:I x3:I x4:I x5:I cin1:I cin2:I sum:O carry:O cout1:O cout2:O VDD:B VSS:B SUB:B
* Input stages
Xstage_x1 x1 x1b VDD VSS SUB c52_inv_0
Xstage_x2 x2 x2b VDD VSS SUB c52_inv_0
Xstage_x3 x3 x3b VDD VSS SUB c52_inv_0
Xstage_x4 x4 x4b VDD VSS SUB c52_inv_0
Xstage_x5 x5 x5b VDD VSS SUB c52_inv_0
Xstage_cin1 cin1 cin1b VDD VSS SUB c52_inv_0
* XOR tree on the inverted inputs, whose XORs are those of the inputs; BN and FN are left open
XA x1b x2b A AN VDD VSS SUB c52_xorxnor2
XB x3b x4b B BN VDD VSS SUB c52_xorxnor2
XC A B C CN VDD VSS SUB c52_xorxnor2
XF x5b cin1b F FN VDD VSS SUB c52_xorxnor2
XG C F G GN VDD VSS SUB c52_xorxnor
* Outputs, with the mux data on the inputs themselves
Xsum G cin2 sum VDD VSS SUB c52_xor
Xcout1 x1 x3 A AN cout1 VDD VSS SUB c52_mux
Xcout2 x4 cin1 C CN cout2 VDD VSS SUB c52_mux
Xcarry x5 cin2 G GN carry VDD VSS SUB c52_mux
.ENDS
