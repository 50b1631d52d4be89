<!-- Written by python -m jimco datasheet from lib/jimco_*.lib and the kit's Liberty; do not edit. -->
# jimco_inv_1

Y = !A.

## Ports

| Pin | Direction | Capacitance, typical (fF) |
|---|---|---|
| A | input | 3.07 |
| Y | output |  |
| VDD | supply | |
| VSS | supply | |

## Size

| | Width (um) | Area (um2) |
|---|---|---|
| jimco_inv_1 | 1.44 | 5.443 |
| sg13g2_inv_1 | 1.44 | 5.443 |

## Timing and energy

Delay and transition are the slowest arc between the pins. Energy is rise plus fall internal energy, the mean over the when conditions.

| Corner | Arc | Slew (ps) | Load (fF) | Delay rise/fall (ps) | Kit (ps) | Transition rise/fall (ps) | Kit (ps) | Energy (fJ) | Kit (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A to Y (kit sg13g2_inv_1 A to Y) | 96.6 | 23.4 | 115/103 | 127/118 | 102/77 | 110/89 | 3.41 | 3.46 |
| typ_1p20V_25C | A to Y (kit sg13g2_inv_1 A to Y) | 329.4 | 64.8 | 331/300 | 363/337 | 278/213 | 310/258 | 3.59 | 3.41 |
| slow_1p08V_125C | A to Y (kit sg13g2_inv_1 A to Y) | 96.6 | 23.4 | 159/143 | 172/162 | 156/125 | 159/132 | 2.91 | 2.97 |
| slow_1p08V_125C | A to Y (kit sg13g2_inv_1 A to Y) | 329.4 | 64.8 | 444/405 | 489/460 | 412/330 | 435/368 | 2.92 | 2.87 |

Maximum load: Y 300 fF.

## Capacitance and leakage

The kit's leakage is that of the kit cells in the size table together.

| Corner | Pin | Capacitance (fF) | Kit pin | Kit (fF) |
|---|---|---|---|---|
| typ_1p20V_25C | A | 3.07 | sg13g2_inv_1 A | 2.87 |
| slow_1p08V_125C | A | 2.95 | sg13g2_inv_1 A | 2.70 |

| Corner | Leakage (pW) | Kit (pW) |
|---|---|---|
| typ_1p20V_25C | 58.0 | 63.0 |
| slow_1p08V_125C | 303.5 | 306.5 |

Our figures come from lib/jimco_typ_1p20V_25C.lib and lib/jimco_slow_1p08V_125C.lib, written by `python -m jimco.characterise` on the netlists of `signoff extract`. The kit's come from its Liberty files of the same corners.
