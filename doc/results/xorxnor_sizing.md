<!-- Written by python -m jimco.benches.sizing at commit 260fc2e with uncommitted changes; do not edit. -->
# Feedback pair of jimco_xorxnor2_1

Each row takes the extracted jimco_xorxnor2_1 of this commit and sets only its feedback NMOS (MN5, gate XN) and feedback PMOS (MP5, gate X) to the sizes given. The cascade bench (benches/xorxnor_cascade.sp) counts wrong and late levels over its walk and gives the slowest stage. The drive bench gives the lowest high on a moving input that still flips a lone cell and the largest source resistance from the supply that still flips it, in the worst of its four cases.

| NMOS W by L (um) | PMOS W by L (um) | typ_1p20V_25C errors, late | slowest stage (ps) | lowest high (V) | largest source (kohm) | slow_1p08V_125C errors, late | slowest stage (ps) | lowest high (V) | largest source (kohm) |
|---|---|---|---|---|---|---|---|---|---|
| 0.15 by 0.26 | 0.15 by 0.5 | 0, 0 | 605 | 0.65 | 79.4 | 0, 2 | 974 | 0.58 | 200 |
| 0.15 by 0.26 | 0.15 by 0.26 | 0, 0 | 624 | 0.67 | 63.1 | 0, 0 | 1000 | 0.60 | 126 |
| 0.15 by 0.26 | 0.22 by 0.26 | 0, 0 | 652 | 0.67 | 50.1 | 0, 2 | 1052 | 0.60 | 100 |
| 0.15 by 0.26 | 0.3 by 0.26 | 0, 0 | 696 | 0.70 | 50.1 | 0, 3 | 1124 | 0.63 | 79.4 |
| 0.15 by 0.26 | 0.3 by 0.13 | 0, 0 | 823 | 0.72 | 31.6 | 0, 9 | 1277 | 0.65 | 50.1 |
| 0.15 by 0.26 | 0.82 by 0.13 | 21, 2 | 1802 | 0.79 | 15.8 | 16, 39 | 2337 | 0.71 | 31.6 |
| 0.3 by 0.26 | 0.15 by 0.5 | 0, 0 | 552 | 0.65 | 79.4 | 0, 2 | 870 | 0.58 | 158 |
| 0.3 by 0.26 | 0.15 by 0.26 | 0, 0 | 566 | 0.67 | 63.1 | 0, 0 | 887 | 0.60 | 100 |
| 0.3 by 0.26 | 0.22 by 0.26 | 0, 0 | 587 | 0.67 | 50.1 | 0, 0 | 921 | 0.63 | 79.4 |
| 0.3 by 0.26 | 0.3 by 0.26 | 0, 0 | 615 | 0.70 | 39.8 | 0, 0 | 965 | 0.65 | 63.1 |
| 0.3 by 0.26 | 0.3 by 0.13 | 0, 0 | 706 | 0.74 | 25.1 | 0, 3 | 1086 | 0.67 | 39.8 |
| 0.3 by 0.26 | 0.82 by 0.13 | 37, 24 | 3569 | 0.82 | 10 | 38, 39 | 2783 | 0.76 | 19.9 |
| 0.3 by 0.13 | 0.15 by 0.5 | 0, 0 | 522 | 0.65 | 79.4 | 0, 2 | 820 | 0.58 | 158 |
| 0.3 by 0.13 | 0.15 by 0.26 | 0, 0 | 530 | 0.67 | 63.1 | 0, 0 | 828 | 0.60 | 126 |
| 0.3 by 0.13 | 0.22 by 0.26 | 0, 0 | 547 | 0.67 | 50.1 | 0, 0 | 856 | 0.63 | 100 |
| 0.3 by 0.13 | 0.3 by 0.26 | 0, 0 | 571 | 0.70 | 39.8 | 0, 0 | 893 | 0.63 | 63.1 |
| 0.3 by 0.13 | 0.3 by 0.13 | 0, 0 | 626 | 0.74 | 25.1 | 0, 0 | 964 | 0.67 | 39.8 |
| 0.3 by 0.13 | 0.82 by 0.13 | 25, 0 | 1488 | 0.82 | 10 | 25, 29 | 1824 | 0.76 | 15.8 |
| 0.64 by 0.13 | 0.15 by 0.5 | 0, 0 | 533 | 0.65 | 79.4 | 0, 2 | 829 | 0.58 | 158 |
| 0.64 by 0.13 | 0.15 by 0.26 | 0, 0 | 547 | 0.67 | 50.1 | 0, 0 | 845 | 0.60 | 100 |
| 0.64 by 0.13 | 0.22 by 0.26 | 0, 0 | 567 | 0.70 | 39.8 | 0, 0 | 879 | 0.63 | 79.4 |
| 0.64 by 0.13 | 0.3 by 0.26 | 0, 0 | 597 | 0.72 | 31.6 | 0, 0 | 925 | 0.65 | 50.1 |
| 0.64 by 0.13 | 0.3 by 0.13 | 0, 0 | 685 | 0.77 | 19.9 | 0, 0 | 1043 | 0.69 | 31.6 |
| 0.64 by 0.13 | 0.82 by 0.13 | 122, 0 | 1072 | 0.89 | 6.31 | 119, 0 | 1460 | 0.80 | 10 |

The drawn cell has MN5 at 0.64 by 0.13 um and MP5 at 0.3 by 0.26 um.
