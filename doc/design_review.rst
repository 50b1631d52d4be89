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
     - Pending: ``plan:test:arc_cones``, which flips each golden-model input
       and compares the result with the arcs of jimco_c52_col2, and
       ``plan:array:jimco_c52_col2`` for its liberty and arcs checks.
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
     - Pending: ``jimco:routed`` (LVS of the routed block), which needs
       ``plan:block:flow``.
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
       sweep at the middle grid point, and tests/test_step.py sets the
       10 ps maximum step. The slices' 5 by 5 grid waits for the slices
       (``plan:slice:jimco_c52_slice``).
   * - R5
     - The column's VDD and VSS are Metal1 rails under an obstruction on
       Metal1 to Metal3, and the platform has no macro grid. Nothing reaches
       the rails, so the routed block has supply opens.
     - high
     - Each slice carries a VDD and a VSS strap on Metal4 with via stacks to
       its rails. The LEF puts the VDD and VSS pins on the straps and the SUB
       pins on Metal4 in the end slices. The block's power script lays Metal5
       stripes across the column onto the straps.
     - Pending: ``plan:slice:jimco_c52_slice`` and the other slice
       rows for the straps, and ``plan:block:flow`` for the power script.
   * - R6
     - The flow's filler places only the widest cell of each width, so some
       fill and decap cells never appear in the block. Decap cells added
       after routing can also break M1.b.
     - medium
     - The block's Verilog instantiates each row cell by name, fill and decap
       cells included. They are placed before routing and kept with
       dont_touch, and the filler is given our fill cells only.
     - Pending: ``plan:test:row_cell_masters``, which counts each row cell's
       masters in the final database, and ``jimco:routed``.
   * - R7
     - Our pass devices draw part of their charge through the input buffers.
       With the buffers on a separate supply, our column reads lower supply
       current than the kit column by construction.
     - medium
     - One measured supply feeds the column and the buffers around it, in
       both runs. The buffers are identical, so they cancel.
     - Pending: ``plan:test:transition_charge`` (one transition's charge
       against a hand sum of C V) and ``plan:bench:c52_vs_kit``.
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
     - The fault tests/faults/mux_select_data.patch (``build = "make gds"``)
       fails logic of jimco_mux2_1 in signoff's faults check. Pending:
       ``plan:fault:swap_x5_cin1``, which must fail logic of the slice.
   * - R12
     - The area stretch row cannot be met by the first template. Nine cells
       of 3.36 um to 4.32 um give a pitch of 34.6 um to 36.0 um, which is
       174 um2 to 181 um2 against 141.5 um2 for the kit's cells alone.
     - medium
     - None for the first template. The pitch estimate is raised and fixed
       once the central cells are drawn, and the row stays a stretch target
       for a denser template, printed on each run.
     - Pending: ``plan:spec:area_vs_kit`` and ``plan:tiler`` (a test that the
       slice width is the sum of its cells plus the frame).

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
