* jimco_c52_tie: left end of a (5:2) column, cin1 and cin2 of bit 0 tied low
* Schematic written by hand. MP1 is diode-connected, so no gate sits on a rail; every NMOS body is on SUB.
.SUBCKT jimco_c52_tie cin1 cin2 VDD VSS SUB
*.PININFO cin1:O cin2:O VDD:B VSS:B SUB:B
MP1 na na VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN1 nb na VSS SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP2 nc nb VDD VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN2 cin1 nc VSS SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN3 cin2 nc VSS SUB sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
.ENDS
