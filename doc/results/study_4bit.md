<!-- Written by python -m jimco.benches.study --bits 4 --vectors 1024 at commit 57c386a; do not edit. -->
# Our 4-bit column against the kit column

Both columns run the same 1024 random vectors (seed 1) with sg13g2_buf_1 on every pin, from one supply that feeds the column and all its buffers. Delay runs from the earliest input crossing to the latest output crossing, glitches included, over the vectors that change an output and settle right. Peak and RMS current are taken over each vector's period.

| Figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| vectors | 1024 | 1024 |
| wrong_vectors | 0 | 0 |
| late_vectors | 0 | 0 |
| worst_ps | 915.9 | 1449 |
| median_ps | 688.9 | 1099 |
| peak_ua | 2106 | 1184 |
| rms_ua | 480.5 | 266.8 |
| energy_fj | 441 | 353.1 |
| kit_wrong_vectors | 0 | 0 |
| kit_late_vectors | 0 | 0 |
| kit_worst_ps | 733 | 1175 |
| kit_median_ps | 525.3 | 846.7 |
| kit_peak_ua | 2321 | 1287 |
| kit_rms_ua | 549.3 | 306.1 |
| kit_energy_fj | 474.6 | 380.8 |
| worst_ratio | 1.25 | 1.233 |
| energy_ratio | 0.9292 | 0.9273 |
| peak_misses | 197 | 225 |
| rms_misses | 81 | 81 |

## typ_1p20V_25C

The 10 vectors with the largest peak current of our column:

| Vector | Operands before | Operands after | Peak (uA) | Kit peak (uA) | RMS (uA) | Kit RMS (uA) |
|---|---|---|---|---|---|---|
| 816 | 5 1 12 8 6 | 10 6 3 5 13 | 2106 | 2213 | 455 | 526 |
| 553 | 4 1 10 11 12 | 2 10 5 4 3 | 2069 | 2321 | 473 | 549 |
| 384 | 7 1 14 5 6 | 12 14 3 10 8 | 2053 | 2132 | 406 | 457 |
| 539 | 13 8 14 10 0 | 2 15 13 5 13 | 1977 | 1995 | 415 | 442 |
| 395 | 5 8 5 0 1 | 2 7 14 10 14 | 1956 | 1957 | 387 | 455 |
| 166 | 15 2 8 13 6 | 0 12 15 2 12 | 1956 | 1950 | 422 | 471 |
| 532 | 5 15 10 0 14 | 10 7 7 11 1 | 1942 | 2002 | 480 | 513 |
| 653 | 10 14 5 12 15 | 5 1 6 7 4 | 1890 | 2061 | 381 | 432 |
| 483 | 13 2 7 1 14 | 2 9 1 11 1 | 1860 | 1798 | 399 | 439 |
| 875 | 4 7 6 0 6 | 15 14 11 15 13 | 1859 | 1804 | 346 | 381 |

Slowest vector of our column, vector 112, stage by stage (crossing after the earliest input crossing):

| Net | Crossing (ps) |
|---|---|
| x2_2 | 6 |
| a_2 | 150 |
| c_2 | 426 |
| g_2 | 761 |
| sum_2 | 916 |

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
| 816 | 5 1 12 8 6 | 10 6 3 5 13 | 1184 | 1232 | 254 | 293 |
| 553 | 4 1 10 11 12 | 2 10 5 4 3 | 1162 | 1287 | 264 | 306 |
| 384 | 7 1 14 5 6 | 12 14 3 10 8 | 1156 | 1180 | 227 | 253 |
| 539 | 13 8 14 10 0 | 2 15 13 5 13 | 1113 | 1112 | 232 | 247 |
| 166 | 15 2 8 13 6 | 0 12 15 2 12 | 1099 | 1078 | 236 | 261 |
| 395 | 5 8 5 0 1 | 2 7 14 10 14 | 1099 | 1098 | 210 | 247 |
| 532 | 5 15 10 0 14 | 10 7 7 11 1 | 1078 | 1110 | 267 | 286 |
| 653 | 10 14 5 12 15 | 5 1 6 7 4 | 1064 | 1137 | 214 | 241 |
| 483 | 13 2 7 1 14 | 2 9 1 11 1 | 1045 | 1008 | 224 | 244 |
| 875 | 4 7 6 0 6 | 15 14 11 15 13 | 1044 | 1019 | 194 | 213 |

Slowest vector of our column, vector 145, stage by stage (crossing after the earliest input crossing):

| Net | Crossing (ps) |
|---|---|
| x1_0 | 13 |
| a_0 | 252 |
| c_0 | 662 |
| g_0 | 1193 |
| sum_0 | 1449 |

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
