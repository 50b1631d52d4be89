<!-- Written by python -m jimco.benches.slice_sizing at commit fd453dc; do not edit. -->
# Sizing the (5:2) slice

Each design point is a schematic netlist of jimco_c52_slice with the drawn slice's extracted wiring, written by jimco/benches/slice_netlist.py. It runs as a 4-bit column against the kit column on the CI's 32 vectors (seed 1) at both corners, as c52_vs_kit does. Each input's charge over swing is taken in all 64 of its side states at the characteriser's lightest point, and each XOR-XNOR output's load is the upper ends of its driven pins' capacitance ranges, from lone-cell runs of the point's cells as the characteriser would write them, plus the drawn slice's routing on that net. A point fits when it is right at both corners, its inputs' charge stays within a factor of 1.6 from least to most, and no load passes its driver's max_capacitance (23.4 fF for an unrestored XOR-XNOR, 300 fF behind a restoring pair). Fitting points are ranked by fewest peak and RMS misses at both corners, then by the lowest worst delay ratio, and the best three run the cascade bench at ss and sf with 30 mismatch samples each.

## Design points

| Point | Restored stages | Sizes that differ from the drawn (W/L, um) |
|---|---|---|
| drawn | none | drawn |
| restore_c | C | drawn |
| restore_ab | A B | drawn |
| restore_abcf | A B C F | drawn |
| abcf_small | A B C F | A restore_n 0.3/0.13; A restore_p 0.45/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13 |
| abcf_pass66_small_weak | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.42/0.13; A pass_p 0.54/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.42/0.13; A stack_p 0.54/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.42/0.13; B pass_p 0.54/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.42/0.13; B stack_p 0.54/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.42/0.13; C pass_p 0.54/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.42/0.13; C stack_p 0.54/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.42/0.13; F pass_p 0.54/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.42/0.13; F stack_p 0.54/0.13 |
| abcf_pass47_small | A B C F | A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| abcf_pass47_small_weak | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| abcf_pass47_tiny_weak | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.15/0.13; A restore_p 0.22/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.15/0.13; B restore_p 0.22/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.15/0.13; C restore_p 0.22/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.15/0.13; F restore_p 0.22/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| abcf_pass30_small_weak | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.19/0.13; A pass_p 0.25/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.19/0.13; A stack_p 0.25/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.19/0.13; B pass_p 0.25/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.19/0.13; B stack_p 0.25/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.19/0.13; C pass_p 0.25/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.19/0.13; C stack_p 0.25/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.19/0.13; F pass_p 0.25/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.19/0.13; F stack_p 0.25/0.13 |
| abcf_pass30_tiny_weak | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.19/0.13; A pass_p 0.25/0.13; A restore_n 0.15/0.13; A restore_p 0.22/0.13; A stack_n 0.19/0.13; A stack_p 0.25/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.19/0.13; B pass_p 0.25/0.13; B restore_n 0.15/0.13; B restore_p 0.22/0.13; B stack_n 0.19/0.13; B stack_p 0.25/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.19/0.13; C pass_p 0.25/0.13; C restore_n 0.15/0.13; C restore_p 0.22/0.13; C stack_n 0.19/0.13; C stack_p 0.25/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.19/0.13; F pass_p 0.25/0.13; F restore_n 0.15/0.13; F restore_p 0.22/0.13; F stack_n 0.19/0.13; F stack_p 0.25/0.13 |
| all_pass47_small_weak | A B C F G | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13; G feedback_n 0.3/0.26; G feedback_p 0.15/0.26; G pass_n 0.3/0.13; G pass_p 0.39/0.13; G restore_n 0.3/0.13; G restore_p 0.45/0.13; G stack_n 0.3/0.13; G stack_p 0.39/0.13 |
| abcf_first47_small_weak | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C restore_n 0.3/0.13; C restore_p 0.45/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| abcf_pass47_small_weak_mux15 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13; carry out_n 0.96/0.13; carry out_p 1.23/0.13; cout1 out_n 0.96/0.13; cout1 out_p 1.23/0.13; cout2 out_n 0.96/0.13; cout2 out_p 1.23/0.13 |
| abcf_pass47_small_weak_drive15 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13; carry out_n 0.96/0.13; carry out_p 1.23/0.13; cout1 out_n 0.96/0.13; cout1 out_p 1.23/0.13; cout2 out_n 0.96/0.13; cout2 out_p 1.23/0.13; sum aoi_n 0.96/0.13; sum aoi_p 1.23/0.13 |

## Figures

| Point | Corner | Wrong | Late | Delay over kit | Energy over kit | Peak misses | RMS misses | Widest input spread | Heaviest load over limit |
|---|---|---|---|---|---|---|---|---|---|
| drawn | typ_1p20V_25C | 0 | 0 | 1.846 | 1.152 | 13 | 16 | x1 11.5 to 73.6 fF (6.39) | A 46.7 of 23.4 fF |
| drawn | slow_1p08V_125C | 0 | 0 | 1.856 | 1.153 | 13 | 15 | x1 11.1 to 73.0 fF (6.56) | A 46.5 of 23.4 fF |
| restore_c | typ_1p20V_25C | 0 | 0 | 1.731 | 1.170 | 13 | 21 | x1 11.5 to 43.2 fF (3.75) | F 40.5 of 23.4 fF |
| restore_c | slow_1p08V_125C | 0 | 0 | 1.748 | 1.168 | 13 | 20 | x1 11.1 to 42.9 fF (3.85) | F 40.4 of 23.4 fF |
| restore_ab | typ_1p20V_25C | 0 | 0 | 1.530 | 1.181 | 23 | 24 | x5 11.8 to 39.7 fF (3.35) | C 44.0 of 23.4 fF |
| restore_ab | slow_1p08V_125C | 0 | 0 | 1.557 | 1.181 | 19 | 23 | x5 11.3 to 39.2 fF (3.45) | C 43.8 of 23.4 fF |
| restore_abcf | typ_1p20V_25C | 0 | 0 | 1.202 | 1.234 | 26 | 31 | x5 10.5 to 21.0 fF (2.00) | G 11.5 of 23.4 fF |
| restore_abcf | slow_1p08V_125C | 0 | 0 | 1.230 | 1.234 | 24 | 31 | x5 10.2 to 20.6 fF (2.03) | G 11.3 of 23.4 fF |
| abcf_small | typ_1p20V_25C | 0 | 0 | 1.661 | 1.227 | 17 | 23 | x5 10.2 to 19.9 fF (1.94) | G 11.5 of 23.4 fF |
| abcf_small | slow_1p08V_125C | 0 | 0 | 1.734 | 1.229 | 16 | 21 | x5 10.0 to 19.6 fF (1.97) | G 11.3 of 23.4 fF |
| abcf_pass66_small_weak | typ_1p20V_25C | 0 | 0 | 1.650 | 1.134 | 15 | 16 | x5 8.6 to 17.7 fF (2.05) | G 11.5 of 23.4 fF |
| abcf_pass66_small_weak | slow_1p08V_125C | 0 | 0 | 1.729 | 1.136 | 13 | 13 | x5 8.4 to 17.4 fF (2.07) | G 11.3 of 23.4 fF |
| abcf_pass47_small | typ_1p20V_25C | 0 | 0 | 1.715 | 1.150 | 14 | 15 | x5 8.0 to 17.6 fF (2.20) | G 11.5 of 23.4 fF |
| abcf_pass47_small | slow_1p08V_125C | 0 | 0 | 1.794 | 1.155 | 13 | 13 | x5 7.8 to 17.4 fF (2.23) | G 11.3 of 23.4 fF |
| abcf_pass47_small_weak | typ_1p20V_25C | 0 | 0 | 1.658 | 1.108 | 14 | 11 | x5 7.9 to 16.9 fF (2.15) | G 11.5 of 23.4 fF |
| abcf_pass47_small_weak | slow_1p08V_125C | 0 | 0 | 1.741 | 1.111 | 13 | 11 | x5 7.6 to 16.6 fF (2.17) | G 11.3 of 23.4 fF |
| abcf_pass47_tiny_weak | typ_1p20V_25C | 0 | 0 | 2.435 | 1.123 | 13 | 4 | x5 7.7 to 16.3 fF (2.12) | G 11.5 of 23.4 fF |
| abcf_pass47_tiny_weak | slow_1p08V_125C | 0 | 0 | 2.594 | 1.123 | 13 | 2 | x5 7.5 to 16.1 fF (2.13) | G 11.3 of 23.4 fF |
| abcf_pass30_small_weak | typ_1p20V_25C | 0 | 0 | 1.676 | 1.084 | 13 | 5 | x5 7.1 to 16.2 fF (2.27) | G 11.5 of 23.4 fF |
| abcf_pass30_small_weak | slow_1p08V_125C | 0 | 0 | 1.753 | 1.086 | 12 | 3 | x5 6.9 to 15.9 fF (2.30) | G 11.3 of 23.4 fF |
| abcf_pass30_tiny_weak | typ_1p20V_25C | 0 | 0 | 2.432 | 1.087 | 13 | 1 | x5 7.0 to 15.6 fF (2.23) | G 11.5 of 23.4 fF |
| abcf_pass30_tiny_weak | slow_1p08V_125C | 0 | 0 | 2.599 | 1.090 | 13 | 1 | x5 6.8 to 15.3 fF (2.25) | G 11.3 of 23.4 fF |
| all_pass47_small_weak | typ_1p20V_25C | 0 | 0 | 1.424 | 1.121 | 14 | 13 | x5 7.9 to 16.9 fF (2.15) | A 17.5 of 300.0 fF |
| all_pass47_small_weak | slow_1p08V_125C | 0 | 0 | 1.538 | 1.126 | 12 | 11 | x5 7.6 to 16.6 fF (2.17) | A 17.3 of 300.0 fF |
| abcf_first47_small_weak | typ_1p20V_25C | 0 | 0 | 1.666 | 1.131 | 14 | 12 | x5 7.8 to 16.9 fF (2.15) | G 11.5 of 23.4 fF |
| abcf_first47_small_weak | slow_1p08V_125C | 0 | 0 | 1.750 | 1.135 | 13 | 12 | x5 7.6 to 16.6 fF (2.17) | G 11.3 of 23.4 fF |
| abcf_pass47_small_weak_mux15 | typ_1p20V_25C | 0 | 0 | 1.658 | 1.133 | 16 | 14 | x5 7.9 to 16.9 fF (2.15) | G 11.5 of 23.4 fF |
| abcf_pass47_small_weak_mux15 | slow_1p08V_125C | 0 | 0 | 1.740 | 1.135 | 13 | 12 | x5 7.6 to 16.6 fF (2.17) | G 11.3 of 23.4 fF |
| abcf_pass47_small_weak_drive15 | typ_1p20V_25C | 0 | 0 | 1.674 | 1.150 | 16 | 15 | x5 7.8 to 16.9 fF (2.15) | G 12.6 of 23.4 fF |
| abcf_pass47_small_weak_drive15 | slow_1p08V_125C | 0 | 0 | 1.756 | 1.153 | 13 | 12 | x5 7.6 to 16.6 fF (2.17) | G 12.3 of 23.4 fF |

## Rules and ranking

| Point | Right | Widest spread | Heaviest load over limit | Noise misses | Worst delay ratio | Fits |
|---|---|---|---|---|---|---|
| drawn | yes | 6.56 | 2.00 | 57 | 1.856 | no |
| restore_c | yes | 3.85 | 1.73 | 67 | 1.748 | no |
| restore_ab | yes | 3.45 | 1.88 | 89 | 1.557 | no |
| restore_abcf | yes | 2.03 | 0.49 | 112 | 1.230 | no |
| abcf_small | yes | 1.97 | 0.49 | 77 | 1.734 | no |
| abcf_pass66_small_weak | yes | 2.07 | 0.49 | 57 | 1.729 | no |
| abcf_pass47_small | yes | 2.23 | 0.49 | 55 | 1.794 | no |
| abcf_pass47_small_weak | yes | 2.17 | 0.49 | 49 | 1.741 | no |
| abcf_pass47_tiny_weak | yes | 2.13 | 0.49 | 32 | 2.594 | no |
| abcf_pass30_small_weak | yes | 2.30 | 0.49 | 33 | 1.753 | no |
| abcf_pass30_tiny_weak | yes | 2.25 | 0.49 | 28 | 2.599 | no |
| all_pass47_small_weak | yes | 2.17 | 0.06 | 50 | 1.538 | no |
| abcf_first47_small_weak | yes | 2.17 | 0.49 | 51 | 1.750 | no |
| abcf_pass47_small_weak_mux15 | yes | 2.17 | 0.49 | 55 | 1.740 | no |
| abcf_pass47_small_weak_drive15 | yes | 2.17 | 0.54 | 56 | 1.756 | no |

## Mismatch

No point fits, so no point ran the mismatch samples.

## Choice

No design point is right at both corners and inside the three rules, so none is chosen. The table above gives what each point missed.

![Worst delay ratio against peak misses](slice_sizing.svg)
