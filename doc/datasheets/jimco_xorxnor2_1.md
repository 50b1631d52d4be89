<!-- Written by python -m jimco datasheet from lib/jimco_*.lib and the kit's Liberty; do not edit. -->
# jimco_xorxnor2_1

X = A ^ B and XN = !(A ^ B).

## Ports

| Pin | Direction | Capacitance, typical (fF) |
|---|---|---|
| A | input | 13.13 (up to 38.3 with the outputs at their maximum load) |
| B | input | 13.57 (up to 39.7 with the outputs at their maximum load) |
| X | output |  |
| XN | output |  |
| VDD | supply | |
| VSS | supply | |

## Size

| | Width (um) | Area (um2) |
|---|---|---|
| jimco_xorxnor2_1 | 3.84 | 14.515 |
| sg13g2_xor2_1 + sg13g2_xnor2_1 | 7.68 | 29.030 |

## Timing and energy

Delay and transition are the slowest arc between the pins. Energy is rise plus fall internal energy, the mean over the when conditions.

| Corner | Arc | Slew (ps) | Load (fF) | Delay rise/fall (ps) | Kit (ps) | Transition rise/fall (ps) | Kit (ps) | Energy (fJ) | Kit (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A to X (kit sg13g2_xor2_1 A to X) | 96.6 | 23.4 | 185/282 | 242/179 | 162/405 | 220/153 | -13.72 | 13.70 |
| typ_1p20V_25C | A to X (kit sg13g2_xor2_1 A to X) | 329.4 | 64.8 | 501/714 | 550/451 | 394/1046 | 563/397 | -43.54 | 13.77 |
| typ_1p20V_25C | A to XN (kit sg13g2_xnor2_1 A to Y) | 96.6 | 23.4 | 254/145 | 219/204 | 351/121 | 221/155 | -13.72 | 13.35 |
| typ_1p20V_25C | A to XN (kit sg13g2_xnor2_1 A to Y) | 329.4 | 64.8 | 648/411 | 544/455 | 930/298 | 562/400 | -43.54 | 13.29 |
| slow_1p08V_125C | A to X (kit sg13g2_xor2_1 A to X) | 96.6 | 23.4 | 259/472 | 362/268 | 251/640 | 338/247 | -11.58 | 11.06 |
| slow_1p08V_125C | A to X (kit sg13g2_xor2_1 A to X) | 329.4 | 64.8 | 682/1173 | 824/663 | 611/1601 | 857/627 | -36.84 | 10.86 |
| slow_1p08V_125C | A to XN (kit sg13g2_xnor2_1 A to Y) | 96.6 | 23.4 | 389/208 | 324/306 | 538/196 | 342/248 | -11.58 | 10.74 |
| slow_1p08V_125C | A to XN (kit sg13g2_xnor2_1 A to Y) | 329.4 | 64.8 | 974/561 | 798/673 | 1376/476 | 858/631 | -36.84 | 10.57 |

Maximum load: X 23.4 fF, XN 23.4 fF.

The inputs charge the outputs through the pass devices, so the supplies give less than the load's C V^2 and the internal energy is negative. What the inputs give shows in their capacitance ranges, which timing analysis takes for its late paths.

Our figures come from lib/jimco_typ_1p20V_25C.lib and lib/jimco_slow_1p08V_125C.lib, written by `python -m jimco.characterise` on the netlists of `signoff extract`. The kit's come from its Liberty files of the same corners.
