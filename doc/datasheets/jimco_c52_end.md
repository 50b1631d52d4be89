<!-- Written by python -m jimco datasheet from the drawn slice, the kit's Liberty and the extracted netlists; do not edit. -->
# jimco_c52_end

The slice closes a (5:2) column on the right. cout1 and cout2 of the last bit enter on the carry tracks and leave on Metal2 at the bottom edge, beside the column's sum and carry pins. It holds no device, so it has no Liberty and no arcs, and it carries the column's SUB strap on Metal4 beside one VSS and one VDD strap.

## Ports

| Pin | Direction | Edge | Description |
|---|---|---|---|
| cout1 | inout | left and bottom | cout1 of the column's last bit, in on track 2 and out on Metal2 |
| cout2 | inout | left and bottom | cout2 of the column's last bit, in on track 3 and out on Metal2 |
| VDD | supply | | power |
| VSS | supply | | ground |
| SUB | supply | | NMOS body and the quiet tap line |

SUB must be tied to 0 V.

## Size

| | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| jimco_c52_end | 4.32 | 5.04 | 21.773 |
