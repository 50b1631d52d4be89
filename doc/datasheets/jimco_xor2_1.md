<!-- Written by python -m jimco datasheet from lib/jimco_*.lib and the kit's Liberty; do not edit. -->
# jimco_xor2_1

Y = A ^ B.

## Ports

| Pin | Direction | Capacitance, typical (fF) |
|---|---|---|
| A | input | 4.87 |
| B | input | 4.75 |
| Y | output |  |
| VDD | supply | |
| VSS | supply | |

## Size

| | Width (um) | Area (um2) |
|---|---|---|
| jimco_xor2_1 | 3.36 | 12.701 |
| sg13g2_xor2_1 | 3.84 | 14.515 |

## Timing and energy

Delay and transition are the slowest arc between the pins. Energy is rise plus fall internal energy, the mean over the when conditions.

| Corner | Arc | Slew (ps) | Load (fF) | Delay rise/fall (ps) | Kit (ps) | Transition rise/fall (ps) | Kit (ps) | Energy (fJ) | Kit (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A to Y (kit sg13g2_xor2_1 A to X) | 96.6 | 23.4 | 279/181 | 242/179 | 289/165 | 220/153 | 9.34 | 13.70 |
| typ_1p20V_25C | A to Y (kit sg13g2_xor2_1 A to X) | 329.4 | 64.8 | 656/460 | 550/451 | 738/428 | 563/397 | 9.52 | 13.77 |
| slow_1p08V_125C | A to Y (kit sg13g2_xor2_1 A to X) | 96.6 | 23.4 | 425/273 | 362/268 | 449/273 | 338/247 | 7.62 | 11.06 |
| slow_1p08V_125C | A to Y (kit sg13g2_xor2_1 A to X) | 329.4 | 64.8 | 1003/683 | 824/663 | 1147/708 | 857/627 | 7.49 | 10.86 |

Maximum load: Y 300 fF.

## Capacitance and leakage

The kit's leakage is that of the kit cells in the size table together.

| Corner | Pin | Capacitance (fF) | Kit pin | Kit (fF) |
|---|---|---|---|---|
| typ_1p20V_25C | A | 4.87 | sg13g2_xor2_1 A | 5.75 |
| slow_1p08V_125C | A | 4.73 | sg13g2_xor2_1 A | 5.31 |

| Corner | Leakage (pW) | Kit (pW) |
|---|---|---|
| typ_1p20V_25C | 141.4 | 184.8 |
| slow_1p08V_125C | 739.8 | 861.6 |

Our figures come from lib/jimco_typ_1p20V_25C.lib and lib/jimco_slow_1p08V_125C.lib, written by `python -m jimco.characterise` on the netlists of `signoff extract`. The kit's come from its Liberty files of the same corners.
