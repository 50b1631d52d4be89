<!-- Written by python -m jimco datasheet from lib/jimco_*.lib and the kit's Liberty; do not edit. -->
# jimco_inv_2

Y = !A.

## Ports

| Pin | Direction | Capacitance, typical (fF) |
|---|---|---|
| A | input | 5.94 |
| Y | output |  |
| VDD | supply | |
| VSS | supply | |

## Size

| | Width (um) | Area (um2) |
|---|---|---|
| jimco_inv_2 | 1.92 | 7.258 |
| sg13g2_inv_2 | 1.92 | 7.258 |

## Timing and energy

Delay and transition are the slowest arc between the pins. Energy is rise plus fall internal energy, the mean over the when conditions.

| Corner | Arc | Slew (ps) | Load (fF) | Delay rise/fall (ps) | Kit (ps) | Transition rise/fall (ps) | Kit (ps) | Energy (fJ) | Kit (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A to Y (kit sg13g2_inv_2 A to Y) | 96.6 | 23.4 | 82/76 | 127/117 | 59/47 | 109/88 | 5.23 | 6.10 |
| typ_1p20V_25C | A to Y (kit sg13g2_inv_2 A to Y) | 329.4 | 64.8 | 237/221 | 363/336 | 172/142 | 310/257 | 5.95 | 6.07 |
| slow_1p08V_125C | A to Y (kit sg13g2_inv_2 A to Y) | 96.6 | 23.4 | 106/98 | 171/161 | 83/67 | 158/130 | 4.41 | 5.24 |
| slow_1p08V_125C | A to Y (kit sg13g2_inv_2 A to Y) | 329.4 | 64.8 | 302/284 | 487/459 | 225/186 | 434/367 | 4.52 | 4.90 |

Maximum load: Y 300 fF.

## Capacitance and leakage

The kit's leakage is that of the kit cells in the size table together.

| Corner | Pin | Capacitance (fF) | Kit pin | Kit (fF) |
|---|---|---|---|---|
| typ_1p20V_25C | A | 5.94 | sg13g2_inv_2 A | 5.67 |
| slow_1p08V_125C | A | 5.70 | sg13g2_inv_2 A | 5.34 |

| Corner | Leakage (pW) | Kit (pW) |
|---|---|---|
| typ_1p20V_25C | 116.0 | 126.0 |
| slow_1p08V_125C | 606.8 | 612.9 |

Our figures come from lib/jimco_typ_1p20V_25C.lib and lib/jimco_slow_1p08V_125C.lib, written by `python -m jimco.characterise` on the netlists of `signoff extract`. The kit's come from its Liberty files of the same corners.
