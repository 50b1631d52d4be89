* jimco_c52_slice with cin1 and cin2 swapped in its port list
.subckt jimco_c52_slice x1 x2 x3 x4 x5 cin2 cin1 sum carry cout1 cout2 VDD VSS SUB
.ends
