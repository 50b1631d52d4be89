<!-- Written by python -m jimco datasheet from the drawn slice, the kit's Liberty and the extracted netlists; do not edit. -->
# jimco_c52_tie

The slice opens a (5:2) column on the left and ties cin1 and cin2 of bit 0 low. A diode-connected PMOS holds an NMOS on, whose drain holds a second PMOS on, whose drain holds the two output NMOS on, so no gate sits on a rail. It carries the column's SUB strap on Metal4 beside one VSS and one VDD strap.

## Ports

| Pin | Direction | Edge | Description |
|---|---|---|---|
| cin1 | output | right | low, to cin1 of bit 0 on track 2 |
| cin2 | output | right | low, to cin2 of bit 0 on track 3 |
| VDD | supply | | power |
| VSS | supply | | ground |
| SUB | supply | | NMOS body and the quiet tap line |

SUB must be tied to 0 V.

## Size

| | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| jimco_c52_tie | 4.32 | 5.04 | 21.773 |
| sg13g2_tielo | 1.92 | 3.78 | 7.258 |

The kit's width is its Liberty area over its row height.

## Leakage

| Corner | jimco_c52_tie (pW) | sg13g2_tielo (pW) |
|---|---|---|
| typ_1p20V_25C | 69.0 | 57.8 |
| slow_1p08V_125C | 13.6 | 12.6 |

Our leakage comes from lib/jimco_typ_1p20V_25C.lib and lib/jimco_slow_1p08V_125C.lib, written by `python -m jimco.characterise`, and the kit's from its Liberty.
