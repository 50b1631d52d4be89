<!-- Written by python -m jimco datasheet from the drawn slice, the kit's Liberty and the extracted netlists; do not edit. -->
# jimco_fill_slice_2

The slice is a spacer of 2 columns (0.48 um each) with the frame of every slice (rails, NWell, ntap1 under VDD and the quiet tap line) and no device. It has no supply straps.

The carry tracks run through on Metal3, so the slice can stand between two (5:2) slices or between a slice and an end slice of a column.

## Ports

| Pin | Direction | Edge | Description |
|---|---|---|---|
| feed1 | inout | left and right | carry feed-through on track 2, from cout1 on the left to cin1 on the right |
| feed2 | inout | left and right | carry feed-through on track 3, from cout2 on the left to cin2 on the right |
| VDD | supply | | power |
| VSS | supply | | ground |
| SUB | supply | | NMOS body and the quiet tap line |

SUB must be tied to 0 V.

## Size

| | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| jimco_fill_slice_2 | 0.96 | 5.04 | 4.838 |
| sg13g2_fill_2 | 0.96 | 3.78 | 3.629 |

The kit's width is its Liberty area over its row height.
