<!-- Written by python -m jimco datasheet from the drawn slice, the kit's Liberty and the extracted netlists; do not edit. -->
# jimco_tap_slice

The slice adds a ptap1 strip on SUB above the VSS rail, joined to the tap line on Metal2, and an ntap1 block on VDD under the rail's ntap1, for a column that needs more substrate and well contacts than its slices hold. It carries one VSS and one VDD strap on Metal4.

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
| jimco_tap_slice | 2.88 | 5.04 | 14.515 |
