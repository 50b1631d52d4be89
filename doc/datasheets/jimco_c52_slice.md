<!-- Written by python -m jimco datasheet from lib/jimco_*.lib, the kit's Liberty and the slice bench; do not edit. -->
# jimco_c52_slice

sum = x1 ^ x2 ^ x3 ^ x4 ^ x5 ^ cin1 ^ cin2, carry = (x1 ^ x2 ^ x3 ^ x4 ^ x5 ^ cin1) ? cin2 : x5, cout1 = (x1 ^ x2) ? x3 : x1 and cout2 = (x1 ^ x2 ^ x3 ^ x4) ? cin1 : x4.

The slice contains five XOR-XNOR cells for the XOR tree (A = x1 ^ x2, B = x3 ^ x4, C = A ^ B, F = x5 ^ cin1 and G = C ^ F), a jimco_xor2_1 (sum = G ^ cin2) and three jimco_mux2_1 (cout1 = A ? x3 : x1, cout2 = C ? cin1 : x4 and carry = G ? cin2 : x5), routed over the cells as one block. A, B, C and F are jimco_xorxnor2_2, whose restoring pair drives the next XOR-XNOR, and G is jimco_xorxnor2_1.

Each input that reaches a pass device (x1 to x5 and cin1) enters through a jimco_inv_0 inside the slice, and the XOR tree takes the inverted inputs, whose XORs are those of the inputs. The muxes take their data from the pins themselves, so a pin sees the inverter's gate and mux data gates, whose charge hardly moves with the other inputs. cin2 reaches only gates and has no stage.

cout1 and cout2 leave on the right edge on the tracks on which cin1 and cin2 enter, so slices abut into a column. cout1 depends on x1 to x3 alone and cout2 does not depend on cin2, so a carry that enters on cin1 goes no further than the sum and carry of the next higher bit.

## Ports

| Pin | Direction | Edge | Capacitance, typical (fF) | Capacitance, slow (fF) | Description |
|---|---|---|---|---|---|
| x1 | input | top | 7.31 | 7.18 | operand bit |
| x2 | input | top | 2.19 | 2.15 | operand bit |
| x3 | input | top | 9.08 | 8.95 | operand bit |
| x4 | input | top | 7.59 | 7.46 | operand bit |
| x5 | input | top | 6.77 | 6.64 | operand bit |
| cin1 | input | left | 6.51 | 6.38 | carry in, from cout1 of the next lower bit |
| cin2 | input | left | 8.06 | 7.81 | carry in, from cout2 of the next lower bit |
| sum | output | bottom |  |  | sum |
| carry | output | bottom |  |  | carry to the next higher bit |
| cout1 | output | right |  |  | carry out to cin1 of the next higher bit |
| cout2 | output | right |  |  | carry out to cin2 of the next higher bit |
| VDD | supply | | | | power |
| VSS | supply | | | | ground |
| SUB | supply | | | | NMOS body and the quiet tap line |

An input's capacitance is the geometric mean of its least and most charge over swing over all of its side states, at 18.6 ps and 1 fF on every output.

SUB carries the NMOS body on a tap line of its own, apart from VSS, so that the body stays quiet while the cells switch. It must be tied to 0 V.

## Size

| | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| jimco_c52_slice | 46.56 | 5.04 | 234.662 |
| 6 x sg13g2_xor2_1 + 3 x sg13g2_mux2_1 | 37.44 | 3.78 | 141.523 |

The kit's width is its summed Liberty area over its row height.

## Timing

Delay and transition are the slowest arc from the input to the output, over the when conditions.

| Corner | Arc | Delay rise/fall (ps) at 174 ps, 39 fF | Delay rise/fall (ps) at 640.8 ps, 108 fF | Transition rise/fall (ps) at 174 ps, 39 fF | Transition rise/fall (ps) at 640.8 ps, 108 fF |
|---|---|---|---|---|---|
| typ_1p20V_25C | x1 to sum | 1630/1508 | 2352/2040 | 460/304 | 1210/719 |
| typ_1p20V_25C | x2 to sum | 1607/1489 | 2320/2020 | 460/299 | 1210/716 |
| typ_1p20V_25C | x3 to sum | 1556/1470 | 2278/1998 | 460/304 | 1210/720 |
| typ_1p20V_25C | x4 to sum | 1535/1452 | 2259/1983 | 460/299 | 1210/716 |
| typ_1p20V_25C | x5 to sum | 1289/1200 | 2012/1729 | 460/304 | 1210/720 |
| typ_1p20V_25C | cin1 to sum | 1254/1165 | 1967/1684 | 460/304 | 1210/719 |
| typ_1p20V_25C | cin2 to sum | 427/290 | 1121/784 | 463/276 | 1211/713 |
| typ_1p20V_25C | x1 to carry | 1461/1318 | 1918/1682 | 226/151 | 599/389 |
| typ_1p20V_25C | x2 to carry | 1445/1294 | 1898/1651 | 226/151 | 599/389 |
| typ_1p20V_25C | x3 to carry | 1423/1244 | 1870/1609 | 226/151 | 599/389 |
| typ_1p20V_25C | x4 to carry | 1408/1223 | 1861/1590 | 226/151 | 599/389 |
| typ_1p20V_25C | x5 to carry | 915/937 | 1357/1303 | 226/151 | 616/391 |
| typ_1p20V_25C | cin1 to carry | 1118/907 | 1556/1275 | 226/151 | 599/389 |
| typ_1p20V_25C | cin2 to carry | 284/270 | 638/546 | 225/152 | 599/391 |
| typ_1p20V_25C | x1 to cout1 | 552/768 | 962/1136 | 224/152 | 601/391 |
| typ_1p20V_25C | x2 to cout1 | 652/745 | 1090/1104 | 225/152 | 599/389 |
| typ_1p20V_25C | x3 to cout1 | 282/266 | 635/543 | 224/151 | 598/391 |
| typ_1p20V_25C | x1 to cout2 | 1125/1130 | 1574/1510 | 238/161 | 612/399 |
| typ_1p20V_25C | x2 to cout2 | 1102/1117 | 1542/1489 | 238/161 | 612/399 |
| typ_1p20V_25C | x3 to cout2 | 1052/1036 | 1500/1402 | 238/161 | 612/399 |
| typ_1p20V_25C | x4 to cout2 | 822/1078 | 1227/1450 | 240/159 | 615/400 |
| typ_1p20V_25C | cin1 to cout2 | 291/274 | 645/551 | 237/159 | 611/399 |
| slow_1p08V_125C | x1 to sum | 2644/2452 | 3701/3232 | 715/487 | 1881/1181 |
| slow_1p08V_125C | x2 to sum | 2605/2433 | 3659/3208 | 715/487 | 1881/1181 |
| slow_1p08V_125C | x3 to sum | 2520/2391 | 3578/3170 | 715/495 | 1881/1186 |
| slow_1p08V_125C | x4 to sum | 2483/2373 | 3542/3147 | 715/487 | 1881/1182 |
| slow_1p08V_125C | x5 to sum | 2092/1957 | 3150/2736 | 715/495 | 1881/1186 |
| slow_1p08V_125C | cin1 to sum | 2033/1899 | 3089/2674 | 715/495 | 1881/1186 |
| slow_1p08V_125C | cin2 to sum | 651/445 | 1640/1170 | 719/456 | 1881/1174 |
| slow_1p08V_125C | x1 to carry | 2373/2166 | 3000/2679 | 350/250 | 926/647 |
| slow_1p08V_125C | x2 to carry | 2354/2127 | 2975/2637 | 350/250 | 926/647 |
| slow_1p08V_125C | x3 to carry | 2307/2044 | 2929/2556 | 350/250 | 926/647 |
| slow_1p08V_125C | x4 to carry | 2294/2007 | 2915/2521 | 350/250 | 926/647 |
| slow_1p08V_125C | x5 to carry | 1470/1543 | 2088/2057 | 350/250 | 947/647 |
| slow_1p08V_125C | cin1 to carry | 1815/1462 | 2433/1975 | 350/250 | 926/647 |
| slow_1p08V_125C | cin2 to carry | 425/412 | 966/844 | 349/251 | 926/647 |
| slow_1p08V_125C | x1 to cout1 | 866/1260 | 1468/1777 | 347/252 | 931/647 |
| slow_1p08V_125C | x2 to cout1 | 1015/1221 | 1630/1735 | 348/252 | 925/647 |
| slow_1p08V_125C | x3 to cout1 | 422/406 | 962/839 | 348/249 | 924/647 |
| slow_1p08V_125C | x1 to cout2 | 1832/1854 | 2457/2375 | 368/266 | 946/662 |
| slow_1p08V_125C | x2 to cout2 | 1793/1834 | 2415/2350 | 368/266 | 946/663 |
| slow_1p08V_125C | x3 to cout2 | 1711/1709 | 2333/2224 | 368/266 | 946/662 |
| slow_1p08V_125C | x4 to cout2 | 1313/1771 | 1915/2286 | 371/264 | 951/661 |
| slow_1p08V_125C | cin1 to cout2 | 436/420 | 978/853 | 367/263 | 944/662 |

Maximum load: sum 300 fF, carry 300 fF, cout1 300 fF, cout2 300 fF.

## Bench against the kit

The bench steps the slice through a fixed walk of 415 transitions from 0000000. The first 128 go to random vectors (seed 52), each to a vector other than the one before. The rest flip x1 or x2 alone from every vector, once each way. They are taken in groups with the other five inputs fixed, and a single flip of one of those five moves the walk on to the next group. x1 and x2 reach the outputs through A, which also drives the select of the cout1 multiplexer, and in a trial on the flips of x1 to x4 with x5, cin1 and cin2 low theirs were the slowest in our slice and in the kit's. Every pin goes through a sg13g2_buf_1, ideal 50 ps steps drive the input buffers, and one supply feeds the slice and all buffers, so energy and current include the buffers. The vector period is 3 ns at typ_1p20V_25C and 4.5 ns at slow_1p08V_125C.

Delay runs from the earliest input pin crossing half the supply to the last crossing of the latest output that changed. The 15 transitions that change no output are not timed. Energy is what the supply gives over the transition's period, as the mean over the first 128 transitions. The median delay is taken over the same transitions, because the flips that follow move one input at a time. The peak current is the largest in one period, given for the worst transition's period and as the largest of the walk. Transitions are written as x1 x2 x3 x4 x5 cin1 cin2 before and after. Every output settled to the golden model's level and was quiet in the last 500 ps of every period.

The kit figures come from the same bench with six sg13g2_xor2_1 (A, B, C, F and G of the tree and sum = G ^ cin2) and three sg13g2_mux2_1 (cout1, cout2 and carry, selected by A, C and G) in place of the slice. The kit cells are joined by ideal wires while our slice carries its own extracted routing, which favours the kit.

| Corner | Slice | Worst delay (ps) | Worst transition | Peak at worst (uA) | Median delay (ps) | Mean energy (fJ) | Largest peak (uA) | Peak transition |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | jimco_c52_slice | 1297 | 1010001->0010001 | 222 | 589 | 158.1 | 740 | 0000000->1111110 |
| typ_1p20V_25C | kit cells | 615 | 0011110->1011110 | 220 | 252 | 128.2 | 771 | 0000000->1111110 |
| slow_1p08V_125C | jimco_c52_slice | 2160 | 1010001->0010001 | 125 | 973 | 127.5 | 414 | 0000000->1111110 |
| slow_1p08V_125C | kit cells | 983 | 0000110->1000110 | 176 | 407 | 103.1 | 439 | 0000000->1111110 |

Our timing comes from lib/jimco_typ_1p20V_25C.lib and lib/jimco_slow_1p08V_125C.lib, written by `python -m jimco.characterise` on the netlist of `signoff extract`. The kit's areas come from its Liberty. The bench figures come from jimco/benches/slice_walk.py, run by `python -m jimco datasheet` on the extracted netlists of the slice and the kit cells.
