<!-- Written by python -m jimco datasheet from lib/jimco_*.lib and the kit's Liberty; do not edit. -->
# jimco_mux2_1

Y = S ? D1 : D0.

Inputs are legal only with S differing from SN.

Its Liberty marks it dont_use, so synthesis and resizing never pick it. It is used only where a netlist instantiates it by name.

## Ports

| Pin | Direction | Capacitance, typical (fF) |
|---|---|---|
| D0 | input | 2.60 |
| D1 | input | 2.43 |
| S | input | 3.05 |
| SN | input | 2.92 |
| Y | output |  |
| VDD | supply | |
| VSS | supply | |

## Size

| | Width (um) | Area (um2) |
|---|---|---|
| jimco_mux2_1 | 3.84 | 14.515 |
| sg13g2_mux2_1 | 4.80 | 18.144 |

## Timing and energy

Delay and transition are the slowest arc between the pins. Energy is rise plus fall internal energy, the mean over the when conditions.

| Corner | Arc | Slew (ps) | Load (fF) | Delay rise/fall (ps) | Kit (ps) | Transition rise/fall (ps) | Kit (ps) | Energy (fJ) | Kit (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | D0 to Y (kit sg13g2_mux2_1 A0 to X) | 96.6 | 23.4 | 191/194 | 183/204 | 138/96 | 107/93 | 13.47 | 17.60 |
| typ_1p20V_25C | D0 to Y (kit sg13g2_mux2_1 A0 to X) | 329.4 | 64.8 | 409/364 | 359/370 | 362/238 | 273/214 | 13.64 | 17.96 |
| typ_1p20V_25C | S to Y (kit sg13g2_mux2_1 S to X) | 96.6 | 23.4 | 181/178 | 218/238 | 138/97 | 107/88 | 11.00 | 18.72 |
| typ_1p20V_25C | S to Y (kit sg13g2_mux2_1 S to X) | 329.4 | 64.8 | 396/353 | 384/384 | 363/239 | 273/211 | 11.96 | 18.63 |
| slow_1p08V_125C | D0 to Y (kit sg13g2_mux2_1 A0 to X) | 96.6 | 23.4 | 288/297 | 268/302 | 214/159 | 165/150 | 11.02 | 13.40 |
| slow_1p08V_125C | D0 to Y (kit sg13g2_mux2_1 A0 to X) | 329.4 | 64.8 | 614/555 | 534/552 | 560/394 | 421/348 | 10.98 | 13.25 |
| slow_1p08V_125C | S to Y (kit sg13g2_mux2_1 S to X) | 96.6 | 23.4 | 268/267 | 328/361 | 214/159 | 165/144 | 8.90 | 15.40 |
| slow_1p08V_125C | S to Y (kit sg13g2_mux2_1 S to X) | 329.4 | 64.8 | 593/533 | 584/593 | 560/395 | 421/345 | 9.25 | 15.36 |

Maximum load: Y 300 fF.

## Capacitance and leakage

The kit's leakage is that of the kit cells in the size table together.

| Corner | Pin | Capacitance (fF) | Kit pin | Kit (fF) |
|---|---|---|---|---|
| typ_1p20V_25C | D0 | 2.60 | sg13g2_mux2_1 A0 | 2.78 |
| typ_1p20V_25C | S | 3.05 | sg13g2_mux2_1 S | 5.05 |
| slow_1p08V_125C | D0 | 2.50 | sg13g2_mux2_1 A0 | 2.59 |
| slow_1p08V_125C | S | 2.96 | sg13g2_mux2_1 S | 4.64 |

| Corner | Leakage (pW) | Kit (pW) |
|---|---|---|
| typ_1p20V_25C | 137.8 | 246.3 |
| slow_1p08V_125C | 675.9 | 1057.0 |

Our figures come from lib/jimco_typ_1p20V_25C.lib and lib/jimco_slow_1p08V_125C.lib, written by `python -m jimco.characterise` on the netlists of `signoff extract`. The kit's come from its Liberty files of the same corners.
