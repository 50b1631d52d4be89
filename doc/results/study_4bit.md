<!-- Written by python -m jimco.benches.study --bits 4 --vectors 256 at commit 8325d82; do not edit. -->
# Our 4-bit columns against the kit column

Three columns run the same 256 random vectors (seed 1) with sg13g2_buf_1 on every pin, each from one supply that feeds the column and all its buffers. The cell column joins our extracted cells (jimco_xorxnor2_1, jimco_mux2_1 and jimco_xor2_1) with ideal wires. The slice column is built of the drawn jimco_c52_slice, so it carries the block's own extracted routing. The kit column is built of sg13g2_xor2_1 and sg13g2_mux2_1. Delay runs from the earliest input crossing to the latest output crossing, glitches included, over the vectors that change an output and settle right. Peak and RMS current are taken over each vector's period. Ratios and misses compare each of our columns with the kit column, and a miss is a vector whose current is not below the kit column's.

| Figure | cells, typ_1p20V_25C | slices, typ_1p20V_25C | kit, typ_1p20V_25C | cells, slow_1p08V_125C | slices, slow_1p08V_125C | kit, slow_1p08V_125C |
|---|---|---|---|---|---|---|
| Worst delay (ps) | 912.4 | 1251 | 733 | 1442 | 1986 | 1175 |
| Median delay (ps) | 699.8 | 937.2 | 523.5 | 1113 | 1494 | 840.6 |
| Peak current (uA) | 1962 | 1984 | 2045 | 1103 | 1113 | 1132 |
| RMS current (uA) | 437.3 | 488.2 | 529.8 | 244.9 | 268.1 | 295.7 |
| Energy per vector (fJ) | 439.9 | 545.9 | 472.1 | 352.9 | 437.6 | 379 |
| Wrong vectors | 0 | 0 | 0 | 0 | 0 | 0 |
| Late vectors | 0 | 0 | 0 | 0 | 0 | 0 |
| Worst delay over the kit's | 1.245 | 1.707 |  | 1.228 | 1.69 |  |
| Energy over the kit's | 0.9319 | 1.156 |  | 0.9312 | 1.155 |  |
| Peak current not below the kit's (vectors) | 65 | 69 |  | 67 | 76 |  |
| RMS current not below the kit's (vectors) | 27 | 116 |  | 27 | 118 |  |

## typ_1p20V_25C

The 10 vectors with the largest peak current of the cell column:

| Vector | Operands before | Operands after | Peak, cells (uA) | Peak, slices (uA) | Peak, kit (uA) | RMS, cells (uA) | RMS, slices (uA) | RMS, kit (uA) |
|---|---|---|---|---|---|---|---|---|
| 166 | 15 2 8 13 6 | 0 12 15 2 12 | 1962 | 1984 | 1950 | 423 | 461 | 471 |
| 86 | 3 8 2 4 2 | 14 7 12 13 12 | 1857 | 1866 | 1775 | 348 | 379 | 411 |
| 71 | 13 5 1 7 8 | 2 14 13 8 14 | 1831 | 1844 | 1919 | 405 | 462 | 424 |
| 53 | 7 5 3 13 12 | 9 8 15 10 3 | 1831 | 1839 | 1977 | 423 | 467 | 495 |
| 250 | 6 15 8 11 4 | 8 8 5 2 11 | 1830 | 1861 | 2045 | 412 | 442 | 520 |
| 136 | 6 14 12 10 8 | 8 7 7 1 5 | 1751 | 1788 | 1798 | 419 | 488 | 480 |
| 90 | 9 8 7 12 0 | 6 14 0 0 7 | 1710 | 1743 | 1962 | 419 | 460 | 492 |
| 214 | 1 3 5 7 6 | 13 8 0 8 8 | 1683 | 1700 | 1995 | 437 | 468 | 530 |
| 142 | 15 11 3 10 1 | 4 1 14 4 12 | 1665 | 1680 | 1950 | 386 | 417 | 426 |
| 16 | 7 12 11 11 14 | 8 0 12 4 6 | 1653 | 1672 | 1891 | 363 | 395 | 424 |

Slowest vector of the cell column, vector 112, stage by stage (crossing after the earliest input crossing):

| Net | Crossing (ps) |
|---|---|
| x2_2 | 6 |
| a_2 | 149 |
| c_2 | 424 |
| g_2 | 757 |
| sum_2 | 912 |

Slowest vector of the slice column, vector 145, stage by stage (crossing after the earliest input crossing):

| Net | Crossing (ps) |
|---|---|
| x1_0 | 15 |
| xslice_0.a | 252 |
| xslice_0.c | 613 |
| xslice_0.g | 1077 |
| sum_0 | 1251 |

Slowest vector of the kit column, vector 184, stage by stage (crossing after the earliest input crossing):

| Net | Crossing (ps) |
|---|---|
| x1_2 | 9 |
| a_2 | 142 |
| cout1_2 | 344 |
| f_3 | 415 |
| g_3 | 551 |
| carry_3 | 733 |

![Supply current of vector 166](study_4bit_typ_1p20V_25C.svg)

## slow_1p08V_125C

The 10 vectors with the largest peak current of the cell column:

| Vector | Operands before | Operands after | Peak, cells (uA) | Peak, slices (uA) | Peak, kit (uA) | RMS, cells (uA) | RMS, slices (uA) | RMS, kit (uA) |
|---|---|---|---|---|---|---|---|---|
| 166 | 15 2 8 13 6 | 0 12 15 2 12 | 1103 | 1113 | 1078 | 237 | 258 | 261 |
| 86 | 3 8 2 4 2 | 14 7 12 13 12 | 1045 | 1049 | 996 | 195 | 212 | 230 |
| 53 | 7 5 3 13 12 | 9 8 15 10 3 | 1031 | 1033 | 1093 | 236 | 261 | 276 |
| 250 | 6 15 8 11 4 | 8 8 5 2 11 | 1031 | 1045 | 1132 | 230 | 247 | 289 |
| 71 | 13 5 1 7 8 | 2 14 13 8 14 | 1030 | 1037 | 1066 | 225 | 255 | 235 |
| 136 | 6 14 12 10 8 | 8 7 7 1 5 | 986 | 1005 | 997 | 232 | 268 | 267 |
| 90 | 9 8 7 12 0 | 6 14 0 0 7 | 961 | 978 | 1088 | 234 | 256 | 274 |
| 214 | 1 3 5 7 6 | 13 8 0 8 8 | 946 | 955 | 1103 | 245 | 262 | 296 |
| 142 | 15 11 3 10 1 | 4 1 14 4 12 | 937 | 944 | 1075 | 215 | 232 | 238 |
| 16 | 7 12 11 11 14 | 8 0 12 4 6 | 931 | 940 | 1035 | 203 | 221 | 236 |

Slowest vector of the cell column, vector 112, stage by stage (crossing after the earliest input crossing):

| Net | Crossing (ps) |
|---|---|
| x2_2 | 8 |
| a_2 | 233 |
| c_2 | 665 |
| g_2 | 1185 |
| sum_2 | 1442 |

Slowest vector of the slice column, vector 145, stage by stage (crossing after the earliest input crossing):

| Net | Crossing (ps) |
|---|---|
| x1_0 | 24 |
| xslice_0.a | 397 |
| xslice_0.c | 968 |
| xslice_0.g | 1696 |
| sum_0 | 1986 |

Slowest vector of the kit column, vector 184, stage by stage (crossing after the earliest input crossing):

| Net | Crossing (ps) |
|---|---|
| x1_2 | 14 |
| a_2 | 223 |
| cout1_2 | 551 |
| f_3 | 664 |
| g_3 | 880 |
| carry_3 | 1175 |

![Supply current of vector 166](study_4bit_slow_1p08V_125C.svg)
