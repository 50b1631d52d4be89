* jimco_xorxnor2_2: restored XOR-XNOR, X = A ^ B, XN = !(A ^ B)
* Schematic written by hand from the sized slice's device table.
.SUBCKT jimco_xorxnor2_2 A B X XN VDD VSS
*.PININFO A:I B:I X:O XN:O VDD:B VSS:B
* Xi: PMOS pass pair, NMOS stack, feedback NMOS
MP1 Xi A B VDD sg13_lv_pmos w=0.39u l=0.13u ng=1 m=1
MP2 Xi B A VDD sg13_lv_pmos w=0.39u l=0.13u ng=1 m=1
MN3 Xi A xs VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN4 xs B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN5 Xi XNi VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1
* XNi: NMOS pass pair, PMOS stack, feedback PMOS
MN1 XNi A B VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN2 XNi B A VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP3 XNi A xns VDD sg13_lv_pmos w=0.39u l=0.13u ng=1 m=1
MP4 xns B VDD VDD sg13_lv_pmos w=0.39u l=0.13u ng=1 m=1
MP5 XNi Xi VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1 m=1
* Restoring pair: X = !XNi, XN = !Xi
MN6 X XNi VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP6 X XNi VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN7 XN Xi VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP7 XN Xi VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
.ENDS
