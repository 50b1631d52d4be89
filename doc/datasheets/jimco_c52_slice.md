<!-- Written by python -m jimco datasheet from lib/jimco_*.lib, the kit's Liberty and the slice bench; do not edit. -->
# jimco_c52_slice

sum = x1 ^ x2 ^ x3 ^ x4 ^ x5 ^ cin1 ^ cin2, carry = (x1 ^ x2 ^ x3 ^ x4 ^ x5 ^ cin1) ? cin2 : x5, cout1 = (x1 ^ x2) ? x3 : x1 and cout2 = (x1 ^ x2 ^ x3 ^ x4) ? cin1 : x4.

The slice contains five jimco_xorxnor2_1 for the XOR tree (A = x1 ^ x2, B = x3 ^ x4, C = A ^ B, F = x5 ^ cin1 and G = C ^ F), a jimco_xor2_1 (sum = G ^ cin2) and three jimco_mux2_1 (cout1 = A ? x3 : x1, cout2 = C ? cin1 : x4 and carry = G ? cin2 : x5), routed over the cells as one block. Every stage is a single central cell. The slice holds no sized variant and no restoring stage, because the cascade bench (xorxnor_cascade) and the column study found none needed.

cout1 and cout2 leave on the right edge on the tracks on which cin1 and cin2 enter, so slices abut into a column. cout1 depends on x1 to x3 alone and cout2 does not depend on cin2, so a carry that enters on cin1 goes no further than the sum and carry of the next higher bit.

## Ports

| Pin | Direction | Edge | Capacitance, typical (fF) | Description |
|---|---|---|---|---|
| x1 | input | top | 29.15 | operand bit |
| x2 | input | top | 27.01 | operand bit |
| x3 | input | top | 26.36 | operand bit |
| x4 | input | top | 29.09 | operand bit |
| x5 | input | top | 21.75 | operand bit |
| cin1 | input | left | 24.43 | carry in, from cout1 of the next lower bit |
| cin2 | input | left | 9.10 | carry in, from cout2 of the next lower bit |
| sum | output | bottom |  | sum |
| carry | output | bottom |  | carry to the next higher bit |
| cout1 | output | right |  | carry out to cin1 of the next higher bit |
| cout2 | output | right |  | carry out to cin2 of the next higher bit |
| VDD | supply | | | power |
| VSS | supply | | | ground |
| SUB | supply | | | NMOS body and the quiet tap line |

SUB carries the NMOS body on a tap line of its own, apart from VSS, so that the body stays quiet while the cells switch. It must be tied to 0 V.

## Size

| | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| jimco_c52_slice | 34.08 | 5.04 | 171.763 |
| 6 x sg13g2_xor2_1 + 3 x sg13g2_mux2_1 | 37.44 | 3.78 | 141.523 |

The kit's width is its summed Liberty area over its row height.

## Timing

Delay and transition are the slowest arc from the input to the output, over the when conditions.

| Corner | Arc | Delay rise/fall (ps) at 174 ps, 39 fF | Delay rise/fall (ps) at 640.8 ps, 108 fF | Transition rise/fall (ps) at 174 ps, 39 fF | Transition rise/fall (ps) at 640.8 ps, 108 fF |
|---|---|---|---|---|---|
| typ_1p20V_25C | x1 to sum | 1232/1157 | 2002/1739 | 459/321 | 1210/731 |
| typ_1p20V_25C | x2 to sum | 1225/1148 | 2004/1742 | 459/321 | 1210/731 |
| typ_1p20V_25C | x3 to sum | 1175/1114 | 1953/1705 | 459/321 | 1210/731 |
| typ_1p20V_25C | x4 to sum | 1167/1112 | 1932/1686 | 460/321 | 1210/731 |
| typ_1p20V_25C | x5 to sum | 855/778 | 1547/1228 | 461/318 | 1211/729 |
| typ_1p20V_25C | cin1 to sum | 847/773 | 1568/1248 | 461/314 | 1211/728 |
| typ_1p20V_25C | cin2 to sum | 428/287 | 1121/783 | 463/273 | 1211/712 |
| typ_1p20V_25C | x1 to carry | 1101/879 | 1590/1291 | 226/151 | 599/389 |
| typ_1p20V_25C | x2 to carry | 1090/870 | 1593/1293 | 226/151 | 599/389 |
| typ_1p20V_25C | x3 to carry | 1058/821 | 1561/1243 | 227/151 | 599/389 |
| typ_1p20V_25C | x4 to carry | 1053/813 | 1542/1223 | 226/151 | 599/389 |
| typ_1p20V_25C | x5 to carry | 613/515 | 1105/895 | 247/152 | 626/389 |
| typ_1p20V_25C | cin1 to carry | 703/515 | 1150/924 | 226/151 | 599/389 |
| typ_1p20V_25C | cin2 to carry | 284/269 | 638/546 | 225/152 | 599/391 |
| typ_1p20V_25C | x1 to cout1 | 477/469 | 873/777 | 228/151 | 600/389 |
| typ_1p20V_25C | x2 to cout1 | 519/445 | 945/723 | 227/151 | 600/389 |
| typ_1p20V_25C | x3 to cout1 | 283/267 | 636/544 | 225/151 | 601/390 |
| typ_1p20V_25C | x1 to cout2 | 768/615 | 1259/1017 | 232/155 | 606/393 |
| typ_1p20V_25C | x2 to cout2 | 757/625 | 1262/1018 | 232/155 | 606/393 |
| typ_1p20V_25C | x3 to cout2 | 710/591 | 1215/1001 | 232/155 | 606/393 |
| typ_1p20V_25C | x4 to cout2 | 682/590 | 1169/976 | 251/155 | 626/392 |
| typ_1p20V_25C | cin1 to cout2 | 288/273 | 641/549 | 230/155 | 606/394 |
| slow_1p08V_125C | x1 to sum | 1932/1820 | 2987/2600 | 714/519 | 1880/1202 |
| slow_1p08V_125C | x2 to sum | 1909/1796 | 2987/2600 | 714/519 | 1880/1202 |
| slow_1p08V_125C | x3 to sum | 1826/1740 | 2905/2544 | 714/519 | 1880/1202 |
| slow_1p08V_125C | x4 to sum | 1838/1757 | 2872/2514 | 714/519 | 1880/1202 |
| slow_1p08V_125C | x5 to sum | 1341/1204 | 2290/1928 | 717/509 | 1881/1197 |
| slow_1p08V_125C | cin1 to sum | 1339/1228 | 2328/1945 | 717/509 | 1881/1198 |
| slow_1p08V_125C | cin2 to sum | 652/440 | 1640/1166 | 719/452 | 1881/1171 |
| slow_1p08V_125C | x1 to carry | 1724/1388 | 2332/1896 | 350/250 | 926/646 |
| slow_1p08V_125C | x2 to carry | 1699/1364 | 2332/1897 | 351/250 | 926/646 |
| slow_1p08V_125C | x3 to carry | 1642/1280 | 2282/1817 | 350/250 | 926/646 |
| slow_1p08V_125C | x4 to carry | 1657/1293 | 2253/1786 | 351/250 | 927/646 |
| slow_1p08V_125C | x5 to carry | 959/791 | 1611/1321 | 386/251 | 979/647 |
| slow_1p08V_125C | cin1 to carry | 1106/800 | 1628/1335 | 351/250 | 926/647 |
| slow_1p08V_125C | cin2 to carry | 424/411 | 966/844 | 349/250 | 926/647 |
| slow_1p08V_125C | x1 to cout1 | 796/735 | 1334/1192 | 352/250 | 928/646 |
| slow_1p08V_125C | x2 to cout1 | 848/702 | 1418/1134 | 352/250 | 928/646 |
| slow_1p08V_125C | x3 to cout1 | 425/407 | 965/842 | 348/250 | 927/647 |
| slow_1p08V_125C | x1 to cout2 | 1198/977 | 1811/1482 | 360/256 | 938/653 |
| slow_1p08V_125C | x2 to cout2 | 1175/1007 | 1812/1481 | 360/256 | 938/653 |
| slow_1p08V_125C | x3 to cout2 | 1088/921 | 1736/1466 | 360/256 | 937/653 |
| slow_1p08V_125C | x4 to cout2 | 1079/921 | 1727/1453 | 394/256 | 978/652 |
| slow_1p08V_125C | cin1 to cout2 | 433/416 | 973/849 | 356/257 | 937/653 |

Maximum load: sum 300 fF, carry 300 fF, cout1 300 fF, cout2 300 fF.

## Bench against the kit

The bench steps the slice through a fixed walk of 415 transitions from 0000000. The first 128 go to random vectors (seed 52), each to a vector other than the one before. The rest flip x1 or x2 alone from every vector, once each way. They are taken in groups with the other five inputs fixed, and a single flip of one of those five moves the walk on to the next group. x1 and x2 reach the outputs through A, which also drives the select of the cout1 multiplexer, and in a trial on the flips of x1 to x4 with x5, cin1 and cin2 low theirs were the slowest in our slice and in the kit's. Every pin goes through a sg13g2_buf_1, ideal 50 ps steps drive the input buffers, and one supply feeds the slice and all buffers, so energy and current include the buffers. The vector period is 3 ns at typ_1p20V_25C and 4.5 ns at slow_1p08V_125C.

Delay runs from the earliest input pin crossing half the supply to the last crossing of the latest output that changed. The 15 transitions that change no output are not timed. Energy is what the supply gives over the transition's period, as the mean over the first 128 transitions. The median delay is taken over the same transitions, because the flips that follow move one input at a time. The peak current is the largest in one period, given for the worst transition's period and as the largest of the walk. Transitions are written as x1 x2 x3 x4 x5 cin1 cin2 before and after. Every output settled to the golden model's level and was quiet in the last 500 ps of every period.

The kit figures come from the same bench with six sg13g2_xor2_1 (A, B, C, F and G of the tree and sum = G ^ cin2) and three sg13g2_mux2_1 (cout1, cout2 and carry, selected by A, C and G) in place of the slice. The kit cells are joined by ideal wires while our slice carries its own extracted routing, which favours the kit.

| Corner | Slice | Worst delay (ps) | Worst transition | Peak at worst (uA) | Median delay (ps) | Mean energy (fJ) | Largest peak (uA) | Peak transition |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | jimco_c52_slice | 1261 | 0000001->1000001 | 207 | 361 | 148.1 | 776 | 0000001->0111110 |
| typ_1p20V_25C | kit cells | 615 | 0011110->1011110 | 220 | 252 | 128.2 | 771 | 0000000->1111110 |
| slow_1p08V_125C | jimco_c52_slice | 2001 | 0000001->1000001 | 117 | 586 | 119.2 | 439 | 0000000->1111110 |
| slow_1p08V_125C | kit cells | 983 | 0000110->1000110 | 176 | 407 | 103.1 | 439 | 0000000->1111110 |

Our timing comes from lib/jimco_typ_1p20V_25C.lib and lib/jimco_slow_1p08V_125C.lib, written by `python -m jimco.characterise` on the netlist of `signoff extract`. The kit's areas come from its Liberty. The bench figures come from jimco/benches/slice_walk.py, run by `python -m jimco datasheet` on the extracted netlists of the slice and the kit cells.
