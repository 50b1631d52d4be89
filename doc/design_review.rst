Design review
=============

The Jimco (5:2) compressor column is built from three central row cells
(jimco_xorxnor2_1, jimco_mux2_1 and jimco_xor2_1), bit slices that abut
without routing, and a small routed block, as set out in the plan's Circuits
and Physical design sections. Each row below is a case in which the plan as
first written fails, with its severity, the change the plan now carries and
the check that covers it. R1 to R12 follow the table in the Design review of
the architecture.

The three central cells are drawn by jimco/cells/ and pass drc, abutment,
lvs, pex, lef, original, logic, liberty, arcs and rebuilt at both corners
under ``signoff run signoff/jimco.toml``. A check that is not built yet is
named by its key in the pending list (signoff/pending), and the key leaves
the list when the check lands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Arcs of the column span three slices, not two. x1 of bit k-2 reaches
       sum and carry of bit k through cout1 of bit k-2 and cout2 of bit k-1,
       so an output of bit k depends on 12 inputs. Side states built from two
       slices miss arcs or read delays short.
     - high
     - Each arc's input cone is taken from the golden model and can span
       three slices. Candidate side states are composed over that cone.
     - Within one slice, jimco/characterise/cones.py takes each arc's cone
       from the slice's cells and groups its side states by the nets that
       enter the cone from outside, and signoff liberty and arcs run on
       jimco_c52_slice. Pending: ``plan:test:arc_cones``, which flips each
       golden-model input and compares the result with the arcs of
       jimco_c52_col2, and ``plan:array:jimco_c52_col2`` for its liberty and
       arcs checks across three slices.
   * - R2
     - The select edges of an XOR-XNOR cell overlap. With x1 = x3 = 1 and x2
       falling, both selects of the cout1 mux are low for about 1.4 ns at
       1.08 V with a 2.5 ns input edge. An AOI22 mux drives Y low in that
       window, so cout1 glitches. The logic check switches S and SN together
       and cannot see this.
     - medium
     - The mux is two tri-state inverters on a shared inner node and an
       output inverter (10 transistors). During the overlap the inner node is
       either driven to its new value or holds its old one, so Y holds when
       D0 = D1.
     - The bench select_overlap (benches/select_overlap.sp) and its spec row
       hold Y at 90% of VDD or more at both corners on the extracted cells.
       pytest runs the same deck with an AOI22 and an output inverter in
       place of our mux. With a select delayed by 1 ns the AOI22's Y falls
       to the rail while ours holds. With the XOR-XNOR alone its selects
       overlap by only about 50 ps at the slow corner (14 ps before its
       feedback PMOS was resized, L1), and even the AOI22 holds Y, so that
       case stays a listed miss (``plan:miss:select_overlap_aoi22``).
   * - R3
     - If SUB stays a net of its own in the block, routed LVS reports a
       short, because the kit cells tap the substrate to VSS and our tap line
       taps it to SUB.
     - high
     - SUB is a separate port in each slice and array, so cell LVS shows that
       no source or VSS rail touches it. In the block the column's SUB pins
       join VSS, and the block's README states where.
     - signoff lvs of jimco_fa_slice, whose schematic puts every NMOS body on
       the SUB port. signoff routed runs LVS on flow/block, whose kit cells
       and row cells share one VSS. The column and its SUB pins join the
       block later (``plan:block:column``).
   * - R4
     - Characterising the (5:2) slice over 7 pins, 49 grid points, 64 side
       states and 2 corners takes 686 transients of about 400 ns each. That
       is about 29 minutes on 8 cores at a coarse step and hours at a step
       that holds 2 ps, against a 10-minute line.
     - high
     - All side states are swept at two grid points per corner, and only the
       slowest are simulated over a 5 by 5 grid. ngspice runs one thread per
       run, the maximum time step comes from the step test, and the
       characteriser prints its transient count per cell and corner. The
       budget is held by these counts rather than by a timer.
     - jimco/characterise sweeps the side states of the row cells at two
       grid points and prints its transient count per cell and corner.
       tests/test_side_states.py compares the chosen states with the full
       sweep at the middle grid point, and tests/test_step.py holds the
       largest step of each grid point (Q4). Slices use the 5 by 5 grid and
       a step rule and a settling rule of their own, and the (5:2) slice
       groups its side states (M2).
   * - R5
     - The column's VDD and VSS are Metal1 rails under an obstruction on
       Metal1 to Metal3, and the platform has no macro grid. Nothing reaches
       the rails, so the routed block has supply opens.
     - high
     - Each slice carries a VDD and a VSS strap on Metal4 with via stacks to
       its rails. The LEF puts the VDD and VSS pins on the straps and the SUB
       pins on Metal4 in the end slices. The block's power script lays Metal5
       stripes across the column onto the straps.
     - jimco_fa_slice carries both straps, and its LEF puts VDD and VSS on
       them (signoff drc, lvs and lef). Pending: ``plan:slice:jimco_c52_slice``
       and the other slice rows, ``plan:tiler`` for the SUB pins in the end
       slices, and ``plan:block:column`` for the Metal5 stripes onto the
       straps. flow/block/pdn.tcl already lays Metal4 and Metal5 stripes over
       the Metal1 rails.
   * - R6
     - The flow's filler places only the widest cell of each width, so some
       fill and decap cells never appear in the block. Decap cells added
       after routing can also break M1.b.
     - medium
     - The block's Verilog instantiates each row cell by name, fill and decap
       cells included. They are placed before routing and kept with
       dont_touch, and the filler is given our fill cells only.
     - tests/test_block.py counts the masters of flow/block's final DEF
       and finds 10 jimco_xorxnor2_1, 6 jimco_mux2_1 and
       2 jimco_xor2_1, all instantiated by name and kept, and signoff
       routed passes on it. Fill and decap cells are not drawn yet
       (``plan:block:fill``).
   * - R7
     - Our pass devices draw part of their charge through the input buffers.
       With the buffers on a separate supply, our column reads lower supply
       current than the kit column by construction.
     - medium
     - One measured supply feeds the column and the buffers around it, in
       both runs. The buffers are identical, so they cancel.
     - c52_vs_kit runs each column from one supply, vdd, which feeds the
       column and every buffer around it. tests/test_bench_second_checks.py
       sums C times the rise of every node by hand when x1 rises on a
       1-bit column of our cells, with gate and junction capacitance from
       the kit's PSP parameters and the extracted wiring. The hand sum
       gave 80.0 fC against 78.9 fC drawn from the supply (the test allows
       30%).
   * - R8
     - The study on two columns at 128 vectors and 2 corners takes 10 to 16
       minutes a run, and the arcs of a 4-bit column alone would cost
       signoff about 16,500 re-simulations.
     - high
     - CI signs off jimco_c52_col2 and jimco_fa_col2 and runs one study bench
       of 64 vectors. jimco_c52_col16 has its own configuration, run by
       ``make signoff-col16``, and the 1024-vector study is a make target.
     - .ci/run prints the time of each step. Pending:
       ``plan:array:jimco_c52_col16``, open until ``make signoff-col16``
       passes.
   * - R9
     - The plan's first estimates, scaled to 2 cores, add up to about 178
       minutes, past the 120-minute hard limit.
     - high
     - With R4 and R8 applied, the budget is restated as 45 minutes on 8
       cores and 114 minutes on 2.
     - .ci/run prints the time of each step. On a clean clone of commit
       61ad72b under ``taskset -c 0,1`` it took 5 min 18 s, of which
       characterisation took 4 min and signoff 2.5 min. It must be timed
       again as slices and the block join CI.
   * - R10
     - A fault patched into the generator needs a build. Without one the
       copy's GDS is unchanged and nothing fails. With a full ``make`` each
       fault re-extracts and re-characterises, which takes about 17 minutes.
     - high
     - ``make gds`` only draws and is the build of each fault, so a fault
       costs seconds.
     - tests/faults/feedback_contact.patch, built with ``make gds``, must
       fail lvs of jimco_xorxnor2_1 in the faults check of
       ``signoff run signoff/jimco.toml``.
   * - R11
     - A planted swap of S and D1 in the mux leaves the cell's function
       unchanged, so the logic check cannot fail on it and only LVS stack
       order would.
     - low
     - The fault swaps S and D0 instead, in both the generator and the CDL.
       The cell stays LVS-clean and gives Y = D0 and D1 for legal inputs,
       which the logic check must catch. The x5 and cin1 swap of the slice is
       also made in both views.
     - In signoff's faults check, tests/faults/mux_select_data.patch fails
       logic of jimco_mux2_1, and tests/faults/swap_x5_cin1.patch fails
       logic of jimco_c52_slice on cout2. The mux fault draws the mux alone
       (``make gds CELLS=jimco_mux2_1``), because the full-adder slice
       reaches the mux's pins where they are drawn and cannot be drawn
       around the swapped ones.
   * - R12
     - The area stretch row cannot be met by the first template. Nine cells
       of 3.36 um to 4.32 um give a pitch of 34.6 um to 36.0 um, which is
       174 um2 to 181 um2 against 141.5 um2 for the kit's cells alone.
     - medium
     - None for the first template. The pitch is fixed at 34.08 um from the
       drawn cells (the slice template adds no width), which gives
       171.8 um2, and the row stays a stretch target for a denser template,
       printed on each run.
     - tests/test_slice.py computes the pitch of both slices from the drawn
       cell widths and checks that the full-adder slice is exactly as wide
       as its cells. Pending: ``plan:spec:area_vs_kit`` and ``plan:tiler``
       (the same sum on the tiled column).

The design review left out the feedback pair's sizing, contention and
start-up, the input capacitance of the pass-device cells, the block flow's
run time, the routed block's DRC and LVS time, disk use and the IR drop along
the column's rails. These are to be checked when the parts concerned are built.

Second review
-------------

A second reading of the plan found two more cases. Both hold for the plan as
written, so the fixes below are adopted here ahead of the plan's text.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Timing analysis never sees the load that A and B drive. The inputs
       reach X and XN through the pass devices, so a flop driving A charges
       the load on X (100 fF, say) through the PMOS pass device. Liberty gives
       A a fixed pin capacitance and mentions the load only in a pin note,
       and the delay table is made with an ideal ramp that supplies that
       charge for free. The bench xorxnor_input_load shows it on the
       extracted jimco_xorxnor2_1 with B = 0: A to X takes 424 ps from an
       ideal 100 ps ramp but 938 ps through 3 kohm, while the same driver
       into a lone 3 fF pin takes 9 ps, so 505 ps are missing at the typical
       corner and 539 ps at the slow one (``signoff sim signoff/jimco.toml
       xorxnor_input_load`` at each corner).
     - high
     - The characteriser gives X and XN a small max_capacitance and writes
       the capacitance of A and B with that load attached. One flop-driven
       path in timing analysis is compared with SPICE.
     - Liberty gives X and XN a max_capacitance of 23.4 fF, and A and B
       capacitance ranges whose upper ends are taken with that load on X and
       XN (about 38 fF against 13 fF at 1 fF). tests/test_second_checks.py
       holds the range to the light figure plus the load.
       tests/test_flop_path.py times a sg13g2_dfrbp_1 driving A in OpenSTA
       and in ngspice at the typical corner. Late analysis gives 502 ps and
       538 ps for the rise and fall of X where SPICE gives 482 ps and
       466 ps, while the light capacitance alone gives 352 ps for the rise.
   * - S2
     - The block drops cout1 and cout2 of the top bit, so its result is
       wrong. With five 2-bit operands all equal to 3 the result should be
       15, but adding only the sum and carry words gives 7, because cout1 and
       cout2 of bit 1 (weight 4 each) are lost. A reference built from the
       slice equations' own sum and carry words gives the same wrong 7, so a
       check against it passes.
     - high
     - cout1 and cout2 of bit 1 are added at weight 4, and the result is four
       bits wide. The gate-level check compares it with the integer sum of
       the five operands.
     - jimco/golden.py's column adds the top cout1 and cout2, and
       tests/test_golden.py holds it to the integer sum for all 1024 sets of
       five 2-bit operands and names this case. The block itself is pending:
       ``plan:block:sum_width`` and ``plan:block:gate_level``.

Findings after the first landing
--------------------------------

The landed cells were measured again with a column bench, a trial block
through ORFS and a random fault draw. L1 and L4 were closed with the
cascade bench, and L2, L3, L5 and L6 with the routed block (flow/block).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - A 4-bit column of the extracted central cells, with sg13g2_buf_1 on
       every pin, settled wrong in 110 of 128 random vectors at the typical
       corner and in 111 at the slow one. The same column of kit cells was
       right in all of them. C and G latched: their passed high comes
       through a buffer and one or two PMOS pass devices and sags to about
       0.9 V, and the feedback PMOS, as wide as the pass devices, held XN
       high against the NMOS pass device. A lone cell flipped through
       5 kohm from the supply and held the wrong state through 10 kohm.
     - high
     - The feedback PMOS (MP5) is now 0.30 by 0.26 um on a narrow strip
       along the top of the PMOS row, and the feedback NMOS (MN5) keeps
       0.64 by 0.13 um. The sizing sweep (``make sizing``,
       doc/results/xorxnor_sizing.md) shows that MP5 sets the fight. X can
       rise only after XN has fallen through an NMOS pass device against
       MP5, so a weaker MP5 lowers the high that flips the cell and
       shortens the slowest stage, while MN5 hardly moves either figure and
       alone finishes X low for A = B = 0. The narrowest MP5 that still
       holds a contact, with the longest gate that fits the existing gap,
       keeps the cell at 8 sites. The cost is XN high for A = B = 1, which
       MP5 alone finishes. The datasheet states that restore time and the
       drive that A and B need. In the sweep, narrowing MN5 to 0.30 um as
       well would shorten the slowest stage by 4% (571 ps against 597 ps
       at the typical corner) and was left for a later redraw. The sweep
       ran at commit 260fc2e, whose uncommitted changes at the time were to
       the column bench and tests, which the sweep does not use.
     - Spec rows cascade and cascade_late at both corners, cascade_mismatch
       and cascade_late_mismatch over 30 samples, column_function and
       column_late. tests/test_cascade_corners.py runs 30 mismatch samples
       each at ss and sf and the nominal bench at fs, at 1.08 V and 125 C.
       Results below.
   * - L4
     - A random fault draw swapped SLEW_INDEX and LOAD_INDEX in
       jimco/verilog.py, so the specify delays came from 96.6 ps and 39 fF
       instead of 174 ps and 23.4 fF. No test failed, because the test read
       the table through the same indices.
     - medium
     - The test finds the table entry by the Liberty's own index values
       (0.174 ns and 0.0234 pF) and compares it with the delays that
       jimco/verilog.py picks, rather than with the committed Verilog.
     - tests/test_second_checks.py
       (``test_verilog_delay_point_is_the_stated_slew_and_load``) and the
       fault verilog_point (tests/faults/verilog_point.patch), whose command
       is that test.
   * - L2
     - The block trial found no access point for S of jimco_mux2_1
       (DRT-0073). S was short Metal1 stubs under the cell's own Metal2
       wire, so a via on S broke Metal1 or Metal2 spacing.
     - high
     - The mux is redrawn at 8 sites. Each stack node is a site longer, so
       that D1, SN, S and D0 each get a Metal1 stub of their own across
       both channel tracks, on routing columns 1, 2, 4 and 5, and the n
       jumper sits alone on column 3. In jimco_xor2_1 A had one access
       point on the tracks and Y none, because Y's Metal2 jumper stood
       between two columns. The jumper moved onto column 4 and A runs past
       it to column 5. The longer stack nodes and n wire cost supply current.
       On c52_vs_kit's 32 vectors our peak current is no lower than the
       kit column's in 11 and 10 vectors at the typical and slow corners
       (6 and 7 with the 6-site mux, as the pending list of commit 57c386a
       gives them), while our worst delay fell from 1.42 and 1.39 to 1.38
       and 1.37 times the kit column's.
     - tests/test_pin_access.py places each row cell in every orientation,
       runs TritonRoute's pin access on the block's tracks and requires
       two access points on the tracks for every signal pin (now at least
       3 on each pin of the mux and 2 on the output XOR's). The earlier
       output XOR's LEF is kept as a case, and the test must find its
       one access point on A and none on Y. signoff routed passes on
       flow/block.
   * - L3
     - The platform's make_tracks.tcl sets Metal2 at a 0.42 um pitch and
       Metal3 at 0.48 um, the reverse of the tech LEF, while our Metal2
       and pin stubs stand on the 0.48 um site columns.
     - medium
     - flow/block/tracks.tcl takes the tech LEF's pitches: vertical layers
       on the 0.48 um site pitch from 0.24 um, horizontal layers on
       0.42 um from 0.21 um, nine to a row.
     - Both blocks route with it with no violations, and
       tests/test_pin_access.py uses the same file.
   * - L5
     - By reasoning, synthesis or resizing could pick jimco_mux2_1, whose
       Liberty function leaves SN out, or jimco_xorxnor2_1 on its own.
     - medium
     - Both are dont_use in every Liberty file and are used only where a
       netlist instantiates them by name.
       jimco_xor2_1 stays free for synthesis.
     - tests/test_mapping.py maps a small design with parity, selects and
       an adder with yosys and abc against our Liberty and the kit's. It
       finds neither cell in the result and finds jimco_xor2_1, and checks
       the dont_use lines in both corners. With the Liberty as it was
       before, abc did not pick them either (both have a pin or an output
       that abc does not map), so the mapping alone cannot show that
       dont_use works and the Liberty check stands for it.
   * - L6
     - The block trial's one-bit compressor of row cells had a worst path
       about twice the synthesised kit compressor's (fmax 429 against
       840 MHz at typical), with 117.9 um2 of our cells against 157.9 um2
       of kit cells for that bit.
     - medium
     - Measured again on the routed two-bit blocks after the resize of L1,
       with the paths stage by stage. The compressor is still about half
       as fast. Its XOR-XNOR stages take 257 ps to 431 ps each and slew
       630 ps to 900 ps, because every X drives the next stage's pass
       input with that stage's load. Those outputs carry 37 fF to 42 fF
       against their max_capacitance of 23.4 fF, so their delays are read
       past the tables (``plan:miss:block_max_capacitance``).
     - doc/results/block.md (``make block block-kit block-report``): 371
       against 733 MHz at typical, and 388.3 um2 against 754.8 um2 for all
       cells between the registers, of which our row cells are 257.6 um2.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The study bench at 64 vectors ran one 4-bit column with buffers on
       30 pins at a 5 ps step at about 11 ns of simulation a minute, so a
       run took 11 to 12 minutes, and two columns at two corners broke the
       bench's 4-minute line.
     - high
     - CI runs 32 vectors a corner and ``make study N=4 VECTORS=1024`` the
       long study. The vectors are cut into pieces, each starting settled on
       the vector before its first, which run side by side, one ngspice thread each,
       at a 5 ps largest step under trtol=1 (Q4), which tests/test_column.py
       and tests/test_bench_second_checks.py hold to a 1 ps run of the
       first vector of a one-bit column.
     - In CI on a clean clone of commit 436a13a on 8 cores, c52_vs_kit took
       23 s at typical and 19 s at slow inside signoff's spec check of
       200 s, and the whole of .ci/run took 25 minutes.
       The 1024-vector study of the cell column at commit ce65e0a took
       52 minutes on 8 cores. Its worst delay ratio was 1.25 at typical
       and 1.23 at slow, its energy ratio 0.93 at both, and our peak
       current was no lower than the kit column's in 202 and 233 of 1024
       vectors (197 and 225 on the 6-site mux at commit 57c386a).
       doc/results/study_4bit.md now comes from ``make study N=4
       VECTORS=256`` at commit 8325d82, which adds the column of drawn
       jimco_c52_slice and took 25 minutes on 8 cores, so its vectors
       were cut to 256 to fit this landing. There the slice column's worst
       delay is 1.71 and 1.69 times the kit column's and its energy 1.16
       times, against 1.25, 1.23 and 0.93 for the cell column on the same
       vectors, because the slice carries its extracted routing (6.6 fF on
       A) where the other columns have ideal wires.
   * - M2
     - Characterising the (5:2) slice with the row cells' settling rule
       gives 54.8 ns at the heaviest grid point, so all 64 side states of
       7 pins at two points would take about 71 CPU-minutes a corner.
     - high
     - Time one slice arc first, give slices a settling rule that follows
       their restoring outputs, group the side states by the golden
       model's internal nodes (about 16 a pin) and prove the grouping
       against the full sweep at one grid point.
     - One arc of jimco_c52_slice (x1 to sum, every other input low) took
       5.6 s at the heaviest grid point at each corner, one ngspice thread
       at a 10 ps step. Slices settle for 3 ns plus the ramp plus
       60 ns/pF, the output stages' own rule after a base that covers the
       longest path (the row cells' 1 ns left sum unsettled at the light
       point at the slow corner, and 30 ns/pF left S of jimco_fa_slice
       unsettled at 300 fF). Their largest step follows the slices' rule
       of Q4. jimco/characterise/cones.py groups each arc's side
       states by the levels of the nets that enter its paths from outside
       and of the other input of every XOR-XNOR that a net of the path
       feeds (x2, B, F and cin2 for x1 to sum), which leaves 83 states to
       sweep for the seven inputs in place of 448. tests/test_cones.py
       runs all 64 side states of each input at the middle grid point and
       holds the slowest of those 83 within 1.5% of the slowest of all,
       for every output and edge. Without the XOR-XNOR loads in the key,
       x1 to cout2 fell 2.9% short. The characteriser then runs, for each
       arc and output edge, the slowest state at either sweep point over
       the grid, and printed 941 transients at the slow corner and 991 at
       the typical one for jimco_c52_slice. In the ``make update-views``
       that wrote lib/, the whole characterisation took 379 s at the slow
       corner and 393 s at the typical one on 8 cores, against 87 s a
       corner before the (5:2) slice, which is past the 6-minute line for
       slices and arrays (``plan:budget:slices``).
   * - M3
     - The cascade bench as first planned drove B and F from buffers. In
       the slice cin1 comes from a multiplexer, whose output inverter is
       weaker than a buffer, and F low with x5 = cin1 = 0 is finished by the
       feedback NMOS alone, which a resize could weaken. Sizes chosen on
       that bench could pass it and fail in the slice.
     - high
     - benches/xorxnor_cascade.sp holds the slice's whole XOR tree, with
       cin1 from a jimco_mux2_1 and every other input from sg13g2_buf_1,
       the three multiplexers and the output XOR as loads, a buffer on each
       output and 7 fF of routing on each net, which covers the routed
       wiring of the extracted slices (6.6 fF on A of jimco_c52_slice at
       most, tests/test_cascade.py). Its walk of 45 steps takes
       every change of a tree cell's input levels, under each mix of weak
       lows (held by a feedback NMOS alone) and strong lows that the slice
       can put on them, and both edges of every output.
     - tests/test_cascade.py checks that the walk takes every such change
       and that C and G each see a rising input against a weak low. The
       spec rows and tests/test_cascade_corners.py run it, as for L1.
   * - M4
     - jimco_xor2_1 stays free for synthesis and is smaller than the kit's
       XOR, so a block of kit cells alone built with our Liberty in the
       platform can pick it.
     - medium
     - flow/block_kit runs without our Liberty and LEF, and its areas come
       from the masters of its final database.
     - tests/test_block.py finds no ``jimco_`` master in the kit block's
       final DEF.
   * - M5
     - With 2 ns vectors at the slow corner the trial's slowest correct
       vector took 1.54 ns, so a slow vector still moving in its last
       500 ps was read as wrong, slow sizes looked broken and the slowest
       vectors dropped out of the worst delay.
     - medium
     - c52_vs_kit sets the period per corner (2.5 ns typical, 4 ns slow),
       counts a vector whose outputs still move in the last 500 ps as late,
       apart from the wrong ones, and times every vector that settles
       right. The cascade bench counts late levels in the same way.
     - Spec rows column_function and column_late. tests/test_column.py
       checks that a wrong vector is never timed and that a moving one is
       late. Results below. In the 1024-vector study at ce65e0a (M1)
       neither column had a wrong or late vector at either corner, nor did
       any of the three in the 256-vector study at 8325d82. Our slowest correct
       vector took 912 ps of its 2.5 ns period at typical and 1442 ps of
       4 ns at slow, and the kit column's took 733 ps and 1175 ps.

The figures below come from ``signoff run signoff/jimco.toml`` and
``pytest tests/test_cascade_corners.py`` on the cells of commit 260fc2e, on
8 cores. The skewed sections ran at 1.08 V and 125 C.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - xorxnor_cascade: wrong and late levels
     - 0 and 0
     - 0 and 0
   * - xorxnor_cascade: slowest stage (G)
     - 597 ps
     - 925 ps
   * - xorxnor_cascade, 30 mismatch samples: wrong and late levels
     - 0 and 0 in each
     -
   * - xorxnor_cascade, 30 mismatch samples: slowest stage
     - 570 ps to 632 ps
     -
   * - xorxnor_cascade at ss and sf, 30 mismatch samples each, and at fs
     -
     - 0 wrong and 0 late levels in each run
   * - c52_vs_kit, 32 vectors: wrong and late vectors
     - 0 and 0
     - 0 and 0
   * - c52_vs_kit: slowest correct vector, and the vector period
     - 806 ps in 2.5 ns
     - 1285 ps in 4 ns
   * - Lowest high and largest source that flip a lone cell (datasheet)
     - 0.72 V, 31.6 kohm
     - 0.65 V, 50.1 kohm
   * - XN high for A = B = 1 within 10% of the supply, 23.4 fF (datasheet)
     - 756 ps
     - 1189 ps

In that run the spec check took 538 s for the 32 runs of the cascade bench,
c52_vs_kit at both corners and select_overlap. c52_vs_kit runs its vectors in
four pieces of eight side by side, which took about 60 s a piece at the
typical corner and 80 s at the slow one. The skewed-section test took
18 min.

Findings after the third landing
--------------------------------

A CI run on a clean clone at commit 44a7bed, a netlist trial of restoring
stages and a reading of the slice and the plan found the cases below. The
review of the plan changed then added P4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - The locked rows noise_peak, noise_rms, delay_vs_kit and
       energy_vs_kit read c52_vs_kit's unprefixed figures, which came from
       the column of lone cells with ideal wires, while the product is the
       column of drawn slices. The pending list quoted 11 and 3 misses and
       ratios of 1.38 and 0.94 where the slice column gave 13 to 16 misses
       and 1.85 and 1.15.
     - high
     - c52_vs_kit runs the column of drawn jimco_c52_slice, from signoff's
       own extraction, beside the kit column, and its unprefixed figures are
       the slice column's. The cell column runs only in ``make study``,
       under the prefix cell\_.
     - tests/test_column.py holds the bench's figure names to the slice
       column and the cell figures to the study. In signoff at 38a3083 the
       slice column was not quieter than the kit column in 13 and 13 of 32
       vectors (peak) and 16 and 15 (RMS) at typical and slow, with ratios
       of 1.85 and 1.86 (delay) and 1.15 (energy), which signoff/pending
       quotes.
   * - N4
     - The CI run took 249 CPU-minutes, 47 minutes on 8 cores. On two cores
       that is past the hard limit of 120 minutes, and arrays and support
       slices are still to join.
     - high
     - .ci/run prints the wall and CPU time of each step of ``make check``
       and of the whole run, and pytest its 15 slowest tests. No
       simulation runs twice: the characteriser runs each point of a side
       state once and keeps every point it ran, and the tests read those
       points and the slice walks and drive sweeps of the datasheets
       instead of running them again. Every pool of ngspice runs takes the
       cores that the process may use, so a run under taskset does not
       start more runs than it has cores.
     - The times in the README's Budget section, from .ci/run on a clean
       clone at 0acff40: 66 minutes and 376 CPU-minutes on 8 cores with
       nothing else running. The targets of 200 CPU-minutes and 110
       minutes on two cores are missed (``plan:budget:ci``). tests/test_characterise.py checks that
       a point already run is not run again, and the readers of the kept
       results fail on a missing, garbled or incomplete file.
   * - P4
     - The slice's transients already follow the plan, so only
       de-duplication is left to cut with, and jimco_c52_col2 would add
       over 100 CPU-minutes by itself.
     - high
     - First cut as N4. Arrays are to be timed by one arc first and
       simulated by cone, with a proof against the whole array at one grid
       point.
     - The cut is measured as for N4. The array part is not built yet
       (``plan:array:jimco_c52_col2``).
   * - N2
     - The slice's inputs drive three levels of pass devices with no
       restoring stage, so it loses to the kit column on delay, energy and
       noise, and restoring pairs trade one for the other.
     - high
     - The slice is sized as a whole on the column bench, over a fixed list
       of design points, by the plan's order of weight and its three rules.
     - ``make slice-sizing`` at fd453dc (doc/results/slice_sizing.md): 15
       points, each right at both corners on the CI's 32 vectors. Restoring
       A, B, C and F cut the worst delay to 1.23 of the kit's but raised the
       noise misses from 57 to 112 over both corners; narrow, weak points
       reached 28 misses at 2.60 times the delay. No point meets the charge
       rule, so none is chosen (``plan:miss:slice_sizing``) and c52_vs_kit
       still runs the drawn slice. tests/test_slice_sizing.py holds the
       sizing netlist at the drawn sizes to the extracted slice within 5%
       in worst delay, peak current and energy.
   * - N3
     - x1's charge runs from 11.6 to 73.4 fF over its 64 side states, and
       in the routed block eight XOR-XNOR outputs carry 37 to 42 fF against
       23.4 fF.
     - high
     - Each slice input's charge stays within a factor of 1.6 over its side
       states (the plan's figure, tighter than the review's 1.8), and every
       net within its driver's max_capacitance.
     - The study walks every input through its 64 side states at both
       corners for every point (jimco/benches/charge.py;
       tests/test_charge.py compares x1's walk with the characteriser's
       charges at typ). The first slice spread 6.56. The sized slice is
       held to 1.3 of its written values by tests/test_input_charge.py, and
       no output of the routed block is loaded past its max_capacitance
       (doc/results/block.md).
   * - P1
     - An unrestored XOR-XNOR that feeds another carries at least that
       cell's max_capacitance plus its own charge, which a physical-charge
       figure misses.
     - high
     - The study judges each XOR-XNOR output's load as OpenSTA does: the
       upper ends of its driven pins' capacitance ranges from lone-cell runs
       of the point's cells, plus the drawn slice's wire on that net.
     - tests/test_slice_sizing.py holds a drawn XOR-XNOR pin's upper end to
       the Liberty range within 3% and a load to the sum of its pins' upper
       ends and its wire on a small case. In the study the drawn slice loads
       A with 46.7 fF against 23.4 fF, and every point that restores A, B, C
       and F stays within 0.54 of its limits. tests/test_link_loads.py
       reads the written Liberty and the routed SPEF for each XOR-XNOR link
       of the block, holds every load within its driver's max_capacitance
       and compares it with OpenSTA's for the same net. With the sized
       cells the heaviest link, C, carries 41.7 fF against 300 fF.
   * - P2
     - One value lies within 1.35 of both ends of a spread only near their
       geometric mean, and the median can sit at one end.
     - high
     - Slice inputs carry the geometric mean of their least and most charge;
       the spread is held to 1.6.
     - tests/test_characterise.py checks the choice on a skewed set in both
       orders. tests/test_input_charge.py holds every side state of every
       input of the sized slice within 1.3 of the written capacitance at
       typ and slow, and signoff's capacitance items of the slice pass
       (x1 is written 7.31 fF at typ, where signoff's states draw 7.50 to
       7.63 fF).
   * - N6
     - cin1 of bit 0 enters F's pass devices, so a column whose bit 0 takes
       its carries from outside needs a strong driver there, or F latches as
       C and G did in L1.
     - medium
     - jimco_c52_drv drives cin1 and cin2 through buffers sized for the
       slice's carry inputs.
     - Not covered yet. The driver slice and its bench in front of one
       (5:2) slice are not built (``plan:slice:jimco_c52_drv``).
   * - P5
     - c52_vs_kit draws its current from an ideal source, and a capacitor
       across an ideal source carries none, so a decap study on that bench
       would show no effect for any decap.
     - medium
     - The decap study feeds both columns through the same stated supply
       impedance, the rails and straps of the block and a package
       inductance.
     - ``make decap-study`` (doc/results/decap.md) feeds both columns
       through 17.9 ohm and 1 nH in each of VDD and VSS, the resistance
       estimated from the kit's tech LEF and the column's rails, straps and
       the block's Metal5 stripes, the inductance an assumed bond wire. At
       that impedance neither decap lowers its column's peak or RMS current.
       tests/test_decap_study.py checks that the study's deck without
       impedance is the plain bench's and that a lone RC and RLC transition
       follow the hand calculation. tests/test_decap.py holds the decap
       bench to an ideal 10 fF capacitor, to the kit's decap_4 and decap_8
       and to the MIM's capacitance from the kit's model.

Findings after the fourth landing
---------------------------------

A CI run on a clean clone at commit 79221f4, the first sizing study, a
random-vector run of the slice column and probes of one characterisation
deck of the slice found Q1 to Q5. The review of the plan changed then
added S1 to S3, which set what step control may change to save time, S4 on
the order of the work items and S5 on the input stage's own charge.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - No sizing met the charge rule: wherever A, B, C and F were
       restored, x5 spread by 1.94 to 2.30, because it reaches F's outputs
       through F's pass devices.
     - high
     - An input stage: each input that reaches a pass device drives one
       inverter cell inside the slice, and the inverter drives the pass
       devices, while the muxes keep their data pins on the input. Every
       point of the second study has one, on all six pass inputs or on x5
       and cin1 alone.
     - The second sizing study (jimco/benches/slice_sizing.py).
       tests/test_slice_sizing.py holds a staged pin's charge within 5% of
       its inverter and mux data gate in a deck of their own plus its
       routing's charge by hand, and checks that a staged netlist takes its
       stages and wiring from its drawn order.
   * - Q2
     - signoff samples some side states of an input, not all. A value
       fitted to every state can miss the sample, and one fitted to the
       sample misstates the heavy states, so only a narrow spread satisfies
       both.
     - high
     - The charge rule of 1.6 and the geometric mean stay, and the input
       stage of the drawn slice narrows the spread. The characteriser walks
       each input of the (5:2) slice through all 64 of its side states at
       the lightest grid point and writes the geometric mean of the walk's
       least and most charge.
     - tests/test_input_charge.py holds every side state of every input of
       the extracted slice within 1.3 of the written capacitance at typ and
       slow, from the walks that ``make`` ran. signoff arcs on the redrawn
       slice.
   * - Q3
     - The slice's wires dominate its nets (10.7 fF on A at 79221f4), and
       wiring is most of what separates the column of lone cells with ideal
       wires from the slice column.
     - high
     - The cell order is a variable of the second study. Each order is
       drawn with its stage's inverter cells in place
       (jimco/benches/slice_orders.py) and extracted with ``signoff
       extract``, and the study's netlists take that extraction's wiring.
     - The wire table of the study's report gives every XOR-XNOR output
       net's wire at each drawn order. tests/test_slice_orders.py checks
       that an order extracts with its stages in place.
   * - Q4
     - CI took 66 to 78 minutes and 376 to 456 CPU-minutes on 8 cores,
       past its 60 minutes, and over three hours on two. Every run was held
       to a 10 ps or 20 ps maximum step, so each picosecond of a window cost
       a time point, quiet stretches included.
     - high
     - ngspice's truncation error sets the step (trtol=1), and each grid
       point has a largest step that grows with its load and is held down
       by a slow slew (``ROW_STEP`` and ``SLICE_STEP`` in
       jimco/characterise/run.py). Every bench takes trtol=1 with a largest
       step of its own.
     - tests/test_step.py holds one arc of the XOR-XNOR and one of the
       (5:2) slice at the smallest and the largest grid point of both
       corners within 1 ps and 0.5% of a run at a 5 ps step. A
       characterisation of the whole library at a 5 ps step, run once
       outside CI, agreed with the rules' Liberty within 1 ps at every
       delay and transition entry but two: the full adder's CO rise from A
       at 1263 ps and 1 fF at the slow corner (2.3 ps, on the full adder
       without input stages; tests/test_step.py holds that arc)
       and one entry of cout1 from x3 whose slowest side state differed
       between the two runs. The truncation error already held the step
       below the old maximum through the edges, so the rules save time
       only in the quiet tails of heavy loads, and the slow slews need
       steps no larger than before. The times of the CI run are
       in the README's Budget section, and the missed lines are listed
       (``plan:budget:ci``, ``plan:budget:slices``).
   * - S1
     - Running each edge alone from an operating point gives the falling
       edge another start, because the multiplexers' floating stack nodes
       hold what the rising edge left: cout2 fell 7.3 ps later at 18.6 ps
       and 1 fF.
     - high
     - Both edges of a point stay in one run with the same windows.
     - run.transient_deck drives a point's rise and fall in one run, in the
       windows of run.timing, and tests/test_step.py compares the delays,
       slews and energy of both edges with a run at a 5 ps step. signoff's
       arcs and rebuilt pass on the Liberty of the new step control.
   * - S2
     - Stopping a run once its outputs are within a band loses the charge
       still owed to a rising load: 4.6% of the internal energy at 300 fF
       and 2507 ps with a 0.5% band.
     - high
     - No run stops early.
     - Every run lasts to the end of its window (run.timing), and
       run.measure_point refuses a run that stopped before it.
       tests/test_step.py holds the energy of both edges within 0.5% of a
       run at a 5 ps step.
   * - S3
     - The draft's lines could not be met by its method. Stopping early
       saved 18% to 30% on the slowest state, and 200 CPU-minutes with the
       21% spread of the same work is 121 minutes on two cores.
     - high
     - Lines set from measured prototypes of step control (238
       CPU-minutes in all), and a two-core run measured at each budget
       change and listed while it misses.
     - The README's Budget section gives the plan's lines beside the times
       of .ci/run on a clean clone. The lines that the run misses, and the
       two-core run, are on the pending list.
   * - S4
     - The draft work items depended on later ones, and the fault
       swap_x5_cin1 edited the slice lines that the redraw rewrites, so
       the faults check would fail after it.
     - medium
     - The inverter cells were drawn before the second study. The redraw
       rewrites swap_x5_cin1 to exchange the two pins wherever they go (the
       inputs of their stages and the mux data) in the generator and the
       CDL, and adds drop_stage_x5, which joins x5 straight to F's pass
       devices in both views.
     - signoff faults: swap_x5_cin1 must fail logic of jimco_c52_slice at
       cout2 and drop_stage_x5 at sum.
   * - Q5
     - The noise misses are near ties: the slice column's peak and RMS
       currents lay within a few percent of the kit column's in most
       vectors, while its energy was 1.16 times the kit's.
     - medium
     - The order of weight is unchanged. The study's report gives each
       point's energy and the sum of its XOR-XNOR nets' wire beside its
       misses.
     - The rules and ranking table of the study's report.
   * - S5
     - The input stage adds charge of its own, about 8% of the kit
       column's energy over an average vector.
     - medium
     - The study measures each point's column with its inverters inside
       the slice, so their charge is part of the measured supply, and
       tries the stage on x5 and cin1 alone as well as on all six inputs.
     - The figures table of the study's report; c52_vs_kit on the redrawn
       slice.
   * - T1
     - A and B of jimco_fa_slice charged P through the pass devices, so
       OpenSTA was up to 10% early where kit buffers held the other pin.
     - low
     - A jimco_inv_1 on each pin.
     - tests/test_held_path.py
