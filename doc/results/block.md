<!-- Written by python -m jimco.block_report (make block-report) at commit cf7340d; do not edit. -->
# Routed compressor block

The block registers five 2-bit operands, reduces them with a two-bit (5:2) compressor and registers the 4-bit sum. In flow/block the compressor is made of our row cells, instantiated by name in its Verilog, and the adder behind it is synthesised from kit cells. flow/block_kit is the same block written behaviourally and synthesised from kit cells alone, without our Liberty or LEF. Both go through OpenROAD-flow-scripts on ihp-sg13g2 with the same die (76.8 by 76.44 um), tracks, power grid and 4 ns clock. Every flop is sg13g2_dfrbp_1.

## Area

Areas are the sizes of the masters in each 6_final.odb, summed over the cells between the registers, which OpenSTA finds both in the fanout of a register output and in the fanin of a register data input. In both blocks these are the compressor with its adder. For our block the row cells of the compressor are also given alone. Flops, clock tree, port buffers, tie and fill cells are not counted, and neither is bit 0's cin1 stage, which only a tie cell drives.

| Block | Counted | Cells | Area (um2) |
|---|---|---|---|
| row cells | row cells of the compressor | 11 jimco_inv_0, 1 jimco_inv_1, 2 jimco_inv_2, 1 jimco_inv_4, 6 jimco_mux2_1, 2 jimco_xor2_1, 2 jimco_xorxnor2_1, 8 jimco_xorxnor2_2 | 377.4 |
| row cells | kit cells of the adder | 1 sg13g2_a221oi_1, 1 sg13g2_and2_1, 1 sg13g2_mux2_1, 1 sg13g2_nand2_1, 1 sg13g2_nand3_1, 2 sg13g2_nor2_1, 3 sg13g2_xnor2_1, 1 sg13g2_xor2_1 | 130.6 |
| row cells | every cell between the registers | 44 | 508.0 |
| kit cells | every cell between the registers | 71 | 754.8 |

## Timing and power

Both are taken from 6_final.odb with its SPEF at the typical corner (sg13g2_stdcell_typ_1p20V_25C.lib, and jimco_typ_1p20V_25C.lib for our block). fmax is 1 / (period - slack) of the worst path from a register to a register. Power assumes random operands (each operand bit toggles in half of the cycles, rst_n held high) and a 250 MHz clock.

| Block | Worst path | Slack (ns) | fmax (MHz) | Total power (uW) | Flops (uW) | Logic (uW) | Clock (uW) |
|---|---|---|---|---|---|---|---|
| row cells | `operand[0].flop` to `result_bit[3].flop` | 1.618 | 420 | 665.6 | 352.2 | 274.3 | 39.0 |
| kit cells | `h2[0]$_DFF_PN0_` to `result[2]$_DFF_PN0_` | 2.635 | 733 | 618.9 | 369.4 | 210.3 | 39.2 |

Our block reaches 0.57 times the kit block's fmax, and its cells between the registers take 0.67 times the area.

No output pin of the row cells block is loaded past its max_capacitance.

No output pin of the kit cells block is loaded past its max_capacitance.

### XOR-XNOR links

An XOR-XNOR output that drives another XOR-XNOR's input carries that input's pass devices, so these nets are listed with their loads as OpenSTA takes them for the max_capacitance check. The pins' figure is the larger of the rising and falling sums over the driven pins, each at the upper end of its capacitance range in the Liberty where it has one, and the wire is the net's total in 6_final.spef, coupling included.

| Net | Driver | Driven pins | Pins (fF) | Wire (fF) | Load (fF) | Limit (fF) |
|---|---|---|---|---|---|---|
| `slice[1].c` | `slice[1].tree_c/X` (jimco_xorxnor2_2) | `slice[1].cout2_mux/S`, `slice[1].tree_g/A` | 40.13 | 1.53 | 41.66 | 300.0 |
| `slice[0].c` | `slice[0].tree_c/X` (jimco_xorxnor2_2) | `slice[0].cout2_mux/S`, `slice[0].tree_g/A` | 40.13 | 1.49 | 41.62 | 300.0 |
| `slice[0].f` | `slice[0].tree_f/X` (jimco_xorxnor2_2) | `slice[0].tree_g/B` | 36.58 | 0.51 | 37.09 | 300.0 |
| `slice[1].f` | `slice[1].tree_f/X` (jimco_xorxnor2_2) | `slice[1].tree_g/B` | 36.58 | 0.30 | 36.88 | 300.0 |
| `slice[0].a` | `slice[0].tree_a/X` (jimco_xorxnor2_2) | `slice[0].cout1_mux/S`, `slice[0].tree_c/A` | 13.58 | 2.42 | 16.00 | 300.0 |
| `slice[1].a` | `slice[1].tree_a/X` (jimco_xorxnor2_2) | `slice[1].cout1_mux/S`, `slice[1].tree_c/A` | 13.58 | 1.58 | 15.16 | 300.0 |
| `slice[1].b` | `slice[1].tree_b/X` (jimco_xorxnor2_2) | `slice[1].tree_c/B` | 9.85 | 0.29 | 10.14 | 300.0 |
| `slice[0].b` | `slice[0].tree_b/X` (jimco_xorxnor2_2) | `slice[0].tree_c/B` | 9.85 | 0.24 | 10.09 | 300.0 |

Each of the 8 links is within its driver's max_capacitance.

### Worst path of the row cells block

The clock reaches the launching flop after 163 ps and the capturing flop after 169 ps, whose setup time is 113 ps. Wire is the delay from the driving pin to the cell's input, and load and slew are at the cell's output.

| Cell | Master | Pins | Wire (ps) | Cell (ps) | Load (fF) | Slew (ps) | Arrival (ps) |
|---|---|---|---|---|---|---|---|
| `operand[0].flop` | sg13g2_dfrbp_1 | CLK to Q | 0 | 204 | 5.3 | 27 | 366 |
| `slice[0].stage_x1` | jimco_inv_0 | A to Y | 0 | 121 | 9.5 | 146 | 487 |
| `slice[0].tree_a` | jimco_xorxnor2_2 | A to X | 0 | 343 | 16.0 | 171 | 831 |
| `slice[0].cout1_mux` | jimco_mux2_1 | S to Y | 0 | 140 | 4.3 | 35 | 971 |
| `slice[1].stage_cin1` | jimco_inv_0 | A to Y | 0 | 129 | 10.0 | 153 | 1101 |
| `slice[1].tree_f` | jimco_xorxnor2_2 | B to X | 0 | 464 | 35.3 | 301 | 1566 |
| `slice[1].tree_g` | jimco_xorxnor2_1 | B to X | 1 | 193 | 8.9 | 482 | 1760 |
| `slice[1].sum_xor` | jimco_xor2_1 | A to Y | 0 | 335 | 17.9 | 277 | 2094 |
| `_11_` | sg13g2_nand3_1 | B to Y | 1 | 151 | 6.0 | 102 | 2246 |
| `_12_` | sg13g2_mux2_1 | S to X | 0 | 146 | 3.1 | 36 | 2393 |
| `_13_` | sg13g2_nor2_1 | B to Y | 0 | 45 | 1.8 | 43 | 2438 |
| `result_bit[3].flop` | sg13g2_dfrbp_1 | D | 0 |  |  | 43 | 2438 |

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

The report runs flow/block/report.tcl in OpenROAD on each block (report_checks -path_delay max from the registers' clock pins to their data pins, -fields {slew cap input_pins}, then report_check_types -max_capacitance -violators, get_fanout and get_fanin between the registers, and report_power). The link loads are added up by the report from the Liberty files, 6_final.v and 6_final.spef, and tests/test_link_loads.py compares them with report_check_types -max_capacitance -verbose -net in OpenSTA (flow/block/net_load.tcl).
