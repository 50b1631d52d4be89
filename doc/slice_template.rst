Slice template
==============

A slice is a row of our central cells in a frame that adds a quiet substrate tap line, the supply
straps and the wiring over the cells. Slices of one column abut left to right, so the carry of bit
k leaves on the same Metal3 track on which bit k+1 takes it, and the rails, the tap line and the
wells run on without a gap. jimco/slice.py draws the frame and jimco/router.py the wiring; each
slice is a short table of cells, connections, access columns, edge pins and strap columns
(jimco/slices/fa.py and jimco/slices/c52.py).

Inside a slice the cells are drawn without their ptap1 strip under VSS. The substrate is tied only
by the tap line, which carries no supply current, only the displacement current of the NMOS
junctions while they switch, and the slice schematic puts every NMOS body on SUB. SUB is a port of
its own in every slice, so cell LVS proves that no NMOS source and no VSS rail touches it. In a
block, SUB joins the VSS net.

Frame
-----

The cells sit with the centre of their VSS rail on y = 0.84 um, so their own VDD rail, ntap1 strip
and NWell land where the table gives them. All coordinates are from the slice's lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Slice height
     - 5.04 um, 12 Metal3 tracks
   * - Width grid
     - 0.48 um. The frame adds no width, so a slice is exactly as wide as its cells.
   * - Tap line (SUB)
     - Metal1 0.30 um wide from y = 0.10 to 0.40 um, over a ptap1 strip of the same size with a
       contact on every routing column and pSD 0.03 um around it
   * - VSS rail
     - Metal1 0.44 um wide, centre y = 0.84 um (the cells' own rails)
   * - VDD rail
     - Metal1 0.44 um wide, centre y = 4.62 um, over the cells' ntap1 strip (y = 4.47 to 4.77 um)
   * - NWell
     - y = 2.64 to 5.01 um over the full width, and 0.24 um past each side as in the cells
   * - pSD
     - over the PMOS rows from y = 2.60 to 4.44 um and 0.07 um past each side, and over the tap line
   * - Metal2 columns
     - x = 0.24 + 0.48 k um
   * - Metal3 tracks
     - y = 0.21 + 0.42 k um, k = 0 to 11
   * - Carry ports
     - Metal3 on track 2 (y = 1.05 um) and track 3 (y = 1.47 um): cout1 and cout2 at the right
       edge, cin1 and cin2 at the left edge. The full-adder slice uses track 2 for CI and CO.
   * - Data pins
     - Metal2 0.20 um wide on a column of their own, with a pin shape 0.50 um long at the edge:
       inputs at the top edge, sum and carry at the bottom edge
   * - Supply straps
     - one VDD and one VSS strap on Metal4, 0.80 um wide, from the bottom edge to the top edge,
       centred on a column

A strap joins its rail through a stack on its column. For VSS, a Via1 on the rail at y = 0.84 um
and Metal2 down to track 0, where a Via2 and a Via3 reach the strap. For VDD, a Via1 on the rail at
y = 4.62 um and Metal2 up to track 11 (y = 4.83 um). The Metal3 at each stack is 0.72 um long on
its track and the VDD stack's Metal2 runs down to y = 4.255 um, so that both meet the minimum area
of Mn.d (0.144 um2). The router sees the stack's Metal2 and Metal3 as blockages.

Routing
-------

The router takes each net as a list of pins: a Via1 on a cell pin at a routing column, a data pin
at the top or bottom edge, or a carry pin at the left or right edge on its track. A net whose pins
share one column gets a single Metal2 branch. Any other net gets a Metal3 trunk on one track and a
Metal2 branch on each of its columns, joined by Via2. Carry nets keep their own track and run to
the slice edge. Tracks are given by the left-edge algorithm from the top track down, in the order
of the vertical-constraint graph (on a shared column the net with the lower pin takes the lower
trunk). A cycle in that graph is broken by a dogleg at one of the net's middle columns. A net
that finds no track stops the build with an error that names it.

Two numbers of the kit shape the channel. A via landing on Metal2 is 0.20 by 0.29 um, so two nets
on one column need 0.50 um between their vias, more than one track pitch. Two trunks on one track
need a free column between their ends. Every wire shorter than Mn.d allows is grown to it.

Access to the cells
-------------------

Each cell pin is reached by a Via1 on its Metal1 at a column that the slice's table names. The
generator checks every such access before routing: the Via1 landing is 0.21 um across, wider than
a 0.16 um Metal1 wire, so it overhangs the wire. It must keep M1.b from other nets, and where it
overhangs, it must touch its own net's Metal1 or keep M1.b from it, because a smaller gap is a
notch. On a horizontal wire the via may move up to 25 nm off the wire's centre line to meet this.
On a vertical stub the router gets the longest stretch that meets it and puts the via at the end
nearest its trunk.

Changes from the plan
---------------------

The first values of the plan hold except where the drawn cells or the kit's rules forced a change.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - The strap stacks turn onto tracks 0 and 11 instead of stacking on the rails.
     - The VSS rail at y = 0.84 um lies between tracks 1 and 2, so a Metal3 landing on it would cut
       carry track 2 at every strap.
   * - Several columns are blocked over the middle of a cell.
     - The central cells carry Metal2 jumpers of their own. In slice coordinates, the XOR-XNOR's X
       jumper covers column 1 from y = 1.72 to 3.88 um. Its XN jumper sits at x = 3.04 um, 0.08 um
       off column 6, so it blocks columns 5 and 6 from y = 1.50 to 3.18 um. The multiplexer's n
       jumper covers column 3 from y = 1.50 to 3.62 um. The output XOR's Y jumper covers column 4
       from y = 2.11 to 3.62 um, and is itself the access to Y.
   * - The bit pitch of the (5:2) slice is 34.08 um.
     - Five XOR-XNOR cells of 3.84 um, one output XOR of 3.36 um and three multiplexers of
       3.84 um, with no frame width. The plan's estimate was about 34.6 um.
   * - The bit pitch of the full-adder slice is 13.92 um.
     - Two jimco_inv_1 input stages of 1.44 um, one XOR-XNOR, one output XOR and one
       multiplexer. The plan's first estimate, 11.04 um, had no input stages.

At 34.08 by 5.04 um the (5:2) slice takes 171.8 um2, against 141.5 um2 for the kit's cells alone
of the same function, so the stretch row area_vs_kit cannot be met by this template.
tests/test_slice.py computes both pitches from the drawn cell widths and checks the rails, tap
line, wells, straps and edge pins of the full-adder slice against this page.
