<!-- Written by python -m jimco.benches.slice_sizing at commit a3fbabc; do not edit. -->
# Sizing the (5:2) slice

Each design point is a schematic netlist of jimco_c52_slice, written by jimco/benches/slice_netlist.py, with an input stage: an inverter cell between each staged input and the XOR-XNOR pins it reaches, while the muxes keep their data pins on the slice input. Every point names a cell order, which jimco/benches/slice_orders.py draws with the stage's inverter cells in place and `signoff extract` extracts; the netlist takes that extraction's wiring and its input stages as extracted. It runs as a 4-bit column against the kit column on the CI's 32 vectors (seed 1) at both corners, as c52_vs_kit does, so the inverters' charge is part of the measured supply. Each input's charge over swing is taken in all 64 of its side states at the characteriser's lightest point, and each XOR-XNOR output's load is the upper ends of its driven pins' capacitance ranges, from lone-cell runs of the point's cells as the characteriser would write them, plus its order's routing on that net. A point fits when it is right at both corners, its inputs' charge stays within a factor of 1.6 from least to most, and no load passes its driver's max_capacitance (23.4 fF for an unrestored XOR-XNOR, 300 fF behind a restoring pair). Fitting points are ranked by fewest peak and RMS misses at both corners, then by the lowest worst delay ratio, and the best three run the cascade bench at ss and sf with 30 mismatch samples each. A point whose netlists, vectors and corners match a result kept by an earlier run of the study, and a mismatch run whose cells and bench match kept samples, are read from what was kept and not run again.

## Design points

| Point | Order | Input stage | Restored stages | Sizes that differ from the drawn (W/L, um) |
|---|---|---|---|---|
| drawn_all_inv_0_abcf_pass47_small_weak | drawn | jimco_inv_0 on x1 x2 x3 x4 x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| drawn_f_inv_0_abcf_pass47_small_weak | drawn | jimco_inv_0 on x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| tree_all_inv_0_abcf_pass47_small_weak | tree | jimco_inv_0 on x1 x2 x3 x4 x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| tree_f_inv_0_abcf_pass47_small_weak | tree | jimco_inv_0 on x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| ends_all_inv_0_abcf_pass47_small_weak | ends | jimco_inv_0 on x1 x2 x3 x4 x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| ends_f_inv_0_abcf_pass47_small_weak | ends | jimco_inv_0 on x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| drawn_all_inv_0_abcf | drawn | jimco_inv_0 on x1 x2 x3 x4 x5 cin1 | A B C F | drawn |
| drawn_all_inv_0_abcf_small | drawn | jimco_inv_0 on x1 x2 x3 x4 x5 cin1 | A B C F | A restore_n 0.3/0.13; A restore_p 0.45/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13 |
| drawn_all_inv_0_abcf_pass66_small_weak | drawn | jimco_inv_0 on x1 x2 x3 x4 x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.42/0.13; A pass_p 0.54/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.42/0.13; A stack_p 0.54/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.42/0.13; B pass_p 0.54/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.42/0.13; B stack_p 0.54/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.42/0.13; C pass_p 0.54/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.42/0.13; C stack_p 0.54/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.42/0.13; F pass_p 0.54/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.42/0.13; F stack_p 0.54/0.13 |
| drawn_all_inv_0_abcf_pass47_small | drawn | jimco_inv_0 on x1 x2 x3 x4 x5 cin1 | A B C F | A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| drawn_all_inv_0_abcf_pass47_tiny_weak | drawn | jimco_inv_0 on x1 x2 x3 x4 x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.15/0.13; A restore_p 0.22/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.15/0.13; B restore_p 0.22/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.15/0.13; C restore_p 0.22/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.15/0.13; F restore_p 0.22/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| drawn_all_inv_0_abcf_pass30_small_weak | drawn | jimco_inv_0 on x1 x2 x3 x4 x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.19/0.13; A pass_p 0.25/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.19/0.13; A stack_p 0.25/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.19/0.13; B pass_p 0.25/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.19/0.13; B stack_p 0.25/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.19/0.13; C pass_p 0.25/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.19/0.13; C stack_p 0.25/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.19/0.13; F pass_p 0.25/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.19/0.13; F stack_p 0.25/0.13 |
| drawn_all_inv_0_all_pass47_small_weak | drawn | jimco_inv_0 on x1 x2 x3 x4 x5 cin1 | A B C F G | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13; G feedback_n 0.3/0.26; G feedback_p 0.15/0.26; G pass_n 0.3/0.13; G pass_p 0.39/0.13; G restore_n 0.3/0.13; G restore_p 0.45/0.13; G stack_n 0.3/0.13; G stack_p 0.39/0.13 |
| drawn_all_inv_0_abcf_pass47_small_weak_mux15 | drawn | jimco_inv_0 on x1 x2 x3 x4 x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13; carry out_n 0.96/0.13; carry out_p 1.23/0.13; cout1 out_n 0.96/0.13; cout1 out_p 1.23/0.13; cout2 out_n 0.96/0.13; cout2 out_p 1.23/0.13 |
| drawn_all_inv_0_abcf_pass47_small_weak_drive15 | drawn | jimco_inv_0 on x1 x2 x3 x4 x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13; carry out_n 0.96/0.13; carry out_p 1.23/0.13; cout1 out_n 0.96/0.13; cout1 out_p 1.23/0.13; cout2 out_n 0.96/0.13; cout2 out_p 1.23/0.13; sum aoi_n 0.96/0.13; sum aoi_p 1.23/0.13 |
| drawn_all_inv_0 | drawn | jimco_inv_0 on x1 x2 x3 x4 x5 cin1 | none | drawn |
| drawn_all_inv_0_pass30_weak | drawn | jimco_inv_0 on x1 x2 x3 x4 x5 cin1 | none | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.19/0.13; A pass_p 0.25/0.13; A stack_n 0.19/0.13; A stack_p 0.25/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.19/0.13; B pass_p 0.25/0.13; B stack_n 0.19/0.13; B stack_p 0.25/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.19/0.13; C pass_p 0.25/0.13; C stack_n 0.19/0.13; C stack_p 0.25/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.19/0.13; F pass_p 0.25/0.13; F stack_n 0.19/0.13; F stack_p 0.25/0.13; G feedback_n 0.3/0.26; G feedback_p 0.15/0.26; G pass_n 0.19/0.13; G pass_p 0.25/0.13; G stack_n 0.19/0.13; G stack_p 0.25/0.13 |
| drawn_all_inv_1_abcf_pass47_small_weak | drawn | jimco_inv_1 on x1 x2 x3 x4 x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| drawn_f_inv_1_abcf_pass47_small_weak | drawn | jimco_inv_1 on x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| drawn_all_inv_2_abcf_pass47_small_weak | drawn | jimco_inv_2 on x1 x2 x3 x4 x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| drawn_f_inv_2_abcf_pass47_small_weak | drawn | jimco_inv_2 on x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| drawn_all_inv_4_abcf_pass47_small_weak | drawn | jimco_inv_4 on x1 x2 x3 x4 x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| drawn_f_inv_4_abcf_pass47_small_weak | drawn | jimco_inv_4 on x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| tree_all_inv_1_abcf_pass47_small_weak | tree | jimco_inv_1 on x1 x2 x3 x4 x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| tree_f_inv_1_abcf_pass47_small_weak | tree | jimco_inv_1 on x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| ends_all_inv_1_abcf_pass47_small_weak | ends | jimco_inv_1 on x1 x2 x3 x4 x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| ends_f_inv_1_abcf_pass47_small_weak | ends | jimco_inv_1 on x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13 |
| drawn_all_inv_1_abcf_pass30_small_weak | drawn | jimco_inv_1 on x1 x2 x3 x4 x5 cin1 | A B C F | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.19/0.13; A pass_p 0.25/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.19/0.13; A stack_p 0.25/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.19/0.13; B pass_p 0.25/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.19/0.13; B stack_p 0.25/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.19/0.13; C pass_p 0.25/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.19/0.13; C stack_p 0.25/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.19/0.13; F pass_p 0.25/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.19/0.13; F stack_p 0.25/0.13 |
| drawn_all_inv_1_all_pass47_small_weak | drawn | jimco_inv_1 on x1 x2 x3 x4 x5 cin1 | A B C F G | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.3/0.13; A pass_p 0.39/0.13; A restore_n 0.3/0.13; A restore_p 0.45/0.13; A stack_n 0.3/0.13; A stack_p 0.39/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.3/0.13; B pass_p 0.39/0.13; B restore_n 0.3/0.13; B restore_p 0.45/0.13; B stack_n 0.3/0.13; B stack_p 0.39/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.3/0.13; C pass_p 0.39/0.13; C restore_n 0.3/0.13; C restore_p 0.45/0.13; C stack_n 0.3/0.13; C stack_p 0.39/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.3/0.13; F pass_p 0.39/0.13; F restore_n 0.3/0.13; F restore_p 0.45/0.13; F stack_n 0.3/0.13; F stack_p 0.39/0.13; G feedback_n 0.3/0.26; G feedback_p 0.15/0.26; G pass_n 0.3/0.13; G pass_p 0.39/0.13; G restore_n 0.3/0.13; G restore_p 0.45/0.13; G stack_n 0.3/0.13; G stack_p 0.39/0.13 |
| drawn_all_inv_1 | drawn | jimco_inv_1 on x1 x2 x3 x4 x5 cin1 | none | drawn |
| drawn_all_inv_1_pass30_weak | drawn | jimco_inv_1 on x1 x2 x3 x4 x5 cin1 | none | A feedback_n 0.3/0.26; A feedback_p 0.15/0.26; A pass_n 0.19/0.13; A pass_p 0.25/0.13; A stack_n 0.19/0.13; A stack_p 0.25/0.13; B feedback_n 0.3/0.26; B feedback_p 0.15/0.26; B pass_n 0.19/0.13; B pass_p 0.25/0.13; B stack_n 0.19/0.13; B stack_p 0.25/0.13; C feedback_n 0.3/0.26; C feedback_p 0.15/0.26; C pass_n 0.19/0.13; C pass_p 0.25/0.13; C stack_n 0.19/0.13; C stack_p 0.25/0.13; F feedback_n 0.3/0.26; F feedback_p 0.15/0.26; F pass_n 0.19/0.13; F pass_p 0.25/0.13; F stack_n 0.19/0.13; F stack_p 0.25/0.13; G feedback_n 0.3/0.26; G feedback_p 0.15/0.26; G pass_n 0.19/0.13; G pass_p 0.25/0.13; G stack_n 0.19/0.13; G stack_p 0.25/0.13 |

## Wiring

Wire on each connected XOR-XNOR output net in fF, coupling counted in full.

| Layout | Order | Input stage | F | G | GN | C | CN | A | AN | B | Sum | Sum over the drawn slice's |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| jimco_c52_slice | as drawn | none | 7.4 | 7.0 | 3.4 | 8.1 | 3.4 | 10.7 | 5.6 | 9.0 | 54.6 | 1.00 |
| c52_drawn_all_inv_0 | drawn | jimco_inv_0 on x1 x2 x3 x4 x5 cin1 | 7.1 | 6.8 | 4.1 | 7.6 | 3.0 | 13.3 | 6.1 | 11.8 | 59.7 | 1.09 |
| c52_drawn_all_inv_1 | drawn | jimco_inv_1 on x1 x2 x3 x4 x5 cin1 | 7.0 | 6.8 | 4.1 | 7.6 | 3.0 | 13.3 | 6.0 | 11.8 | 59.7 | 1.09 |
| c52_drawn_all_inv_2 | drawn | jimco_inv_2 on x1 x2 x3 x4 x5 cin1 | 7.0 | 6.8 | 4.1 | 7.6 | 3.0 | 14.2 | 6.4 | 12.5 | 61.5 | 1.13 |
| c52_drawn_all_inv_4 | drawn | jimco_inv_4 on x1 x2 x3 x4 x5 cin1 | 7.0 | 6.8 | 4.1 | 7.6 | 3.0 | 15.8 | 7.0 | 14.1 | 65.5 | 1.20 |
| c52_drawn_f_inv_0 | drawn | jimco_inv_0 on x5 cin1 | 7.1 | 6.8 | 4.1 | 7.6 | 3.0 | 11.7 | 3.6 | 9.3 | 53.1 | 0.97 |
| c52_drawn_f_inv_1 | drawn | jimco_inv_1 on x5 cin1 | 7.0 | 6.8 | 4.1 | 7.6 | 3.0 | 11.7 | 3.6 | 9.3 | 53.1 | 0.97 |
| c52_drawn_f_inv_2 | drawn | jimco_inv_2 on x5 cin1 | 7.0 | 6.8 | 4.1 | 7.6 | 3.0 | 11.7 | 3.6 | 9.3 | 53.1 | 0.97 |
| c52_drawn_f_inv_4 | drawn | jimco_inv_4 on x5 cin1 | 7.0 | 6.8 | 4.1 | 7.6 | 3.0 | 11.7 | 3.6 | 9.3 | 53.1 | 0.97 |
| c52_ends_all_inv_0 | ends | jimco_inv_0 on x1 x2 x3 x4 x5 cin1 | 6.5 | 6.2 | 4.4 | 8.5 | 4.0 | 11.8 | 3.9 | 6.5 | 51.9 | 0.95 |
| c52_ends_all_inv_1 | ends | jimco_inv_1 on x1 x2 x3 x4 x5 cin1 | 6.5 | 6.2 | 4.4 | 8.5 | 4.0 | 11.8 | 3.9 | 6.6 | 51.8 | 0.95 |
| c52_ends_f_inv_0 | ends | jimco_inv_0 on x5 cin1 | 6.5 | 6.2 | 4.4 | 8.5 | 4.1 | 8.0 | 4.0 | 5.6 | 47.3 | 0.87 |
| c52_ends_f_inv_1 | ends | jimco_inv_1 on x5 cin1 | 6.5 | 6.2 | 4.4 | 8.5 | 4.1 | 8.0 | 4.0 | 5.6 | 47.2 | 0.86 |
| c52_tree_all_inv_0 | tree | jimco_inv_0 on x1 x2 x3 x4 x5 cin1 | 6.5 | 6.7 | 3.7 | 8.4 | 4.3 | 12.1 | 3.7 | 6.8 | 52.2 | 0.96 |
| c52_tree_all_inv_1 | tree | jimco_inv_1 on x1 x2 x3 x4 x5 cin1 | 6.5 | 6.7 | 3.7 | 8.4 | 4.3 | 12.2 | 3.7 | 6.8 | 52.2 | 0.96 |
| c52_tree_f_inv_0 | tree | jimco_inv_0 on x5 cin1 | 6.5 | 6.7 | 3.7 | 8.4 | 4.3 | 10.0 | 3.2 | 5.9 | 48.8 | 0.89 |
| c52_tree_f_inv_1 | tree | jimco_inv_1 on x5 cin1 | 6.5 | 6.7 | 3.7 | 8.4 | 4.3 | 10.0 | 3.2 | 5.9 | 48.8 | 0.89 |

## Figures

| Point | Corner | Wrong | Late | Delay over kit | Energy over kit | Peak misses | RMS misses | Widest input spread | Heaviest load over limit |
|---|---|---|---|---|---|---|---|---|---|
| drawn_all_inv_0_abcf_pass47_small_weak | typ_1p20V_25C | 0 | 0 | 2.341 | 1.302 | 4 | 16 | x5 7.6 to 11.2 fF (1.48) | G 11.3 of 23.4 fF |
| drawn_all_inv_0_abcf_pass47_small_weak | slow_1p08V_125C | 0 | 0 | 2.380 | 1.303 | 4 | 16 | x5 7.5 to 11.1 fF (1.48) | G 11.1 of 23.4 fF |
| drawn_f_inv_0_abcf_pass47_small_weak | typ_1p20V_25C | 0 | 0 | 1.728 | 1.121 | 7 | 8 | x2 5.2 to 9.4 fF (1.81) | G 11.3 of 23.4 fF |
| drawn_f_inv_0_abcf_pass47_small_weak | slow_1p08V_125C | 0 | 0 | 1.755 | 1.122 | 8 | 8 | x2 5.0 to 9.2 fF (1.83) | G 11.1 of 23.4 fF |
| tree_all_inv_0_abcf_pass47_small_weak | typ_1p20V_25C | 0 | 0 | 2.164 | 1.272 | 4 | 13 | x1 6.6 to 9.6 fF (1.45) | G 11.3 of 23.4 fF |
| tree_all_inv_0_abcf_pass47_small_weak | slow_1p08V_125C | 0 | 0 | 2.234 | 1.266 | 3 | 12 | x1 6.5 to 9.4 fF (1.46) | G 11.0 of 23.4 fF |
| tree_f_inv_0_abcf_pass47_small_weak | typ_1p20V_25C | 0 | 0 | 1.666 | 1.109 | 6 | 7 | x2 5.2 to 9.3 fF (1.77) | G 11.3 of 23.4 fF |
| tree_f_inv_0_abcf_pass47_small_weak | slow_1p08V_125C | 0 | 0 | 1.733 | 1.110 | 7 | 7 | x2 5.1 to 9.1 fF (1.79) | G 11.0 of 23.4 fF |
| ends_all_inv_0_abcf_pass47_small_weak | typ_1p20V_25C | 0 | 0 | 2.185 | 1.260 | 4 | 12 | x2 1.9 to 2.3 fF (1.23) | G 10.7 of 23.4 fF |
| ends_all_inv_0_abcf_pass47_small_weak | slow_1p08V_125C | 0 | 0 | 2.236 | 1.255 | 2 | 12 | x2 1.8 to 2.3 fF (1.24) | G 10.5 of 23.4 fF |
| ends_f_inv_0_abcf_pass47_small_weak | typ_1p20V_25C | 0 | 0 | 1.721 | 1.085 | 6 | 4 | x2 5.3 to 9.2 fF (1.76) | G 10.7 of 23.4 fF |
| ends_f_inv_0_abcf_pass47_small_weak | slow_1p08V_125C | 0 | 0 | 1.695 | 1.086 | 7 | 4 | x2 5.1 to 9.1 fF (1.77) | G 10.5 of 23.4 fF |
| drawn_all_inv_0_abcf | typ_1p20V_25C | 0 | 0 | 2.102 | 1.530 | 6 | 30 | x5 7.6 to 11.2 fF (1.48) | G 11.3 of 23.4 fF |
| drawn_all_inv_0_abcf | slow_1p08V_125C | 0 | 0 | 2.149 | 1.528 | 6 | 29 | x5 7.5 to 11.1 fF (1.48) | G 11.1 of 23.4 fF |
| drawn_all_inv_0_abcf_small | typ_1p20V_25C | 0 | 0 | 2.531 | 1.471 | 4 | 24 | x5 7.6 to 11.2 fF (1.48) | G 11.3 of 23.4 fF |
| drawn_all_inv_0_abcf_small | slow_1p08V_125C | 0 | 0 | 2.582 | 1.465 | 4 | 24 | x5 7.5 to 11.1 fF (1.49) | G 11.1 of 23.4 fF |
| drawn_all_inv_0_abcf_pass66_small_weak | typ_1p20V_25C | 0 | 0 | 2.322 | 1.340 | 4 | 20 | x5 7.6 to 11.2 fF (1.48) | G 11.3 of 23.4 fF |
| drawn_all_inv_0_abcf_pass66_small_weak | slow_1p08V_125C | 0 | 0 | 2.388 | 1.343 | 4 | 20 | x5 7.5 to 11.1 fF (1.49) | G 11.1 of 23.4 fF |
| drawn_all_inv_0_abcf_pass47_small | typ_1p20V_25C | 0 | 0 | 2.501 | 1.359 | 4 | 19 | x5 7.6 to 11.2 fF (1.48) | G 11.3 of 23.4 fF |
| drawn_all_inv_0_abcf_pass47_small | slow_1p08V_125C | 0 | 0 | 2.579 | 1.366 | 4 | 18 | x5 7.5 to 11.1 fF (1.48) | G 11.1 of 23.4 fF |
| drawn_all_inv_0_abcf_pass47_tiny_weak | typ_1p20V_25C | 0 | 2 | 2.895 | 1.324 | 4 | 9 | x5 7.6 to 11.2 fF (1.48) | G 11.3 of 23.4 fF |
| drawn_all_inv_0_abcf_pass47_tiny_weak | slow_1p08V_125C | 0 | 1 | 3.121 | 1.324 | 4 | 7 | x5 7.5 to 11.1 fF (1.49) | G 11.1 of 23.4 fF |
| drawn_all_inv_0_abcf_pass30_small_weak | typ_1p20V_25C | 0 | 0 | 2.322 | 1.264 | 4 | 13 | x5 7.6 to 11.2 fF (1.48) | G 11.3 of 23.4 fF |
| drawn_all_inv_0_abcf_pass30_small_weak | slow_1p08V_125C | 0 | 0 | 2.359 | 1.270 | 4 | 10 | x5 7.5 to 11.1 fF (1.48) | G 11.1 of 23.4 fF |
| drawn_all_inv_0_all_pass47_small_weak | typ_1p20V_25C | 0 | 0 | 2.093 | 1.318 | 4 | 18 | x5 7.6 to 11.2 fF (1.48) | A 20.1 of 300.0 fF |
| drawn_all_inv_0_all_pass47_small_weak | slow_1p08V_125C | 0 | 0 | 2.189 | 1.315 | 4 | 18 | x5 7.5 to 11.1 fF (1.49) | A 19.9 of 300.0 fF |
| drawn_all_inv_0_abcf_pass47_small_weak_mux15 | typ_1p20V_25C | 0 | 0 | 2.325 | 1.328 | 4 | 20 | x5 7.6 to 11.2 fF (1.48) | G 11.3 of 23.4 fF |
| drawn_all_inv_0_abcf_pass47_small_weak_mux15 | slow_1p08V_125C | 0 | 0 | 2.363 | 1.328 | 4 | 18 | x5 7.5 to 11.1 fF (1.48) | G 11.1 of 23.4 fF |
| drawn_all_inv_0_abcf_pass47_small_weak_drive15 | typ_1p20V_25C | 0 | 0 | 2.344 | 1.348 | 4 | 21 | x5 7.6 to 11.2 fF (1.48) | G 12.4 of 23.4 fF |
| drawn_all_inv_0_abcf_pass47_small_weak_drive15 | slow_1p08V_125C | 0 | 0 | 2.382 | 1.348 | 4 | 20 | x5 7.5 to 11.1 fF (1.48) | G 12.1 of 23.4 fF |
| drawn_all_inv_0 | typ_1p20V_25C | 0 | 11 | 2.852 | 1.542 | 5 | 20 | x5 7.6 to 11.2 fF (1.49) | A 49.3 of 23.4 fF |
| drawn_all_inv_0 | slow_1p08V_125C | 0 | 10 | 3.027 | 1.536 | 5 | 20 | x5 7.5 to 11.1 fF (1.49) | A 49.1 of 23.4 fF |
| drawn_all_inv_0_pass30_weak | typ_1p20V_25C | 4 | 14 | 2.798 | 1.250 | 6 | 3 | x5 7.5 to 11.2 fF (1.50) | A 45.6 of 23.4 fF |
| drawn_all_inv_0_pass30_weak | slow_1p08V_125C | sized_drawn_all_inv_0_pass30_weak_g XN has not settled at 3.502 ns (A rise, {'B': 1}, slew 18.6 ps, load 23.4 fF) | | | | | | | |
| drawn_all_inv_1_abcf_pass47_small_weak | typ_1p20V_25C | 0 | 0 | 1.864 | 1.326 | 32 | 27 | x5 9.1 to 12.8 fF (1.40) | G 11.3 of 23.4 fF |
| drawn_all_inv_1_abcf_pass47_small_weak | slow_1p08V_125C | 0 | 0 | 1.923 | 1.330 | 32 | 27 | x5 8.9 to 12.5 fF (1.41) | G 11.1 of 23.4 fF |
| drawn_f_inv_1_abcf_pass47_small_weak | typ_1p20V_25C | 0 | 0 | 1.664 | 1.153 | 6 | 15 | x2 5.2 to 9.4 fF (1.81) | G 11.3 of 23.4 fF |
| drawn_f_inv_1_abcf_pass47_small_weak | slow_1p08V_125C | 0 | 0 | 1.717 | 1.153 | 5 | 14 | x2 5.0 to 9.2 fF (1.83) | G 11.1 of 23.4 fF |
| drawn_all_inv_2_abcf_pass47_small_weak | typ_1p20V_25C | 0 | 0 | 1.867 | 1.408 | 32 | 32 | x5 12.1 to 15.8 fF (1.30) | G 11.3 of 23.4 fF |
| drawn_all_inv_2_abcf_pass47_small_weak | slow_1p08V_125C | 0 | 0 | 1.928 | 1.410 | 32 | 32 | x5 11.8 to 15.4 fF (1.31) | G 11.1 of 23.4 fF |
| drawn_f_inv_2_abcf_pass47_small_weak | typ_1p20V_25C | 0 | 0 | 1.664 | 1.181 | 5 | 18 | x2 5.2 to 9.4 fF (1.81) | G 11.3 of 23.4 fF |
| drawn_f_inv_2_abcf_pass47_small_weak | slow_1p08V_125C | 0 | 0 | 1.717 | 1.180 | 2 | 17 | x2 5.0 to 9.2 fF (1.83) | G 11.1 of 23.4 fF |
| drawn_all_inv_4_abcf_pass47_small_weak | typ_1p20V_25C | 0 | 0 | 1.909 | 1.609 | 32 | 32 | x1 19.6 to 24.0 fF (1.22) | G 11.3 of 23.4 fF |
| drawn_all_inv_4_abcf_pass47_small_weak | slow_1p08V_125C | 0 | 0 | 1.975 | 1.609 | 32 | 32 | x1 19.1 to 23.5 fF (1.23) | G 11.1 of 23.4 fF |
| drawn_f_inv_4_abcf_pass47_small_weak | typ_1p20V_25C | 0 | 0 | 1.664 | 1.227 | 6 | 23 | x2 5.2 to 9.4 fF (1.81) | G 11.3 of 23.4 fF |
| drawn_f_inv_4_abcf_pass47_small_weak | slow_1p08V_125C | 0 | 0 | 1.717 | 1.226 | 2 | 22 | x2 5.0 to 9.2 fF (1.83) | G 11.1 of 23.4 fF |
| tree_all_inv_1_abcf_pass47_small_weak | typ_1p20V_25C | 0 | 0 | 1.865 | 1.287 | 32 | 27 | x1 8.2 to 11.1 fF (1.36) | G 11.3 of 23.4 fF |
| tree_all_inv_1_abcf_pass47_small_weak | slow_1p08V_125C | 0 | 0 | 1.923 | 1.291 | 32 | 27 | x1 8.0 to 10.9 fF (1.37) | G 11.0 of 23.4 fF |
| tree_f_inv_1_abcf_pass47_small_weak | typ_1p20V_25C | 0 | 0 | 1.618 | 1.136 | 5 | 11 | x2 5.2 to 9.3 fF (1.77) | G 11.3 of 23.4 fF |
| tree_f_inv_1_abcf_pass47_small_weak | slow_1p08V_125C | 0 | 0 | 1.667 | 1.137 | 3 | 11 | x2 5.1 to 9.1 fF (1.79) | G 11.0 of 23.4 fF |
| ends_all_inv_1_abcf_pass47_small_weak | typ_1p20V_25C | 0 | 0 | 1.840 | 1.279 | 32 | 28 | cin2 7.3 to 8.9 fF (1.22) | G 10.7 of 23.4 fF |
| ends_all_inv_1_abcf_pass47_small_weak | slow_1p08V_125C | 0 | 0 | 1.899 | 1.283 | 32 | 27 | cin2 7.1 to 8.6 fF (1.22) | G 10.5 of 23.4 fF |
| ends_f_inv_1_abcf_pass47_small_weak | typ_1p20V_25C | 0 | 0 | 1.605 | 1.115 | 7 | 12 | x2 5.3 to 9.2 fF (1.76) | G 10.7 of 23.4 fF |
| ends_f_inv_1_abcf_pass47_small_weak | slow_1p08V_125C | 0 | 0 | 1.653 | 1.116 | 6 | 11 | x2 5.1 to 9.1 fF (1.77) | G 10.5 of 23.4 fF |
| drawn_all_inv_1_abcf_pass30_small_weak | typ_1p20V_25C | 0 | 0 | 1.868 | 1.297 | 32 | 27 | x5 9.1 to 12.8 fF (1.40) | G 11.3 of 23.4 fF |
| drawn_all_inv_1_abcf_pass30_small_weak | slow_1p08V_125C | 0 | 0 | 1.934 | 1.301 | 32 | 27 | x5 8.9 to 12.5 fF (1.41) | G 11.1 of 23.4 fF |
| drawn_all_inv_1_all_pass47_small_weak | typ_1p20V_25C | 0 | 0 | 1.694 | 1.341 | 32 | 27 | x5 9.1 to 12.8 fF (1.40) | A 20.1 of 300.0 fF |
| drawn_all_inv_1_all_pass47_small_weak | slow_1p08V_125C | 0 | 0 | 1.807 | 1.343 | 32 | 27 | x5 8.9 to 12.6 fF (1.41) | A 19.9 of 300.0 fF |
| drawn_all_inv_1 | typ_1p20V_25C | 0 | 0 | 2.019 | 1.386 | 32 | 32 | x5 9.1 to 12.8 fF (1.40) | A 49.3 of 23.4 fF |
| drawn_all_inv_1 | slow_1p08V_125C | 0 | 0 | 2.003 | 1.383 | 32 | 32 | x5 8.9 to 12.5 fF (1.41) | A 49.1 of 23.4 fF |
| drawn_all_inv_1_pass30_weak | typ_1p20V_25C | 0 | 10 | 2.893 | 1.227 | 32 | 17 | x5 9.0 to 12.8 fF (1.42) | A 45.6 of 23.4 fF |
| drawn_all_inv_1_pass30_weak | slow_1p08V_125C | sized_drawn_all_inv_1_pass30_weak_g XN has not settled at 3.502 ns (A rise, {'B': 1}, slew 18.6 ps, load 23.4 fF) | | | | | | | |

## Rules and ranking

| Point | Right | Widest spread | Heaviest load over limit | Noise misses | Worst delay ratio | Highest energy ratio | Tree wire over the drawn slice's | Fits |
|---|---|---|---|---|---|---|---|---|
| drawn_all_inv_0_abcf_pass47_small_weak | yes | 1.48 | 0.48 | 40 | 2.380 | 1.303 | 1.09 | yes |
| drawn_f_inv_0_abcf_pass47_small_weak | yes | 1.83 | 0.48 | 31 | 1.755 | 1.122 | 0.97 | no |
| tree_all_inv_0_abcf_pass47_small_weak | yes | 1.46 | 0.48 | 32 | 2.234 | 1.272 | 0.96 | yes |
| tree_f_inv_0_abcf_pass47_small_weak | yes | 1.79 | 0.48 | 27 | 1.733 | 1.110 | 0.89 | no |
| ends_all_inv_0_abcf_pass47_small_weak | yes | 1.24 | 0.46 | 30 | 2.236 | 1.260 | 0.95 | yes |
| ends_f_inv_0_abcf_pass47_small_weak | yes | 1.77 | 0.46 | 21 | 1.721 | 1.086 | 0.87 | no |
| drawn_all_inv_0_abcf | yes | 1.48 | 0.48 | 71 | 2.149 | 1.530 | 1.09 | yes |
| drawn_all_inv_0_abcf_small | yes | 1.49 | 0.48 | 56 | 2.582 | 1.471 | 1.09 | yes |
| drawn_all_inv_0_abcf_pass66_small_weak | yes | 1.49 | 0.48 | 48 | 2.388 | 1.343 | 1.09 | yes |
| drawn_all_inv_0_abcf_pass47_small | yes | 1.48 | 0.48 | 45 | 2.579 | 1.366 | 1.09 | yes |
| drawn_all_inv_0_abcf_pass47_tiny_weak | no | 1.49 | 0.48 | 24 | 3.121 | 1.324 | 1.09 | no |
| drawn_all_inv_0_abcf_pass30_small_weak | yes | 1.48 | 0.48 | 31 | 2.359 | 1.270 | 1.09 | yes |
| drawn_all_inv_0_all_pass47_small_weak | yes | 1.49 | 0.07 | 44 | 2.189 | 1.318 | 1.09 | yes |
| drawn_all_inv_0_abcf_pass47_small_weak_mux15 | yes | 1.48 | 0.48 | 46 | 2.363 | 1.328 | 1.09 | yes |
| drawn_all_inv_0_abcf_pass47_small_weak_drive15 | yes | 1.48 | 0.53 | 49 | 2.382 | 1.348 | 1.09 | yes |
| drawn_all_inv_0 | no | 1.49 | 2.11 | 50 | 3.027 | 1.542 | 1.09 | no |
| drawn_all_inv_0_pass30_weak | no | | | | | | 1.09 | no |
| drawn_all_inv_1_abcf_pass47_small_weak | yes | 1.41 | 0.48 | 118 | 1.923 | 1.330 | 1.09 | yes |
| drawn_f_inv_1_abcf_pass47_small_weak | yes | 1.83 | 0.48 | 40 | 1.717 | 1.153 | 0.97 | no |
| drawn_all_inv_2_abcf_pass47_small_weak | yes | 1.31 | 0.48 | 128 | 1.928 | 1.410 | 1.13 | yes |
| drawn_f_inv_2_abcf_pass47_small_weak | yes | 1.83 | 0.48 | 42 | 1.717 | 1.181 | 0.97 | no |
| drawn_all_inv_4_abcf_pass47_small_weak | yes | 1.23 | 0.48 | 128 | 1.975 | 1.609 | 1.20 | yes |
| drawn_f_inv_4_abcf_pass47_small_weak | yes | 1.83 | 0.48 | 53 | 1.717 | 1.227 | 0.97 | no |
| tree_all_inv_1_abcf_pass47_small_weak | yes | 1.37 | 0.48 | 118 | 1.923 | 1.291 | 0.96 | yes |
| tree_f_inv_1_abcf_pass47_small_weak | yes | 1.79 | 0.48 | 30 | 1.667 | 1.137 | 0.89 | no |
| ends_all_inv_1_abcf_pass47_small_weak | yes | 1.22 | 0.46 | 119 | 1.899 | 1.283 | 0.95 | yes |
| ends_f_inv_1_abcf_pass47_small_weak | yes | 1.77 | 0.46 | 36 | 1.653 | 1.116 | 0.86 | no |
| drawn_all_inv_1_abcf_pass30_small_weak | yes | 1.41 | 0.48 | 118 | 1.934 | 1.301 | 1.09 | yes |
| drawn_all_inv_1_all_pass47_small_weak | yes | 1.41 | 0.07 | 118 | 1.807 | 1.343 | 1.09 | yes |
| drawn_all_inv_1 | yes | 1.41 | 2.11 | 128 | 2.019 | 1.386 | 1.09 | no |
| drawn_all_inv_1_pass30_weak | no | | | | | | 1.09 | no |

## Mismatch

| Point | ss samples wrong or late | sf samples wrong or late |
|---|---|---|
| ends_all_inv_0_abcf_pass47_small_weak | 0 of 30 | 0 of 30 |
| drawn_all_inv_0_abcf_pass30_small_weak | 0 of 30 | 0 of 30 |
| tree_all_inv_0_abcf_pass47_small_weak | 0 of 30 | 0 of 30 |

## Choice

The chosen point is ends_all_inv_0_abcf_pass47_small_weak: right at both corners and over every mismatch sample at ss and sf, with the input charge within a factor of 1.24, its heaviest load at 0.46 of its limit, 30 noise misses over both corners and a worst delay of 2.236 times the kit column's. No fitting point reached zero noise misses, so the rows noise_peak and noise_rms stay on the pending list with this point's counts. It needs jimco_inv_0 on x1, x2, x3, x4, x5, cin1 in the order ends; a restored XOR-XNOR at A with feedback_n 0.3/0.26 um, feedback_p 0.15/0.26 um, pass_n 0.3/0.13 um, pass_p 0.39/0.13 um, restore_n 0.3/0.13 um, restore_p 0.45/0.13 um, stack_n 0.3/0.13 um, stack_p 0.39/0.13 um; a restored XOR-XNOR at B with feedback_n 0.3/0.26 um, feedback_p 0.15/0.26 um, pass_n 0.3/0.13 um, pass_p 0.39/0.13 um, restore_n 0.3/0.13 um, restore_p 0.45/0.13 um, stack_n 0.3/0.13 um, stack_p 0.39/0.13 um; a restored XOR-XNOR at C with feedback_n 0.3/0.26 um, feedback_p 0.15/0.26 um, pass_n 0.3/0.13 um, pass_p 0.39/0.13 um, restore_n 0.3/0.13 um, restore_p 0.45/0.13 um, stack_n 0.3/0.13 um, stack_p 0.39/0.13 um; a restored XOR-XNOR at F with feedback_n 0.3/0.26 um, feedback_p 0.15/0.26 um, pass_n 0.3/0.13 um, pass_p 0.39/0.13 um, restore_n 0.3/0.13 um, restore_p 0.45/0.13 um, stack_n 0.3/0.13 um, stack_p 0.39/0.13 um.

![Worst delay ratio against noise misses](slice_sizing.svg)
