<!-- Written by python -m jimco.benches.study --bits 4 --vectors 1024 at commit ce65e0a; do not edit. -->
# Our 4-bit column against the kit column

Both columns run the same 1024 random vectors (seed 1) with sg13g2_buf_1 on every pin, from one supply that feeds the column and all its buffers. Delay runs from the earliest input crossing to the latest output crossing, glitches included, over the vectors that change an output and settle right. Peak and RMS current are taken over each vector's period.

| Figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| vectors | 1024 | 1024 |
| wrong_vectors | 0 | 0 |
| late_vectors | 0 | 0 |
| worst_ps | 912.4 | 1442 |
| median_ps | 688.8 | 1095 |
| peak_ua | 2113 | 1189 |
| rms_ua | 481.2 | 267.4 |
| energy_fj | 443.6 | 355.6 |
| kit_wrong_vectors | 0 | 0 |
| kit_late_vectors | 0 | 0 |
| kit_worst_ps | 733 | 1175 |
| kit_median_ps | 525 | 846.8 |
| kit_peak_ua | 2322 | 1287 |
| kit_rms_ua | 549.3 | 306.1 |
| kit_energy_fj | 474.6 | 380.8 |
| worst_ratio | 1.245 | 1.228 |
| energy_ratio | 0.9345 | 0.9338 |
| peak_misses | 202 | 233 |
| rms_misses | 84 | 84 |

## typ_1p20V_25C

The 10 vectors with the largest peak current of our column:

| Vector | Operands before | Operands after | Peak (uA) | Kit peak (uA) | RMS (uA) | Kit RMS (uA) |
|---|---|---|---|---|---|---|
| 816 | 5 1 12 8 6 | 10 6 3 5 13 | 2113 | 2214 | 457 | 526 |
| 553 | 4 1 10 11 12 | 2 10 5 4 3 | 2078 | 2322 | 475 | 549 |
| 384 | 7 1 14 5 6 | 12 14 3 10 8 | 2060 | 2132 | 408 | 457 |
| 539 | 13 8 14 10 0 | 2 15 13 5 13 | 1982 | 1995 | 416 | 442 |
| 166 | 15 2 8 13 6 | 0 12 15 2 12 | 1960 | 1950 | 423 | 471 |
| 395 | 5 8 5 0 1 | 2 7 14 10 14 | 1959 | 1957 | 391 | 455 |
| 532 | 5 15 10 0 14 | 10 7 7 11 1 | 1912 | 2002 | 481 | 513 |
| 653 | 10 14 5 12 15 | 5 1 6 7 4 | 1897 | 2061 | 383 | 432 |
| 483 | 13 2 7 1 14 | 2 9 1 11 1 | 1867 | 1798 | 401 | 439 |
| 875 | 4 7 6 0 6 | 15 14 11 15 13 | 1862 | 1804 | 349 | 381 |

Slowest vector of our column, vector 112, stage by stage (crossing after the earliest input crossing):

| Net | Crossing (ps) |
|---|---|
| x2_2 | 6 |
| a_2 | 149 |
| c_2 | 424 |
| g_2 | 757 |
| sum_2 | 912 |

Slowest vector of the kit column, vector 184, stage by stage (crossing after the earliest input crossing):

| Net | Crossing (ps) |
|---|---|
| x1_2 | 9 |
| a_2 | 142 |
| cout1_2 | 344 |
| f_3 | 415 |
| g_3 | 551 |
| carry_3 | 733 |

![Supply current of vector 816](study_4bit_typ_1p20V_25C.svg)

## slow_1p08V_125C

The 10 vectors with the largest peak current of our column:

| Vector | Operands before | Operands after | Peak (uA) | Kit peak (uA) | RMS (uA) | Kit RMS (uA) |
|---|---|---|---|---|---|---|
| 816 | 5 1 12 8 6 | 10 6 3 5 13 | 1189 | 1232 | 255 | 293 |
| 553 | 4 1 10 11 12 | 2 10 5 4 3 | 1167 | 1287 | 265 | 306 |
| 384 | 7 1 14 5 6 | 12 14 3 10 8 | 1160 | 1180 | 228 | 253 |
| 539 | 13 8 14 10 0 | 2 15 13 5 13 | 1116 | 1112 | 233 | 247 |
| 166 | 15 2 8 13 6 | 0 12 15 2 12 | 1103 | 1078 | 237 | 261 |
| 395 | 5 8 5 0 1 | 2 7 14 10 14 | 1101 | 1098 | 212 | 247 |
| 653 | 10 14 5 12 15 | 5 1 6 7 4 | 1068 | 1137 | 215 | 241 |
| 532 | 5 15 10 0 14 | 10 7 7 11 1 | 1056 | 1110 | 267 | 286 |
| 347 | 14 4 4 5 2 | 8 7 11 10 5 | 1048 | 1058 | 229 | 244 |
| 483 | 13 2 7 1 14 | 2 9 1 11 1 | 1048 | 1009 | 225 | 244 |

Slowest vector of our column, vector 112, stage by stage (crossing after the earliest input crossing):

| Net | Crossing (ps) |
|---|---|
| x2_2 | 8 |
| a_2 | 233 |
| c_2 | 665 |
| g_2 | 1185 |
| sum_2 | 1442 |

Slowest vector of the kit column, vector 184, stage by stage (crossing after the earliest input crossing):

| Net | Crossing (ps) |
|---|---|
| x1_2 | 14 |
| a_2 | 223 |
| cout1_2 | 551 |
| f_3 | 664 |
| g_3 | 880 |
| carry_3 | 1175 |

![Supply current of vector 816](study_4bit_slow_1p08V_125C.svg)
