# Jimco

Jimco draws arithmetic cells for IHP SG13G2 at 1.2 V with the thin-oxide devices sg13_lv_nmos and
sg13_lv_pmos, and writes every view a digital flow needs. A Python generator on gdstk places our own
device primitives in rows on the kit's CoreSite. The main product will be a pitch-matched (5:2)
compressor column for a 16-bit multiply-accumulate datapath.

## Cells

| Cell | Function | Ports | Size (um) | Transistors |
|---|---|---|---|---|
| jimco_xorxnor2_1 | X = A ^ B, XN = !(A ^ B) | A B X XN VDD VSS | 3.84 by 3.78 | 10 |
| jimco_xorxnor2_2 | X = A ^ B, XN = !(A ^ B), restored outputs | A B X XN VDD VSS | 4.80 by 3.78 | 14 |
| jimco_mux2_1 | Y = S ? D1 : D0, legal only with SN = !S | D0 D1 S SN Y VDD VSS | 3.84 by 3.78 | 10 |
| jimco_xor2_1 | Y = A ^ B | A B Y VDD VSS | 3.36 by 3.78 | 10 |
| jimco_inv_0 | Y = !A, NMOS and PMOS 0.30 um | A Y VDD VSS | 1.44 by 3.78 | 2 |
| jimco_inv_1 | Y = !A, NMOS 0.74 um and PMOS 1.12 um | A Y VDD VSS | 1.44 by 3.78 | 2 |
| jimco_inv_2 | Y = !A, two fingers of jimco_inv_1's devices | A Y VDD VSS | 1.92 by 3.78 | 4 |
| jimco_inv_4 | Y = !A, four fingers of jimco_inv_1's devices | A Y VDD VSS | 2.88 by 3.78 | 8 |

The composite XOR-XNOR gives both outputs from pass devices with a restoring feedback pair, so its
inputs drive its outputs directly and its input capacitance depends on the output load. Its feedback
PMOS is narrow and long (0.30 by 0.26 um), so that a passed level that has sagged through other
XOR-XNOR cells still overturns the pair. Its datasheet states the drive that A and B need. The
multiplexer is two tri-state inverters on a shared node and an output inverter. With both selects
low, both PMOS halves are on, so Y is pulled low unless D0 and D1 are both high, when it holds. The
output XOR is a NOR2 into an AOI21 in static CMOS and drives the slice outputs. Inside a slice every
cell is drawn without its ptap1 strip under VSS.

jimco_xorxnor2_2 is the same core at smaller sizes with its pass outputs on inner nets Xi and XNi,
followed by a restoring inverter pair (X = !XNi, XN = !Xi), so the two outputs still move together
and the output load no longer reaches A and B. The pass devices are 0.30 um NMOS and 0.39 um PMOS,
the feedback pair is 0.30 by 0.26 um and 0.15 by 0.26 um, and the inverters are 0.30 um and 0.45 um.
The feedback PMOS is too narrow for a contact, so it runs on a strip between the wide diffusions on
either side, and each feedback gate has exactly one contact, as in jimco_xorxnor2_1. The outputs take
any load of the grid, up to 300 fF.

The inverters are the slice's input stage, which the second sizing study places in front of the
pass devices, and the first of the support row cells. jimco_inv_0 has the narrowest NMOS and PMOS
that hold a contact on each diffusion, for a stage that spreads the charge of the pass network over
its edge. jimco_inv_1, _2 and _4 take the device sizes of sg13g2_inv_1 in one, two and four fingers
and the kit's widths. Each has its output on Metal1 columns over the output diffusions and its input
on a poly bar across the gates, contacted right of the output.

The multiplexer is legal only with SN = !S and the XOR-XNOR cells' inputs drive pass devices, and
no synthesis or resizing tool knows either, so all three are marked dont_use. They
are used only where a netlist instantiates them by name. jimco_xor2_1 and the inverters stay free for
synthesis. Every signal pin of the row cells has at least two access points on the tracks in each
orientation, which tests/test_pin_access.py counts with TritonRoute's pin access on the block's
tracks. The multiplexer's inputs have Metal1 stubs on routing columns of their own
(x = 0.24 um + k 0.48 um), clear of its Metal2 jumper.

## Slices

| Slice | Function | Ports | Size (um) | Transistors |
|---|---|---|---|---|
| jimco_fa_slice | S = A ^ B ^ CI, CO = (A & B) \| (A & CI) \| (B & CI) | A B CI S CO VDD VSS SUB | 13.92 by 5.04 | 34 |
| jimco_c52_slice | (5:2) compressor: sum, carry, cout1, cout2 of x1 to x5, cin1 and cin2 | x1 x2 x3 x4 x5 cin1 cin2 sum carry cout1 cout2 VDD VSS SUB | 46.56 by 5.04 | 118 |

A slice is a row of the central cells in a frame 5.04 um tall that adds a quiet substrate tap line
(SUB), a VDD and a VSS strap on Metal4, and the wiring over the cells. The full-adder slice is one
XOR-XNOR (P, PN = A ^ B), one output XOR (S = P ^ CI) and one multiplexer (CO = P ? CI : A). A and B
enter through a jimco_inv_1 each, and the XOR-XNOR takes the inverted pins, whose XOR is that of the
pins. The charge of P and PN therefore comes from inside the slice, not from the cell that holds the
other pin, so the Liberty, taken with ideal sources on the side inputs, also holds where cells drive
them. The multiplexer takes A itself. CI enters on the left edge and CO leaves on the right edge,
both on Metal3 track 2, so full-adder slices abut into a ripple-carry adder. A and B are at the top
edge and S at the bottom edge, on Metal2. Inside a slice the cells have no ptap1 strip of their own
and every NMOS body is on SUB, a port apart from VSS. doc/slice_template.rst gives every number of
the frame.

The (5:2) slice follows the second architecture of the Gu and Chang paper, whose critical path is
four XOR delays and one multiplexer delay. It holds five XOR-XNOR cells (A = x1 ^ x2, B = x3 ^ x4,
C = A ^ B, F = x5 ^ cin1, G = C ^ F), one output XOR (sum = G ^ cin2) and three multiplexers
(cout1 = A ? x3 : x1, cout2 = C ? cin1 : x4, carry = G ? cin2 : x5). x1 to x5 are at the top edge,
sum and carry at the bottom edge, cin1 and cin2 on the left edge and cout1 and cout2 on the right
edge on Metal3 tracks 2 and 3, so that cout1 and cout2 of bit k abut cin1 and cin2 of bit k+1.

The slice is drawn at the point that the second sizing study chose. Each input that reaches a pass
device (x1 to x5 and cin1) enters through a jimco_inv_0 inside the slice, and the XOR tree takes the
inverted inputs, whose XORs are those of the inputs. The muxes take their data from the pins
themselves, so a pin sees one small gate and mux data gates, whose charge hardly depends on the other
inputs. cin2 reaches only gates and has no stage. A, B, C and F are jimco_xorxnor2_2, so each link from
one XOR-XNOR into the next is driven by a restoring pair, and G is jimco_xorxnor2_1. From left to
right the cells are sum, carry, G, the stages of x5 and cin1, F, cout2, C, the stages of x3 and x4, B,
the stages of x1 and x2, A and cout1. The first drawing, a row of nine lone central cells 34.08 um
wide, stays in the generator as the sizing study's order "drawn".

Support slices stand between and beside the (5:2) slices of a column. All but the tie slice hold
no logic, so they have no Liberty and no arcs. The spacers, tap and decap slices carry the carry
tracks through on Metal3 tracks 2 and 3 as feed1 and feed2, which are one net from the left edge to
the right edge.

| Slice | Job | Size (um) | Transistors |
|---|---|---|---|
| jimco_fill_slice_1, _2, _4 | spacers of 1, 2 and 4 columns | 0.48, 0.96 and 1.92 by 5.04 | 0 |
| jimco_tap_slice | extra ptap1 on SUB and ntap1 on VDD, with a VDD and a VSS strap | 2.88 by 5.04 | 0 |
| jimco_decap_slice | MOS capacitance between VDD and VSS, with a VDD and a VSS strap | 3.84 by 5.04 | 4 |
| jimco_decap_slice_mim | jimco_decap_slice with a cap_cmim over it | 3.84 by 5.04 | 4 and a MIM |
| jimco_c52_tie | left end of a (5:2) column: cin1 and cin2 of bit 0 tied low, a SUB strap | 4.32 by 5.04 | 5 |
| jimco_c52_end | right end of a (5:2) column: cout1 and cout2 to the bottom edge, a SUB strap | 4.32 by 5.04 | 0 |

The fill slices are too narrow for the straps. A feed wire of a single column is short of the Metal3
area rule, so its middle grows away from the other carry track, and the narrowest tap line's pSD
grows upwards for its area rule. The decap slice holds two NMOS with their gates on VDD and two PMOS
with their gates on VSS, 1 um long as in the kit's decap cells. Its datasheet, written by `python -m
jimco datasheet` with jimco/benches/decap.py on the extracted netlists, gives 11.99 fF/um at
typ_1p20V_25C, against 9.39 fF/um for sg13g2_decap_4 and 10.63 fF/um for sg13g2_decap_8, and the
cap_cmim variant 13.66 fF/um. That variant takes Metal5 and TopMetal1 over its whole area, so the
block's power grid must leave both layers off it. The end slice carries the column's SUB strap on
Metal4, where the block joins SUB to its VSS grid. It holds no device, so unlike the plan's table it
has no Liberty. The tie slice carries the same strap and ties cin1 and cin2 low through our own
tie-low stage, a diode-connected PMOS that holds an NMOS on, then a PMOS and the two output NMOS, so
that no gate sits on a rail. Its Liberty gives the two constant outputs and the leakage. The driver
slice jimco_c52_drv, the other left end, is not drawn yet.

jimco/router.py lays the wiring: Metal3 trunks on the slice's 12 tracks, Metal2 branches on the
routing columns, left-edge track assignment with a vertical-constraint graph and doglegs for
cycles. It stops with an error that names the nets it could not place. A slice's LEF is a block
(CLASS BLOCK) with pins on its edges, VDD and VSS on the straps, SUB on the tap line and every other
shape as an obstruction. Its Liberty uses a 5 by 5 subset of the kit's grid (transition 18.6 to
2507.4 ps, load 1 to 300 fF).

| View | Where | Made by |
|---|---|---|
| GDS | build/gds/CELL.gds | `make gds` (not committed) |
| CDL | cells/CELL.cdl | written by hand |
| LEF | lef/CELL.lef, lef/jimco_site.lef | `make update-views`, from the drawn shapes |
| Liberty | lib/jimco_typ_1p20V_25C.lib, lib/jimco_slow_1p08V_125C.lib | `make update-views`, by the characteriser |
| Verilog | verilog/CELL.v | `make update-views`, path delays from the typical Liberty file |
| Datasheet | doc/datasheets/CELL.md | `make update-views`, beside the kit's cells |

## Characterisation

`python -m jimco.characterise` simulates the netlists that `signoff extract` writes with the kit's
PSP models, one ngspice thread a run and as many runs as the cores it may use. Tables use the kit's
7 by 7 grid of input transition and load, 50% delay thresholds and 20% to 80% slews from a straight
ramp. Where an arc allows several side states, all of them are simulated at the grid's two corners
and the slowest are then run over the rest of the grid. The characteriser prints its count of
transients for each cell and corner and its CPU time, and keeps every point it simulated in
build/characterise/CORNER/results.json. A test that needs one of those points reads it there, as
the tests of the slice walks and the drive sweep read the figures that `make datasheet` wrote, so
that no simulation runs twice in one CI run.

Slices use a 5 by 5 subset of that grid and a settling time of 3 ns plus the ramp plus 60 ns/pF.
Each input of the (5:2) slice has up to 64 side states, so its arcs group them by the levels of the
nets that feed the arc's paths from outside, and of the other input of every XOR-XNOR that a net of
the path drives, and run one state of each group. Its Liberty has one arc from each input to each
output without a when, which holds the slowest state at each grid point. An input's charge depends
on its side state, so its capacitance is the geometric mean of the least and the most charge over
its runs at the lightest point, the one value within the same factor of both, and its capacitance
range gives the two ends. Because the arcs run only one state of each group, every input of the (5:2)
slice also walks through all 64 of its side states in one transient at the lightest point, and its
capacitance comes from that walk, which build/characterise/CORNER/charge.json keeps.
tests/test_input_charge.py holds every state of every input at both corners within 1.3 of the written
capacitance.

ngspice's truncation error sets the time step, with trtol=1 in place of its default of 7, so that
the step stays short through the edges and may grow where the circuit is quiet. Each grid point has
a largest step. It grows with the load, because the quiet stretch after each edge does, and a slow
input ramp holds it down, because the circuit then moves for nanoseconds at a slope that the
truncation error lets pass and the error adds up over the edge.

| Cells | Largest step |
|---|---|
| row cells | 10 ps up to 72 fF, growing in proportion to 15 ps at 108 fF and above |
| slices | 20 ps up to 72 fF, growing in proportion to 30 ps at 108 fF and above, and at most 15 ps times 2507.4 ps over the slew (15 ps at the slowest slew) |

tests/test_step.py runs x1 to sum of the (5:2) slice and A to X and XN of the XOR-XNOR, with every
other input low, at the smallest and the largest grid point of both corners with these rules and
with a 5 ps step, and holds every delay and slew within 1 ps and the energy of both edges within
0.5%. A point's rising and falling edges stay in one run, because the falling edge starts from what
the rising edge left on the multiplexers' floating stack nodes, and every run lasts its whole window,
because the charge still owed to a rising load belongs to the internal energy.

## Benches

Each bench puts our cells where the slice uses them, with the kit's sg13g2_buf_1 as driver and load.
signoff runs them on the extracted netlists at both corners.

| Bench | What it holds | Made by |
|---|---|---|
| benches/select_overlap.sp | the multiplexer's Y while an XOR-XNOR swaps its selects | written by hand |
| benches/xorxnor_input_load.sp | the load that an input drives through the pass devices | written by hand |
| benches/xorxnor_cascade.sp | the slice's XOR tree with the drawn slice's cells and input stages, cin1 from a multiplexer and every load of the slice, on a walk that flips each stage both ways; it prints wrong and late levels and the slowest stage | `python -m jimco.benches.cascade deck` |
| c52_vs_kit | a 4-bit column of the extracted jimco_c52_slice with carries joined by name, and the same column of sg13g2_xor2_1 and sg13g2_mux2_1, on the same random vectors from one measured supply; it prints wrong and late vectors, delay by the paper's method, peak and RMS supply current and energy of each, and the vectors in which ours is not quieter than the kit's | `python -m jimco.benches.column`, run by signoff |
| slice walk | each slice and the same function of kit cells on a fixed walk of input transitions, for the slice datasheets | `python -m jimco.benches.slice_walk`, run by `python -m jimco datasheet` |
| held path | jimco_fa_slice with a sg13g2_buf_1 on every input and output, one input ramped and the others held, in OpenSTA on our Liberty against ngspice on the extracted netlists, at both corners; OpenSTA may be at most 5% earlier | `python -m jimco.benches.held_path`, run by tests/test_held_path.py |

The slice column is the product, so its figures are the unprefixed ones that the locked
specification rows read. `make study N=4 VECTORS=1024` runs it on 1024 vectors at both corners beside
the kit column and a third column of our lone extracted cells with ideal wires, whose figures carry
the prefix cell_, and writes doc/results/study_4bit.md. `make sizing` runs the cascade and drive
benches over feedback-pair sizes and writes doc/results/xorxnor_sizing.md. `make decap-study` runs the
slice column with a jimco_decap_slice after every bit against the kit column with the same area of
sg13g2_decap_8, both fed through a stated supply impedance, on the CI's 32 vectors at both corners,
and writes doc/results/decap.md. pytest runs the cascade
bench at the skewed model sections, which signoff does not: 30 mismatch samples each at ss and sf
and the nominal bench at fs, all at 1.08 V and 125 C.

The benches take trtol=1 too, each with a largest step of its own. The cascade bench takes 50 ps and
the slice walks 200 ps, because the truncation error holds the step far below that through every
transition. c52_vs_kit takes 5 ps, because the two columns' peak currents lie within 1% of each
other in several vectors: with a 40 ps step and ngspice's default truncation tolerance, as signoff ran
it before, peaks came out up to 14% off and the bench counted 13 peak misses at the typical corner
where a 2 ps step counts 8. Each bench is held to a run at a 1 ps step at one point by
tests/test_bench_second_checks.py, tests/test_column.py and tests/test_slice_walk.py.

## Sizing the slice

`make slice-sizing` runs the fixed list of design points in jimco/benches/slice_sizing.py and writes
doc/results/slice_sizing.md with a plot of worst delay against noise misses. Each point is a schematic
netlist of jimco_c52_slice, written from the slice's cell table by jimco/benches/slice_netlist.py with
every size a parameter. Every point has an input stage: an inverter cell (jimco_inv_0, _1, _2 or _4)
between each staged input and the XOR-XNOR pins it reaches, on all six pass inputs (x1 to x5 and cin1)
or on x5 and cin1 alone. The muxes keep their data pins on the slice inputs, and an XOR of two inverted
inputs is the XOR of the inputs, so no function changes. Each point names one of three cell orders (the
drawn one, and two that put the XOR-XNOR tree beside the cells it drives), which
jimco/benches/slice_orders.py draws with the stage's inverter cells in place and extracts with `signoff
extract`, which matches each against its schematic, under a configuration of its own that no sign-off
run reads. The netlist takes its wiring and its input stages from that extraction. A restoring inverter
pair sits inside its stage, with 0.5 fF on each inner net. The points vary the stage's inverter and
inputs, the order, which XOR-XNOR stages are restored and the pair's size, the pass and stack widths of
the restored stages, the feedback pair, and the output drive of the muxes and of the output XOR.

Each point runs at both corners as a 4-bit column against the kit column on the CI's 32 vectors, so
the inverters' own charge is part of the measured supply. Each of its seven inputs walks its 64 side
states in one transient at the lightest slice grid point, and lone-cell runs of the point's cells give
the upper ends of the driven pins' capacitance ranges, which with its order's wire are each XOR-XNOR
output's load as OpenSTA reads it. A point fits when it is right at both corners, no input's charge
spreads past 1.6 from least to most, and no load passes its driver's max_capacitance. The best three
fitting points also run the cascade bench at ss and sf with 30 mismatch samples each, with their input
stages in place. The run is not part of CI; tests/test_slice_sizing.py and tests/test_slice_orders.py
are. They hold the sizing netlist at the drawn sizes to the extracted slice within 5% on the 32
vectors at typ, check that each order extracts with its stages, and hold a staged pin's charge in
eight side states within 5% of its inverter and mux data gate in a deck of their own plus its
routing's charge by hand.

The first run, at fd453dc, took 15 points without an input stage, and none met the charge rule: x5,
which reached F's outputs through its pass devices, spread by at least 1.97. The second run took the 31
points with input stages, and doc/results/slice_sizing.md gives its figures and names its commit. It
chooses ends_all_inv_0_abcf_pass47_small_weak: jimco_inv_0 on all six pass inputs, the order ends, and
A, B, C and F restored with their pass and stack widths cut to 0.47 of the drawn ones, a small restoring
pair and a weak feedback pair. It is right at both corners and in every mismatch sample, its inputs
spread by at most 1.24 and its heaviest load is 0.46 of its limit, but its worst delay is 2.24 times the
kit column's and its energy 1.26 times, and it still misses the noise rows in 30 transitions over both
corners. Stages of jimco_inv_1 and larger miss in nearly every transition. A stage on x5 and cin1 alone
leaves x2 spreading by 1.77 or more. The drawn slice is that point (see Slices). Its restored cells are
drawn as jimco_xorxnor2_2, which is wider than the study's stand-in, so its order is 46.56 um wide and
its wires differ from the study's extraction of the order ends.

## Use

The kit is read from `$PDK_ROOT/ihp-sg13g2`. Set up once, then build and run the tests:

    python3 -m venv .venv && .venv/bin/pip install -e '.[test]'
    make check

`make gds` only draws. `make` draws, extracts every cell with `signoff extract`, characterises
them and writes every view into build/. `make check` does the same, routes both blocks, and then
runs pytest and the whole sign-off side by side, since each keeps only about half of 8 cores busy.
The sign-off compares the committed views with the ones just built.

## Block

flow/block is an OpenROAD-flow-scripts design on ihp-sg13g2 that proves the row cells route beside
kit cells. Five 2-bit operands are registered in sg13g2_dfrbp_1, reduced by a two-bit (5:2)
compressor of our row cells instantiated by name as in golden.slice_table, and added into a
registered 4-bit result, in which cout1 and cout2 of bit 1 carry weight 4. Each bit is built as the
drawn slice is: a jimco_inv_0 stage on each of x1 to x5 and cin1, jimco_xorxnor2_2 for A, B, C and F
and jimco_xorxnor2_1 for G, with the muxes on the operands themselves. cout1 and cout2 of bit 1 reach
the adder through pairs of jimco_inv_1, _2 and _4, so that every row cell is placed. The adder is
synthesised from kit cells. flow/block_kit is the same block written behaviourally and built from
kit cells alone, without our Liberty or LEF.

| File | What it sets up |
|---|---|
| flow/block/config.mk | die 76.8 by 76.44 um, our LEF, GDS and typical Liberty beside the kit's, the hooks below |
| flow/block/tracks.tcl | the tech LEF's tracks (vertical 0.48 um from 0.24 um, horizontal 0.42 um from 0.21 um) in place of the platform's, which swap Metal2 and Metal3 |
| flow/block/pdn.tcl | Metal1 rails with Metal4 and Metal5 stripes, because the platform's ring and TopMetal straps do not fit this die |
| flow/block/keep.tcl | supplies connected first, then the row cells and their signal nets kept (dont_touch) |
| flow/block/constraint.sdc | a 4 ns clock |

`make block` and `make block-kit` run the two flows into build/block and build/block_kit, and
signoff's routed check takes build/block's 6_final.odb and 6_final.gds. tests/test_block.py
simulates both final netlists with our Verilog and the kit's over all 1024 operand sets against
the integer sum, and counts their masters. `make block-report` writes doc/results/block.md with
the area, worst path stage by stage and power of both blocks, and the load of every link from one
XOR-XNOR into another. tests/test_link_loads.py holds each such load, the upper ends of the driven
pins' capacitance ranges in our Liberty plus the net's wire in the routed SPEF, within the driver's
max_capacitance, and against OpenSTA's own figure for the same net. The flow's own `make lvs` fails as
installed and is not used. In this block SUB does not exist apart from VSS, because the kit cells
and our row cells tap the substrate to VSS.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, which judges DRC,
abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, the specification table, rebuilt
views and the planted faults. `make check` runs `signoff run signoff/jimco.toml`. Only a run whose
last line is SIGNOFF PASS is signed off. What is not built or not met yet is listed in
signoff/pending, which CI prints; while it holds a row the verdict is at best SIGNOFF OPEN, and no
release is cut.

The specification's limits are locked in signoff/jimco.limits.toml, an equal copy of the shared
lock, which `signoff run` compares.

The kit's KLayout deck checks the wide-line spaces M1.e, M1.f, Mn.e and Mn.f as a shielded separation
between a metal and its own wide part, and where both lines are wide it reports nothing. For that
case `python -m jimco.wide_space CELL.gds` measures the space between the wide parts of two lines,
and tests/test_wide_space.py runs it on every drawn cell.

## Budget

CI must end within 60 minutes on 8 cores and within 110 minutes on 2, where the hard limit is 120.
Budgets are held by counts (transients, vectors, grid points and samples), and no simulation runs
twice in one CI run. .ci/run prints the wall and CPU time of each step of `make check` and of the
whole run, and the wall time of each signoff check, and pytest prints its 15 slowest tests. The
lines are the plan's.

| Step | Line (CPU-minutes) | 8 cores, wall | 8 cores, CPU-minutes |
|---|---|---|---|
| install, draw, views and extract | 3 | 25 s | 0.7 |
| characterise, 2 corners (2213 and 2350 transients) | 75 | 1245 s | 149.8 |
| datasheets (slice walks, drive sweeps and decap runs) | 30 | 388 s | 39.0 |
| block flows | 5 | 120 s | 2.7 |
| pytest | 60 | 1590 s | 113.0 |
| signoff (logic 471 s, arcs 715 s, spec 754 s and faults 401 s of its wall time) | 65 | 1156 s | 63.7 |
| whole run | 238 | 3368 s | 368.8 |

These come from .ci/run on a clean clone of commit 6fe0a9f on 8 cores with nothing else running,
which was green in 56 minutes. pytest and the sign-off run side by side, so their wall times
overlap. The largest item is pytest's fixture of 62 cascade runs (1163 s of its wall time), the
skewed sections' 30 mismatch samples each at ss and sf and the nominal bench at fs and typ, which
keep the characteriser's tolerances. The next is the characterisation of jimco_c52_slice (840 and
1024 transients, and at each corner a charge walk of each of its seven inputs through its 64 side
states, which take about 3 CPU-minutes each). The sized slice and its walks doubled the
characterisation, which took 73.8 CPU-minutes with the first slice in .ci/run at d426a24. The same work varies by
about 20% in CPU time with the machine's load. The 8-core run is within CI's 60 minutes but past
the plan's 45, and the characterisation, datasheet, pytest and total lines are missed. All are
listed in signoff/pending.

On two cores (`taskset -c 0,1`), .ci/run on a clean clone of commit bce655e, which adds the inverter
cells, was green in 147 minutes, past the 110, and is listed too. The sizing study ran on the other
six cores from the run's 26th minute to its end, so these times may be high by the load spread above.

| Step | 2 cores, wall | 2 cores, CPU-minutes |
|---|---|---|
| install, draw, views and extract | 25 s | 0.4 |
| characterise, 2 corners | 2655 s | 86.7 |
| datasheets | 1314 s | 42.3 |
| block flows | 196 s | 3.8 |
| pytest | 4639 s | 97.9 |
| signoff, beside pytest | 3042 s | 51.0 |
| whole run | 8829 s | 282.1 |
