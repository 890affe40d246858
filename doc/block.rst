Block
=====

The block places and routes every row cell of the library with OpenROAD-flow-scripts (ORFS,
platform ihp-sg13g2) beside the kit's own cells, and its GDS and database are the input of
signoff's routed check. ``make block`` runs it from block/config.mk into build/block/orfs and
copies 6_final.odb and 6_final.gds to build/block. It needs ``make cells`` first, because the
flow reads the cells' GDS from build/gds, and it reads the committed LEF of lef/ and the
typical Liberty of lib/.

1. Design
---------

The netlist block/top.v is structural and is written by block/make_top.py. The flow takes it as
the synthesis result (``SYNTH_NETLIST_FILES``), so Yosys never runs. The flow's repair steps may
still resize kit cells, and an oxa cell that they swapped or removed would fail kept.py (section
3). Its ports are given in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - clock of every register
   * - rst_n
     - input
     - asynchronous reset of every register, active low
   * - a[3:0], b[3:0], ci
     - input
     - operands and carry-in, registered
   * - s[3:0], co
     - output
     - registered sum and carry-out

The logic is a 4-bit ripple adder of oxa_fa18a_1 with alternating polarity. Bits 0 and 2 take
true operands and a true carry and give S_N and CO_N. Bits 1 and 3 take the operands through
sg13g2_inv_1 and the inverted carry, so that, the full adder being self-dual, they give true S
and CO. Two more inverters restore the sums of bits 0 and 2. Every port is registered by an
sg13g2_dfrbpq_1 on clk.

Besides the logic, the block holds 158 oxa_fa18a_1 (u_offset000 to u_offset157) that fix the
relative position of the power grid and the cells. Three registers of their own (u_feed_a_reg,
u_feed_b_reg and u_feed_ci_reg) drive their inputs, so that the adder's paths carry none of
their load, and their outputs are left open. A floorplan script (block/offsets.tcl) fixes them in
the ten highest double-height rows, 16 cells abutted to a row. Cell k lies 10 k mod 79 sites from
the row's first site, so its offset from the strap grid is that number plus a shift common to
every cell. The first 79 cells therefore take each of the 79 site offsets of one strap pitch once,
and the other 79 take them again mirrored in x. A cell mirrored in y meets a stack on its middle
rail as the unmirrored one does, because the stack's pads are symmetric about the rail, so the
two x orientations cover all four. The floorplan's dead-logic removal would delete the offset
cells, whose outputs drive nothing, so they carry dont_touch until the floorplan ends.

2. Floorplan and power grid
---------------------------

The die is 160 by 160 um and the core is snapped to 20.16, 22.68 to 139.68, 139.86 um. The rows
are the kit's CoreSite rows, with DoubleHeightSite rows added at every second boundary by
``initialize_floorplan -additional_sites``. The tracks lie on the cells' pin grid, 0.48 um in x
and 0.42 um in y on every layer up to Metal5.

The grid (block/pdn.tcl) is the platform's with one change. The TopMetal1 straps repeat every 79
sites (37.92 um) instead of every 75.6 um, a whole number of sites, so that a cell can take only
79 positions relative to the strap above it. Their values are given in the following table.

.. list-table::
   :header-rows: 1

   * - Layer
     - Shape
     - Width
     - Pitch
   * - Metal1
     - followpin rails, VSS and VDD alternating
     - 0.44 um
     - 3.78 um
   * - TopMetal1
     - vertical straps
     - 2.2 um
     - 37.92 um
   * - TopMetal2
     - horizontal straps
     - 2.2 um
     - 75.6 um
   * - TopMetal1, TopMetal2
     - core ring
     - 5.0 um
     - -

The platform's grid joins each Metal1 rail to each TopMetal1 strap with a stack of Via1 to
TopVia1, whose Metal2 pad is 1.84 by 0.29 um. A double-height cell's middle rail is a followpin,
and oxa_fa18a_1 crosses it on Metal2 three times (x 0.155 to 2.395 um in the cell), so a stack
lands on the cell's own Metal2 wherever the placer puts the cell under a VDD strap. The detailed
router treats both as fixed and does not report the overlap.

The grid therefore leaves out every stack whose pads come nearer to an instance's metal of
another net than the layer's spacing. The spacing is the tech LEF's, for the wider of the two
shapes at the longest parallel run. The pad on the stack's lowest layer lies inside the rail it
lands on and is not compared. Before detailed routing, when no cell moves any more, the hook
block/stacks.tcl writes a copy of the database, oxadderdeck/block/stacks.py lists the vias and
the Metal5 patches of every such stack, and the hook removes them. The continuous Metal1 rail
carries the current to the next stack and to the ring. In a row packed with double-height cells
every stack of the middle rail can be left out, and the rail is then fed from the ring alone
(review B1). No limit of the static drop is set yet.

3. Checks
---------

``make block`` fails unless the following checks pass on 6_final.odb. Each check has its cases
under tests/.

.. list-table::
   :header-rows: 1

   * - Check
     - Condition
   * - stacks.py check
     - no supply via stack comes within spacing of an instance's metal
   * - placement.py
     - every instance on DoubleHeightSite has VSS rails under its bottom and top edges and a VDD
       rail under its middle, over its whole width, read from the Metal1 supply wiring
   * - kept.py
     - every oxa instance of block/top.v is in the block with its master
   * - offsets.py
     - the double-height cells take each site offset from the VDD straps, unmirrored and
       mirrored in x, and the straps repeat at a whole number of sites
   * - ORFS final report
     - every supply shape is connected (PSM connectivity check)
   * - gate.py
     - the worst setup and hold slack at both corners are not negative, and the last antenna
       check after routing finds no net violation; the worst static drop of each supply is
       printed

signoff's routed check then runs the kit's DRC and LVS on 6_final.gds. Timing, antennas and
density of the block are not part of it. block/report.tcl reads the routed block at each corner
of the library (typ_1p20V_25C and slow_1p08V_125C) with the kit's and the library's Liberty of
that corner and the flow's one extraction, and writes build/block/report.txt.

4. Results
----------

The figures below come from the CI run of commit 69d9832 (``.ci/run`` on a fresh clone, held to
two cores, empty HOME), from build/block/report.txt, the flow's final report and signoff's report
of that run.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - worst setup slack (u_a_reg0 to u_s_reg3)
     - 2.754 ns
     - 0.748 ns
   * - worst hold slack
     - 0.212 ns
     - 0.406 ns
   * - carry chain, u_a_reg0 to u_co_reg, slack
     - 2.853 ns
     - 0.974 ns

The clock period is 5.0 ns. The other figures of the run are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cells, fill left out
     - 278 (162 oxa_fa18a_1), 827 with fill
   * - core area
     - 14,005 um2 (119.52 by 117.18 um)
   * - cell area and utilisation
     - 7,450 um2, 53.2%
   * - supply stacks left out
     - 19 of 160, all VDD stacks over an offset cell's middle-rail crossing
   * - worst static drop, flow's power estimate
     - 1.65 mV on VDD, 0.28 mV on VSS
   * - antenna net violations after routing
     - 0
   * - block stage
     - 283.0 s, 0.79 of its 6-minute budget
   * - signoff routed
     - pass, DRC with no violation and LVS with 3,514 devices matched

At the typical corner the carry chain from u_a_reg0 through the four CO_N outputs to u_co_reg
arrives at 2.003 ns, of which the four adders take 1.615 ns (0.590, 0.485, 0.237 and 0.302 ns).
The first of these was also read by hand from the typical Liberty: A falling to CO_N rising with
B low and CI high, at the path's 0.073 ns input slew and 11 fF load, interpolates to 0.597 ns
between the table points at 0.0186 and 0.174 ns and 1 and 23.4 fF, 1.1% above OpenSTA's value.
The area figures agree with the cell sizes, 162 cells of 4.8 by 7.56 um taking 5,879 um2 of the
7,450. The earlier CI run of commit 5e1e263, whose offset cells still shared the operand
registers, gave 2.159 ns for the same arrival (review B2).

A run of the same flow without the hook (a probe, 2026-12-20, not kept) routed with no violation
reported by the detailed router, while stacks.py found the same 19 stacks on the cells' Metal2.
signoff's routed check failed it on LVS, with VDD joined to 34 NMOS gates and 39 NMOS sources or
drains among others, and on DRC with four M2.b spacing errors. That run and the first one with
the hook also showed 42 V1.a and 122 V1.b errors, where the router's Via1 met the cells' own
Via1, which the LEF did not list then. The LEF now lists every Via1 cut as obstruction, and the
CI run above has no DRC error.
