* jimco_c52_slice cut short before its subcircuit line
X0 x5 cin1 fn SUB sg13_lv_nmos ad=0.2176p pd=1.96u as=0.1216p ps=1.02u w=0.64u l=0.13u
