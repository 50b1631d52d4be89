<!-- Written by python -m jimco datasheet from lib/jimco_*.lib, the kit's Liberty and the slice bench; do not edit. -->
# jimco_fa_slice

S = A ^ B ^ CI and CO = (A & B) | (A & CI) | (B & CI).

The slice contains a jimco_inv_1 on A and on B, a jimco_xorxnor2_1 on their outputs (P = A ^ B and its complement PN), a jimco_xor2_1 (S = P ^ CI) and a jimco_mux2_1 (CO = P ? CI : A), routed over the cells as one block. The inverters drive the XOR-XNOR's pass devices, so every pin sees only gates, and the multiplexer takes its data from A itself.

## Ports

| Pin | Direction | Edge | Capacitance, typical (fF) | Capacitance, slow (fF) | Description |
|---|---|---|---|---|---|
| A | input | top | 9.55 | 9.34 | addend |
| B | input | top | 3.67 | 3.55 | addend |
| CI | input | left | 8.15 | 7.90 | carry in |
| S | output | bottom |  |  | sum |
| CO | output | right |  |  | carry out |
| VDD | supply | | | | power |
| VSS | supply | | | | ground |
| SUB | supply | | | | NMOS body and the quiet tap line |

An input's capacitance is the geometric mean of its least and most charge over swing over all of its side states, at 18.6 ps and 1 fF on every output.

SUB carries the NMOS body on a tap line of its own, apart from VSS, so that the body stays quiet while the cells switch. It must be tied to 0 V.

## Size

| | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| jimco_fa_slice | 13.92 | 5.04 | 70.157 |
| 2 x sg13g2_xor2_1 + sg13g2_mux2_1 | 12.48 | 3.78 | 47.174 |

The kit's width is its summed Liberty area over its row height.

## Timing

Delay and transition are the slowest arc from the input to the output, over the when conditions.

| Corner | Arc | Delay rise/fall (ps) at 174 ps, 39 fF | Delay rise/fall (ps) at 640.8 ps, 108 fF | Transition rise/fall (ps) at 174 ps, 39 fF | Transition rise/fall (ps) at 640.8 ps, 108 fF |
|---|---|---|---|---|---|
| typ_1p20V_25C | A to S | 734/616 | 1423/1102 | 462/283 | 1211/711 |
| typ_1p20V_25C | B to S | 719/597 | 1402/1076 | 462/283 | 1211/711 |
| typ_1p20V_25C | CI to S | 428/287 | 1121/783 | 463/273 | 1211/712 |
| typ_1p20V_25C | A to CO | 480/453 | 881/760 | 275/150 | 616/389 |
| typ_1p20V_25C | B to CO | 575/464 | 982/764 | 224/150 | 597/389 |
| typ_1p20V_25C | CI to CO | 282/268 | 636/544 | 224/151 | 598/390 |
| slow_1p08V_125C | A to S | 1130/951 | 2153/1683 | 718/463 | 1882/1174 |
| slow_1p08V_125C | B to S | 1108/922 | 2133/1655 | 718/464 | 1882/1174 |
| slow_1p08V_125C | CI to S | 652/440 | 1641/1166 | 720/452 | 1882/1172 |
| slow_1p08V_125C | A to CO | 729/703 | 1311/1164 | 424/248 | 944/645 |
| slow_1p08V_125C | B to CO | 879/720 | 1465/1184 | 347/246 | 923/645 |
| slow_1p08V_125C | CI to CO | 422/408 | 963/842 | 346/249 | 923/646 |

Maximum load: S 300 fF, CO 300 fF.

## Bench against the kit

The bench steps the slice through a fixed walk that takes each of the 56 ordered pairs of distinct (A, B, CI) vectors exactly once. Every pin goes through a sg13g2_buf_1, ideal 50 ps steps drive the input buffers, and one supply feeds the slice and all buffers, so energy and current include the buffers. The vector period is 1.5 ns at typ_1p20V_25C and 2.5 ns at slow_1p08V_125C.

Delay runs from the earliest input pin crossing half the supply to the last crossing of the latest output that changed. The 12 transitions that change no output are not timed. Energy is what the supply gives over the transition's period, as the mean over the walk. The peak current is the largest in one period, given for the worst transition's period and as the largest of the walk. Transitions are written as A B CI before and after. Every output settled to the golden model's level and was quiet in the last 500 ps of every period.

The kit figures come from the same bench with two sg13g2_xor2_1 (P = A ^ B and S = P ^ CI) and one sg13g2_mux2_1 (CO = P ? CI : A) in place of the slice. The kit cells are joined by ideal wires while our slice carries its own extracted routing, which favours the kit.

| Corner | Slice | Worst delay (ps) | Worst transition | Peak at worst (uA) | Median delay (ps) | Mean energy (fJ) | Largest peak (uA) | Peak transition |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | jimco_fa_slice | 401 | 110->010 | 229 | 173 | 67.3 | 434 | 101->010 |
| typ_1p20V_25C | kit cells | 273 | 111->100 | 276 | 132 | 53.4 | 448 | 111->000 |
| slow_1p08V_125C | jimco_fa_slice | 643 | 110->010 | 128 | 284 | 54.2 | 237 | 101->010 |
| slow_1p08V_125C | kit cells | 437 | 111->100 | 150 | 214 | 42.8 | 244 | 111->000 |

Our timing comes from lib/jimco_typ_1p20V_25C.lib and lib/jimco_slow_1p08V_125C.lib, written by `python -m jimco.characterise` on the netlist of `signoff extract`. The kit's areas come from its Liberty. The bench figures come from jimco/benches/slice_walk.py, run by `python -m jimco datasheet` on the extracted netlists of the slice and the kit cells.
