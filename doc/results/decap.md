<!-- Written by python -m jimco.benches.decap_study at commit 72b0e0e; do not edit. -->
# Decap slices against kit decap cells

The slice column of c52_vs_kit (4 jimco_c52_slice, 4 bits) runs once as drawn and once with a jimco_decap_slice after every bit, and the kit column of sg13g2_xor2_1 and sg13g2_mux2_1 runs once as drawn and once with 6 sg13g2_decap_8, the nearest whole number of cells to the same area (4 x 3.84 x 5.04 = 77.41 um2 against 6 x 3.36 x 3.78 = 76.20 um2). Each decap cell sits on the column's own VDD and VSS, and the decap slice has SUB, feed1 and feed2 on VSS. All four columns run the CI's 32 random vectors (seed 1) with sg13g2_buf_1 on every pin, at the vector periods of c52_vs_kit, and take the same figures per vector. The buffers draw from the same supply node as the column, as in c52_vs_kit.

| Decap | Cells | Area (um2) | Capacitance, typ_1p20V_25C (fF) | Capacitance, slow_1p08V_125C (fF) |
|---|---|---|---|---|
| jimco_decap_slice | 4 | 77.41 | 184 | 175 |
| sg13g2_decap_8 | 6 | 76.20 | 214 | 205 |

## Supply impedance

A capacitor across an ideal source carries no current, so c52_vs_kit itself cannot show what a decap does (design review P5). Here every column is fed from an ideal source through 17.9 ohm and 1 nH in series, in VDD and again in VSS, and the current reported is the current through that impedance, which is what the customer's rails carry. We put the impedance in the VSS return as well because the ground rails, straps and bond wire are drawn like the supply's, so the decap serves the whole loop.

The inductance is an assumption and not a measurement. We take one bond wire of about 1 nH for each net, because neither the kit nor any other file on this machine states a package inductance.

The resistance is a lumped estimate from the sheet and cut resistances in the kit's sg13g2_tech.lef (Metal1 0.135, Metal4 0.103 and Metal5 0.103 ohm per square, 20 ohm a cut of Via1 to Via4) and the geometry of the column. The column is 4 slices of 34.08 um (136.32 um) with a 0.44 um Metal1 rail of each net along it. Every slice has one Metal4 strap of each net, 0.8 um wide and 5.04 um tall, joined to its rail by one cut each of Via1, Via2 and Via3. The block's power grid (flow/block/pdn.tcl) has Metal5 stripes 0.84 um wide at a pitch of 15.12 um. We take one stripe of each net along the column, fed from both ends, and 4 cuts of Via4 where it crosses a strap. A run of metal with its load spread evenly along it counts a third of its resistance, its mean drop over its current.

| Part | Arithmetic | Resistance (ohm) |
|---|---|---|
| Metal1 rail | 0.135 x 17.04 / 0.44 / 3, two sides of each of 4 straps in parallel | 0.218 |
| Via1 to Via3 | (20 + 20 + 20) / 1, 4 stacks in parallel | 15.000 |
| Metal4 strap | 0.103 x 2.52 / 0.8, 4 straps in parallel | 0.081 |
| Via4 | 20 / 4, 4 crossings in parallel | 1.250 |
| Metal5 stripe | 0.103 x 68.16 / 0.84 / 3, two halves in parallel | 1.393 |
| Total, each of VDD and VSS | | 17.942 |

The single-cut stacks under the straps set most of the resistance. The tech LEF's values are those of the kit's high-resistance corner (the typical ITF file gives 0.110 and 0.088 ohm per square and 9 ohm a cut), so the estimate is on the high side. Because the VDD and VSS stripes lie half a pitch (7.56 um) apart, a 5.04 um row can lie under only one of them, and the other net would reach the column through a Metal4 strap of the block, which the estimate leaves out.

## Figures

Peak and RMS current are the largest over the vectors, each taken over the vector's period. A miss is a vector in which the slice column's figure is not below that of the kit column with the same decap state. Delay runs from the earliest input crossing to the latest output crossing, and energy is the mean over the vectors of the energy delivered by the ideal source.

| Corner | Column | Decap | Peak (uA) | RMS (uA) | Peak misses | RMS misses | Worst delay (ps) | Energy (fJ) | Wrong | Late |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | slice | none | 1608 | 419.3 | 8 | 15 | 1194 | 548.6 | 0 | 0 |
| typ_1p20V_25C | slice | 4 jimco_decap_slice | 1649 | 420.7 | 10 | 15 | 1196 | 549.0 | 0 | 0 |
| typ_1p20V_25C | kit | none | 1687 | 430.0 |  |  | 632 | 473.0 | 0 | 0 |
| typ_1p20V_25C | kit | 6 sg13g2_decap_8 | 1705 | 431.1 |  |  | 635 | 473.6 | 0 | 0 |
| slow_1p08V_125C | slice | none | 928 | 235.8 | 27 | 15 | 1873 | 443.7 | 0 | 0 |
| slow_1p08V_125C | slice | 4 jimco_decap_slice | 977 | 237.4 | 23 | 15 | 1874 | 444.1 | 0 | 0 |
| slow_1p08V_125C | kit | none | 902 | 242.6 |  |  | 1005 | 383.4 | 0 | 0 |
| slow_1p08V_125C | kit | 6 sg13g2_decap_8 | 968 | 243.9 |  |  | 1006 | 383.6 | 0 | 0 |

At typ_1p20V_25C the decap slices take the slice column's largest peak current from 1608 to 1649 uA and its largest RMS current from 419 to 421 uA. The kit decap cells take the kit column's from 1687 to 1705 uA and from 430 to 431 uA.

At slow_1p08V_125C the decap slices take the slice column's largest peak current from 928 to 977 uA and its largest RMS current from 236 to 237 uA. The kit decap cells take the kit column's from 902 to 968 uA and from 243 to 244 uA.
