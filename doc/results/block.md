<!-- Written by python -m jimco.block_report (make block-report) at commit 0733432; do not edit. -->
# Routed compressor block

The block registers five 2-bit operands, reduces them with a two-bit (5:2) compressor and registers the 4-bit sum. In flow/block the compressor is made of our row cells, instantiated by name in its Verilog, and the adder behind it is synthesised from kit cells. flow/block_kit is the same block written behaviourally and synthesised from kit cells alone, without our Liberty or LEF. Both go through OpenROAD-flow-scripts on ihp-sg13g2 with the same die (76.8 by 76.44 um), tracks, power grid and 4 ns clock. Every flop is sg13g2_dfrbp_1.

## Area

Areas are the sizes of the masters in each 6_final.odb, summed over the cells between the registers, which OpenSTA finds both in the fanout of a register output and in the fanin of a register data input. In both blocks these are the compressor with its adder. For our block the row cells of the compressor are also given alone. Flops, clock tree, port buffers, tie and fill cells are not counted.

| Block | Counted | Cells | Area (um2) |
|---|---|---|---|
| row cells | row cells of the compressor | 6 jimco_mux2_1, 2 jimco_xor2_1, 10 jimco_xorxnor2_1 | 257.6 |
| row cells | kit cells of the adder | 1 sg13g2_a221oi_1, 1 sg13g2_and2_1, 1 sg13g2_mux2_1, 1 sg13g2_nand2_1, 1 sg13g2_nand3_1, 2 sg13g2_nor2_1, 3 sg13g2_xnor2_1, 1 sg13g2_xor2_1 | 130.6 |
| row cells | every cell between the registers | 29 | 388.3 |
| kit cells | every cell between the registers | 71 | 754.8 |

## Timing and power

Both are taken from 6_final.odb with its SPEF at the typical corner (sg13g2_stdcell_typ_1p20V_25C.lib, and jimco_typ_1p20V_25C.lib for our block). fmax is 1 / (period - slack) of the worst path from a register to a register. Power assumes random operands (each operand bit toggles in half of the cycles, rst_n held high) and a 250 MHz clock.

| Block | Worst path | Slack (ns) | fmax (MHz) | Total power (uW) | Flops (uW) | Logic (uW) | Clock (uW) |
|---|---|---|---|---|---|---|---|
| row cells | `operand[0].flop` to `result_bit[3].flop` | 1.307 | 371 | 680.2 | 416.5 | 225.8 | 37.9 |
| kit cells | `h2[0]$_DFF_PN0_` to `result[2]$_DFF_PN0_` | 2.635 | 733 | 618.9 | 369.4 | 210.3 | 39.2 |

Our block reaches 0.51 times the kit block's fmax, and its cells between the registers take 0.51 times the area.

8 output pins of the row cells block are loaded past their max_capacitance, so the delays of those stages are read beyond the last load point of their tables:

| Pin | Limit (fF) | Load (fF) |
|---|---|---|
| `slice[1].tree_a/X` | 23.4 | 42.3 |
| `slice[0].tree_c/X` | 23.4 | 41.7 |
| `slice[0].tree_a/X` | 23.4 | 41.3 |
| `slice[1].tree_c/X` | 23.4 | 41.1 |
| `slice[1].tree_f/X` | 23.4 | 37.2 |
| `slice[0].tree_f/X` | 23.4 | 37.1 |
| `slice[1].tree_b/X` | 23.4 | 37.0 |
| `slice[0].tree_b/X` | 23.4 | 36.9 |

No output pin of the kit cells block is loaded past its max_capacitance.

### Worst path of the row cells block

The clock reaches the launching flop after 163 ps and the capturing flop after 163 ps, whose setup time is 114 ps. Wire is the delay from the driving pin to the cell's input, and load and slew are at the cell's output.

| Cell | Master | Pins | Wire (ps) | Cell (ps) | Load (fF) | Slew (ps) | Arrival (ps) |
|---|---|---|---|---|---|---|---|
| `operand[0].flop` | sg13g2_dfrbp_1 | CLK to Q | 0 | 318 | 40.9 | 170 | 482 |
| `slice[0].tree_a` | jimco_xorxnor2_1 | A to X | 3 | 431 | 37.7 | 628 | 916 |
| `slice[0].cout1_mux` | jimco_mux2_1 | S to Y | 1 | 350 | 40.6 | 230 | 1267 |
| `slice[1].tree_f` | jimco_xorxnor2_1 | B to X | 3 | 427 | 35.6 | 640 | 1697 |
| `slice[1].tree_g` | jimco_xorxnor2_1 | B to X | 1 | 257 | 10.2 | 902 | 1955 |
| `slice[1].sum_xor` | jimco_xor2_1 | A to Y | 1 | 431 | 17.5 | 355 | 2386 |
| `_11_` | sg13g2_nand3_1 | B to Y | 1 | 162 | 5.7 | 110 | 2549 |
| `_12_` | sg13g2_mux2_1 | S to X | 0 | 149 | 3.1 | 36 | 2698 |
| `_13_` | sg13g2_nor2_1 | B to Y | 0 | 44 | 1.6 | 44 | 2742 |
| `result_bit[3].flop` | sg13g2_dfrbp_1 | D | 0 |  |  | 44 | 2742 |

### Worst path of the kit cells block

The clock reaches the launching flop after 160 ps and the capturing flop after 171 ps, whose setup time is 111 ps. Wire is the delay from the driving pin to the cell's input, and load and slew are at the cell's output.

| Cell | Master | Pins | Wire (ps) | Cell (ps) | Load (fF) | Slew (ps) | Arrival (ps) |
|---|---|---|---|---|---|---|---|
| `h2[0]$_DFF_PN0_` | sg13g2_dfrbp_1 | CLK to Q | 0 | 253 | 27.8 | 91 | 414 |
| `_089_` | sg13g2_o21ai_1 | A1 to Y | 1 | 349 | 37.5 | 391 | 763 |
| `_091_` | sg13g2_nand3_1 | C to Y | 4 | 230 | 13.5 | 164 | 996 |
| `_140_` | sg13g2_a21o_1 | A2 to X | 0 | 160 | 4.1 | 32 | 1156 |
| `_141_` | sg13g2_a22oi_1 | B1 to Y | 0 | 86 | 4.9 | 82 | 1242 |
| `_148_` | sg13g2_o21ai_1 | A2 to Y | 0 | 81 | 6.0 | 62 | 1324 |
| `_149_` | sg13g2_xor2_1 | B to X | 0 | 101 | 1.9 | 47 | 1425 |
| `result[2]$_DFF_PN0_` | sg13g2_dfrbp_1 | D | 0 |  |  | 47 | 1425 |

## How it was made

    make block block-kit
    make block-report

The report runs flow/block/report.tcl in OpenROAD on each block (report_checks -path_delay max from the registers' clock pins to their data pins, -fields {slew cap input_pins}, then report_check_types -max_capacitance -violators, get_fanout and get_fanin between the registers, and report_power).
