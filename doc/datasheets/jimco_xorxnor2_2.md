<!-- Written by python -m jimco datasheet from lib/jimco_*.lib and the kit's Liberty; do not edit. -->
# jimco_xorxnor2_2

X = A ^ B and XN = !(A ^ B).

Its Liberty marks it dont_use, so synthesis and resizing never pick it. It is used only where a netlist instantiates it by name.

## Ports

| Pin | Direction | Capacitance, typical (fF) |
|---|---|---|
| A | input | 10.53 |
| B | input | 9.85 |
| X | output |  |
| XN | output |  |
| VDD | supply | |
| VSS | supply | |

## Size

| | Width (um) | Area (um2) |
|---|---|---|
| jimco_xorxnor2_2 | 4.80 | 18.144 |
| sg13g2_xor2_1 + sg13g2_xnor2_1 | 7.68 | 29.030 |

## Timing and energy

Delay and transition are the slowest arc between the pins. Energy is rise plus fall internal energy, the mean over the when conditions.

| Corner | Arc | Slew (ps) | Load (fF) | Delay rise/fall (ps) | Kit (ps) | Transition rise/fall (ps) | Kit (ps) | Energy (fJ) | Kit (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A to X (kit sg13g2_xor2_1 A to X) | 96.6 | 23.4 | 275/386 | 242/179 | 244/219 | 220/153 | 5.63 | 13.70 |
| typ_1p20V_25C | A to X (kit sg13g2_xor2_1 A to X) | 329.4 | 64.8 | 683/672 | 550/451 | 646/517 | 563/397 | 6.25 | 13.77 |
| typ_1p20V_25C | A to XN (kit sg13g2_xnor2_1 A to Y) | 96.6 | 23.4 | 334/270 | 219/204 | 241/188 | 221/155 | 5.63 | 13.35 |
| typ_1p20V_25C | A to XN (kit sg13g2_xnor2_1 A to Y) | 329.4 | 64.8 | 677/620 | 544/455 | 642/499 | 562/400 | 6.25 | 13.29 |
| slow_1p08V_125C | A to X (kit sg13g2_xor2_1 A to X) | 96.6 | 23.4 | 412/661 | 362/268 | 383/371 | 338/247 | 4.47 | 11.06 |
| slow_1p08V_125C | A to X (kit sg13g2_xor2_1 A to X) | 329.4 | 64.8 | 989/1136 | 824/663 | 1011/877 | 857/627 | 4.71 | 10.86 |
| slow_1p08V_125C | A to XN (kit sg13g2_xnor2_1 A to Y) | 96.6 | 23.4 | 533/416 | 324/306 | 379/319 | 342/248 | 4.47 | 10.74 |
| slow_1p08V_125C | A to XN (kit sg13g2_xnor2_1 A to Y) | 329.4 | 64.8 | 1053/933 | 798/673 | 1004/847 | 858/631 | 4.71 | 10.57 |

Maximum load: X 300 fF, XN 300 fF.

## Capacitance and leakage

The kit's leakage is that of the kit cells in the size table together.

| Corner | Pin | Capacitance (fF) | Kit pin | Kit (fF) |
|---|---|---|---|---|
| typ_1p20V_25C | A | 10.53 | sg13g2_xor2_1 A | 5.75 |
| typ_1p20V_25C | A | 10.53 | sg13g2_xnor2_1 A | 5.62 |
| slow_1p08V_125C | A | 10.35 | sg13g2_xor2_1 A | 5.31 |
| slow_1p08V_125C | A | 10.35 | sg13g2_xnor2_1 A | 5.20 |

| Corner | Leakage (pW) | Kit (pW) |
|---|---|---|
| typ_1p20V_25C | 139.6 | 379.6 |
| slow_1p08V_125C | 744.0 | 1718.9 |

Our figures come from lib/jimco_typ_1p20V_25C.lib and lib/jimco_slow_1p08V_125C.lib, written by `python -m jimco.characterise` on the netlists of `signoff extract`. The kit's come from its Liberty files of the same corners.
