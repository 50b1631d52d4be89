<!-- Written by python -m jimco datasheet from lib/jimco_*.lib and the kit's Liberty; do not edit. -->
# jimco_inv_0

Y = !A.

## Ports

| Pin | Direction | Capacitance, typical (fF) |
|---|---|---|
| A | input | 1.40 |
| Y | output |  |
| VDD | supply | |
| VSS | supply | |

## Size

| | Width (um) | Area (um2) |
|---|---|---|
| jimco_inv_0 | 1.44 | 5.443 |
| sg13g2_inv_1 | 1.44 | 5.443 |

## Timing and energy

Delay and transition are the slowest arc between the pins. Energy is rise plus fall internal energy, the mean over the when conditions.

| Corner | Arc | Slew (ps) | Load (fF) | Delay rise/fall (ps) | Kit (ps) | Transition rise/fall (ps) | Kit (ps) | Energy (fJ) | Kit (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A to Y (kit sg13g2_inv_1 A to Y) | 96.6 | 23.4 | 292/180 | 127/118 | 344/183 | 110/89 | 1.62 | 3.46 |
| typ_1p20V_25C | A to Y (kit sg13g2_inv_1 A to Y) | 329.4 | 64.8 | 812/514 | 363/337 | 931/495 | 310/258 | 1.63 | 3.41 |
| slow_1p08V_125C | A to Y (kit sg13g2_inv_1 A to Y) | 96.6 | 23.4 | 448/279 | 172/162 | 550/310 | 159/132 | 1.35 | 2.97 |
| slow_1p08V_125C | A to Y (kit sg13g2_inv_1 A to Y) | 329.4 | 64.8 | 1230/779 | 489/460 | 1490/840 | 435/368 | 1.32 | 2.87 |

Maximum load: Y 300 fF.

## Capacitance and leakage

The kit's leakage is that of the kit cells in the size table together.

| Corner | Pin | Capacitance (fF) | Kit pin | Kit (fF) |
|---|---|---|---|---|
| typ_1p20V_25C | A | 1.40 | sg13g2_inv_1 A | 2.87 |
| slow_1p08V_125C | A | 1.36 | sg13g2_inv_1 A | 2.70 |

| Corner | Leakage (pW) | Kit (pW) |
|---|---|---|
| typ_1p20V_25C | 15.8 | 63.0 |
| slow_1p08V_125C | 72.8 | 306.5 |

Our figures come from lib/jimco_typ_1p20V_25C.lib and lib/jimco_slow_1p08V_125C.lib, written by `python -m jimco.characterise` on the netlists of `signoff extract`. The kit's come from its Liberty files of the same corners.
