<!-- Written by python -m jimco datasheet from lib/jimco_*.lib and the kit's Liberty; do not edit. -->
# jimco_inv_4

Y = !A.

## Ports

| Pin | Direction | Capacitance, typical (fF) |
|---|---|---|
| A | input | 11.73 |
| Y | output |  |
| VDD | supply | |
| VSS | supply | |

## Size

| | Width (um) | Area (um2) |
|---|---|---|
| jimco_inv_4 | 2.88 | 10.886 |
| sg13g2_inv_4 | 2.88 | 10.886 |

## Timing and energy

Delay and transition are the slowest arc between the pins. Energy is rise plus fall internal energy, the mean over the when conditions.

| Corner | Arc | Slew (ps) | Load (fF) | Delay rise/fall (ps) | Kit (ps) | Transition rise/fall (ps) | Kit (ps) | Energy (fJ) | Kit (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A to Y (kit sg13g2_inv_4 A to Y) | 96.6 | 23.4 | 62/59 | 127/118 | 43/36 | 110/89 | 10.16 | 12.18 |
| typ_1p20V_25C | A to Y (kit sg13g2_inv_4 A to Y) | 329.4 | 64.8 | 172/164 | 363/338 | 129/111 | 311/259 | 12.48 | 11.98 |
| slow_1p08V_125C | A to Y (kit sg13g2_inv_4 A to Y) | 96.6 | 23.4 | 81/76 | 171/162 | 52/44 | 158/131 | 8.33 | 10.32 |
| slow_1p08V_125C | A to Y (kit sg13g2_inv_4 A to Y) | 329.4 | 64.8 | 226/216 | 488/461 | 151/132 | 435/368 | 8.78 | 9.91 |

Maximum load: Y 300 fF.

## Capacitance and leakage

The kit's leakage is that of the kit cells in the size table together.

| Corner | Pin | Capacitance (fF) | Kit pin | Kit (fF) |
|---|---|---|---|---|
| typ_1p20V_25C | A | 11.73 | sg13g2_inv_4 A | 11.22 |
| slow_1p08V_125C | A | 11.26 | sg13g2_inv_4 A | 10.55 |

| Corner | Leakage (pW) | Kit (pW) |
|---|---|---|
| typ_1p20V_25C | 232.0 | 251.9 |
| slow_1p08V_125C | 1213.5 | 1225.7 |

Our figures come from lib/jimco_typ_1p20V_25C.lib and lib/jimco_slow_1p08V_125C.lib, written by `python -m jimco.characterise` on the netlists of `signoff extract`. The kit's come from its Liberty files of the same corners.
