<!-- Written by python -m jimco datasheet from the drawn slice, the kit's Liberty and the extracted netlists; do not edit. -->
# jimco_decap_slice_mim

The slice is jimco_decap_slice with a cap_cmim between VDD and VSS over it. The MIM's top plate is TopMetal1 on VDD and its bottom plate Metal5 on VSS, joined to the Metal4 straps by Via4. The slice takes Metal5 and TopMetal1 over its whole area, so the block's power grid must not run Metal5 or TopMetal1 stripes across it. TopMetal1 keeps 0.82 um from every edge, so that two such slices may abut.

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
| jimco_decap_slice_mim | 3.84 | 5.04 | 19.354 |
| sg13g2_decap_4 | 1.92 | 3.78 | 7.258 |
| sg13g2_decap_8 | 3.36 | 3.78 | 12.701 |

The kit's width is its Liberty area over its row height.

## Decoupling

Capacitance is taken between VDD and VSS at the corner's supply from a small-signal AC run at 1 MHz, with SUB and the feed-throughs at 0 V. Leakage is the DC current from VDD.

| Cell | Corner | Capacitance (fF) | Capacitance per um (fF/um) | Leakage per um (pA/um) |
|---|---|---|---|---|
| jimco_decap_slice_mim | typ_1p20V_25C | 52.47 | 13.66 | 258.9 |
| jimco_decap_slice_mim | slow_1p08V_125C | 50.31 | 13.10 | 70.0 |
| jimco_decap_slice | typ_1p20V_25C | 46.03 | 11.99 | 258.9 |
| jimco_decap_slice | slow_1p08V_125C | 43.87 | 11.42 | 70.0 |
| sg13g2_decap_4 | typ_1p20V_25C | 18.02 | 9.39 | 170.5 |
| sg13g2_decap_4 | slow_1p08V_125C | 17.21 | 8.97 | 47.1 |
| sg13g2_decap_8 | typ_1p20V_25C | 35.71 | 10.63 | 194.8 |
| sg13g2_decap_8 | slow_1p08V_125C | 34.09 | 10.15 | 53.9 |

The figures come from jimco/benches/decap.py, run by `python -m jimco datasheet` on the netlists of `signoff extract`.
