<!-- Written by python -m jimco datasheet from lib/jimco_*.lib, the kit's Liberty and the drive bench; do not edit. -->
# jimco_xorxnor2_1

X = A ^ B and XN = !(A ^ B).

Its Liberty marks it dont_use, so synthesis and resizing never pick it. It is used only where a netlist instantiates it by name.

## Ports

| Pin | Direction | Capacitance, typical (fF) |
|---|---|---|
| A | input | 12.85 (up to 37.1 with the outputs at their maximum load) |
| B | input | 12.33 (up to 36.6 with the outputs at their maximum load) |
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
| typ_1p20V_25C | A to X (kit sg13g2_xor2_1 A to X) | 96.6 | 23.4 | 177/283 | 242/179 | 157/423 | 220/153 | -17.53 | 13.70 |
| typ_1p20V_25C | A to X (kit sg13g2_xor2_1 A to X) | 329.4 | 64.8 | 480/721 | 550/451 | 383/1096 | 563/397 | -53.21 | 13.77 |
| typ_1p20V_25C | A to XN (kit sg13g2_xnor2_1 A to Y) | 96.6 | 23.4 | 260/125 | 219/204 | 666/104 | 221/155 | -17.53 | 13.35 |
| typ_1p20V_25C | A to XN (kit sg13g2_xnor2_1 A to Y) | 329.4 | 64.8 | 665/355 | 544/455 | 1716/260 | 562/400 | -53.21 | 13.29 |
| slow_1p08V_125C | A to X (kit sg13g2_xor2_1 A to X) | 96.6 | 23.4 | 250/472 | 362/268 | 244/659 | 338/247 | -14.21 | 11.06 |
| slow_1p08V_125C | A to X (kit sg13g2_xor2_1 A to X) | 329.4 | 64.8 | 655/1181 | 824/663 | 596/1657 | 857/627 | -43.27 | 10.86 |
| slow_1p08V_125C | A to XN (kit sg13g2_xnor2_1 A to Y) | 96.6 | 23.4 | 420/180 | 324/306 | 1041/171 | 342/248 | -14.21 | 10.74 |
| slow_1p08V_125C | A to XN (kit sg13g2_xnor2_1 A to Y) | 329.4 | 64.8 | 1051/480 | 798/673 | 2634/420 | 858/631 | -43.27 | 10.57 |

Maximum load: X 23.4 fF, XN 23.4 fF.

## Capacitance and leakage

The kit's leakage is that of the kit cells in the size table together.

| Corner | Pin | Capacitance (fF) | Kit pin | Kit (fF) |
|---|---|---|---|---|
| typ_1p20V_25C | A | 12.85 | sg13g2_xor2_1 A | 5.75 |
| typ_1p20V_25C | A | 12.85 | sg13g2_xnor2_1 A | 5.62 |
| slow_1p08V_125C | A | 12.82 | sg13g2_xor2_1 A | 5.31 |
| slow_1p08V_125C | A | 12.82 | sg13g2_xnor2_1 A | 5.20 |

| Corner | Leakage (pW) | Kit (pW) |
|---|---|---|
| typ_1p20V_25C | 149.4 | 379.6 |
| slow_1p08V_125C | 894.7 | 1718.9 |

## Driving A and B

A and B drive X and XN through the pass devices, and the feedback pair holds the old state until the passed level wins. Drive A and B from a cell output or from another XOR-XNOR's output, never through a resistor or a long weak wire. The lowest high is the smallest level on the moving input that still flips the cell. The largest source is the largest resistance from the supply through which it still flips. Both are taken in the worst case of A and B with the other input low or high.

The feedback pair alone finishes two levels: X low with A = B = 0, which the pass devices leave near a PMOS threshold, and XN high with A = B = 1, which they leave near the supply less an NMOS threshold. Its restore time runs from A's half-supply crossing until that output is within 10% of its rail, with 23.4 fF on it.

| Corner | Lowest high (V) | Largest source (kohm) | X low restored (ps) | XN high restored (ps) |
|---|---|---|---|---|
| typ_1p20V_25C | 0.72 | 31.6 | 186 | 757 |
| slow_1p08V_125C | 0.65 | 50.1 | 299 | 1189 |

The inputs charge the outputs through the pass devices, so the supplies give less than the load's C V^2 and the internal energy is negative. What the inputs give shows in their capacitance ranges, which timing analysis takes for its late paths.

Our figures come from lib/jimco_typ_1p20V_25C.lib and lib/jimco_slow_1p08V_125C.lib, written by `python -m jimco.characterise` on the netlists of `signoff extract`. The kit's come from its Liberty files of the same corners. The drive figures come from jimco/benches/drive.py, run by `python -m jimco datasheet` on the same netlist.
