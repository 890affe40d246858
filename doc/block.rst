Block
=====

The block places and routes every row cell of the library with OpenROAD-flow-scripts (ORFS,
platform ihp-sg13g2) beside the kit's own cells, and its GDS and database are the input of
signoff's routed check. ``make block`` runs it from block/config.mk into build/block/orfs and
copies 6_final.odb and 6_final.gds to build/block. It needs ``make cells`` first, because the
flow reads the cells' GDS from build/gds, and it reads the committed LEF of lef/ and the
typical Liberty of lib/. The target stops before the flow unless build/lef/oxa_cells.lef equals
lef/oxa_cells.lef, because a GDS drawn by another state of the generator than the committed LEF
gives a routed block that fails DRC and LVS.

1. Design
---------

The netlist block/top.v is structural and is written by block/make_top.py, which reads every cell
folder of cells/ and takes each cell by the functions of its settings. A full adder (three inputs,
and a sum and a carry of one polarity) gets a ripple adder, and an XOR2 (two inputs, X = A ^ B)
gets a parity tree. Any other cell, an XNOR2 or a cell whose function cannot be read included,
stops the generator with the cell's name, so that no cell of the library is left out of the
block unnoticed. The ports of each cell are read from its .subckt line. The flow takes the
netlist as the synthesis result
(``SYNTH_NETLIST_FILES``), so Yosys never runs. The flow's repair steps may still resize kit
cells, and an oxa cell that they swapped or removed would fail kept.py (section 3). The ports are
given in the following table.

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
     - operands and carry-in, registered once for each adder
   * - s[3:0], co
     - output
     - registered sum and carry-out of the oxa_fa18a_1 ripple
   * - fa13a_s[3:0], fa13a_co
     - output
     - registered sum and carry-out of the oxa_fa13a_1 ripple
   * - fa28_s[3:0], fa28_co
     - output
     - registered sum and carry-out of the oxa_fa28_1 ripple
   * - fa9b_s[3:0], fa9b_co
     - output
     - registered sum and carry-out of the oxa_fa9b_1 ripple
   * - xor2_d[7:0]
     - input
     - inputs of the oxa_xor2_1 parity tree, registered once
   * - xor2_parity
     - output
     - registered parity of xor2_d

Each adder type has a 4-bit ripple adder of its own. The instances, nets and ports of
oxa_fa18a_1 keep names without a prefix, and those of each other adder carry its name without
oxa\_ and the drive suffix (fa13a, fa28, fa9b). The adders with inverted outputs (oxa_fa18a_1,
oxa_fa13a_1 and oxa_fa9b_1) alternate their polarity along the ripple. Bits 0 and 2 take true
operands and a true carry and give S_N and CO_N. Bits 1 and 3 take the operands through
sg13g2_inv_1 and the inverted carry, so that, the full adder being self-dual, they give true S
and CO. Two more inverters restore the sums of bits 0 and 2. The oxa_fa28_1 ripple
(u_fa28_bit0 to u_fa28_bit3) has true outputs and passes CO to the next CI directly, with no
inverter.

Each XOR2 master has an 8-input parity tree of its own, seven cells in three levels, whose
instances, nets and ports carry the master's name without oxa\_ and the drive suffix (xor2).
u_xor2_level0_0 to u_xor2_level0_3 take the registered inputs in pairs, xor2_d[2j] on A and
xor2_d[2j+1] on B of u_xor2_level0_j. u_xor2_level1_0 and u_xor2_level1_1 take the outputs of
level 0 in pairs in the same way, and u_xor2_level2_0 gives the parity, so that every path from
an input register to the output register passes three XOR2.

Each ripple and each tree is registered at its ports by sg13g2_dfrbpq_1 on clk, and no register
is shared between two of them. The registers are given in the following table, where p stands for the
prefix of each adder (none, fa13a\_, fa28\_ or fa9b\_).

.. list-table::
   :header-rows: 1

   * - Registers
     - Data
     - Drive
   * - u_pa_reg0 to u_pa_reg3, u_pb_reg0 to u_pb_reg3, u_pci_reg
     - a, b, ci
     - the ripple of that adder
   * - u_ps_reg0 to u_ps_reg3, u_pco_reg
     - the ripple of that adder
     - ps, pco
   * - u_xor2_d_reg0 to u_xor2_d_reg7
     - xor2_d
     - the parity tree
   * - u_xor2_parity_reg
     - the parity tree
     - xor2_parity
   * - u_feed_a_reg, u_feed_b_reg, u_feed_ci_reg
     - a[0], b[0], ci
     - the offset cells of every master

Besides the logic, the block holds offset cells of every master of the library, which fix the
relative position of the supply stacks and the cells. A master has one offset cell at each site
offset from the straps where a stack's pad can come within spacing of its outline, in both x
orientations, and one more at an offset clear of every pad (section 2.1). A single-height master
has its near offsets in rows of both orientations as well. The offset cells are named
u_offset000 upward for oxa_fa18a_1 and with the master's prefix for the others
(u_fa28_offset000, u_xor2_offset000), and make_top.py counts them from the master's LEF width and
site and the grid's settings in block/config.mk. The three feed registers drive their inputs
(the XOR2 takes u_feed_a_reg and u_feed_b_reg), so that the paths of the ripples and the tree
carry none of their load, and their outputs are left open. The floorplan's dead-logic removal would
delete the offset cells, whose outputs drive nothing, so every instance named u_*offset* carries
dont_touch until the power grid is built.

2. Floorplan and power grid
---------------------------

The die is 200 by 200 um and the core is snapped to 20.16, 22.68 to 180.00, 177.66 um. The rows
are the kit's CoreSite rows, with 20 DoubleHeightSite rows of 333 sites added at every second
boundary by ``initialize_floorplan -additional_sites``. The tracks lie on the cells' pin grid,
0.48 um in x and 0.42 um in y on every layer up to Metal5.

The grid (block/pdn.tcl) is the platform's with one change. The TopMetal1 straps of each net
repeat every 41 sites (19.68 um) instead of every 75.6 um, a whole number of sites, so that a
cell can take only 41 positions relative to the straps above it. pdngen places the first strap,
of VSS, 13.6 um from the core's left edge and each VDD strap half a pitch (9.84 um, 20.5 sites)
from the VSS straps. The values of the grid are given in the following table.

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
     - vertical straps, VSS and VDD alternating
     - 2.2 um
     - 19.68 um
   * - TopMetal2
     - horizontal straps
     - 2.2 um
     - 75.6 um
   * - TopMetal1, TopMetal2
     - core ring
     - 5.0 um
     - -

The platform's grid joins each Metal1 rail to each TopMetal1 strap of its net with a stack of
Via1 to TopVia1, whose Metal2 pad is 1.84 by 0.29 um. A double-height cell's middle rail is a
followpin. oxa_fa18a_1 crosses it on Metal2 three times (x 0.155 to 2.395 um in the cell) and
oxa_fa28_1 four times (x 0.155 to 5.115 um), so a VDD stack lands on the cell's own Metal2
wherever the placer puts the cell under a VDD strap. The VSS stacks land on the rails at a
double-height cell's outer edges, and their pads reach 0.145 um into its outline. The library's
cells keep their Metal2 at least 0.485 um from those edges, 0.34 um from the pad, so no VSS
stack meets them now, but the offset cells (section 2.1) take both nets' pads into account. A
single-height cell sits between a VSS rail and a VDD rail, and the stacks of both nets land on
them in the same way. oxa_xor2_1 keeps its Metal2 0.825 um from both edges, so neither net's pad
meets it. The detailed router treats stacks and cells as fixed and does not report an overlap.

The grid therefore leaves out every stack whose pads come nearer to an instance's metal of
another net than the layer's spacing. The spacing is the tech LEF's, for the wider of the two
shapes at the longest parallel run. The pad on the stack's lowest layer lies inside the rail it
lands on and is not compared. Before detailed routing, when no cell moves any more, the hook
block/route.tcl sources block/stacks.tcl, which writes a copy of the database, has
oxadderdeck/block/stacks.py list the vias and the Metal5 patches of every such stack, and
removes them. The continuous Metal1 rail carries the current to the next stack and to the ring.
In a row packed with double-height cells every stack of the middle rail can be left out, and the
rail is then fed from the ring alone (review B1). No limit of the static drop is set yet.

The flow searches the access points of every pin before global routing, and the detailed router
reuses them (``-no_pin_access`` in ``DETAILED_ROUTE_ARGS``) instead of searching again, because
the search is slow on the offset rows. On the development machine, held to two cores,
the stage took 214 s with the search run twice and 122 s with it run once (two runs of commit
43de434 with uncommitted changes, one after the other, with 158 offset cells of each of two
adders). The search runs before the hook removes the stacks, so some points keep clear of pads
that are later gone, and they stay valid. The hook stops the flow if a connected pin or port
holds no access point, as a cell added after the search would.

2.1 Offset spans
~~~~~~~~~~~~~~~~

A stack sits only where a rail meets a strap of its net, so a cell can meet its pad only at the
site offsets where the cell's outline comes within the Metal2 spacing of the pad. Every Metal2
shape of the library is 0.20 um wide, below the 0.39 um of the wider rule, so the spacing is
0.21 um (Mn.b), and a cell W wide meets the pads of one net at about (W + 1.84 + 2 x 0.21) / 0.48
offsets. The offsets are counted in sites from the VDD straps. The rows start 23.44 um left of the
first VDD strap, so offset k puts a cell's left edge 0.08 + 0.48 k um to the right of a VDD
strap's centre, modulo the pitch. The outline is the same in both x orientations, and so are the
offsets. A single-height cell is flipped about x in every second row, so its near offsets are
taken in rows of both orientations as well (R0 and MY in R0 rows, MX and R180 in MX rows), and a
single-height master with N near offsets has 4 N + 1 offset cells against 2 N + 1.

As a hand calculation, oxa_fa18a_1 (W = 4.80 um) comes within 0.21 um of the VDD pad, which
spans 0.92 um either side of the strap's centre, where -0.92 - 0.21 - 4.80 < 0.08 + 0.48 k <
0.92 + 0.21, that is from k = -12 (left edge at -5.68 um, right edge 0.04 um inside the pad) to
k = 2 (left edge 0.12 um past it), offsets 29 to 40 and 0 to 2. The VSS pad lies 9.84 um
further on, and 3.91 < 0.08 + 0.48 k < 10.97 gives k = 8 (right edge 0.20 um short of the pad)
to k = 22 (left edge inside the pad). At k = 7 and k = 23 the gaps are 0.68 and 0.36 um. That
is 15 offsets for each net, against (4.80 + 1.84 + 0.42) / 0.48 = 14.7, and the master has 61
offset cells.

For the single-height oxa_xor2_1 (W = 3.36 um), -0.92 - 0.21 - 3.36 < 0.08 + 0.48 k < 0.92 +
0.21 gives k = -9 (left edge at -4.24 um, right edge 0.04 um inside the VDD pad) to k = 2 (left
edge 0.12 um past it), offsets 32 to 40 and 0 to 2. For the VSS pad, 5.35 < 0.08 + 0.48 k < 10.97
gives k = 11 (right edge 0.20 um short of the pad) to k = 22 (left edge inside the pad), and the
gaps at k = 10 and k = 23 are 0.68 and 0.36 um. That is 12 offsets for each net, against (3.36 +
1.84 + 0.42) / 0.48 = 11.7, and 4 x 24 + 1 = 97 offset cells. The offsets of every master are
given in the following table. The clear offset is the one farthest from every near offset, the
lowest of equals.

With straps every 41 sites a master can be at most 15 sites (7.20 um) wide. A 15-site master
comes near a pad at 40 of the 41 offsets and keeps one clear offset, 23, with 81 offset cells
(161 if single height). A 16-site master is near a pad at every offset, and block/make_top.py
stops with that message.

.. list-table::
   :header-rows: 1

   * - Master
     - Width
     - Near the VDD pads
     - Near the VSS pads
     - Clear
     - Cells
   * - oxa_fa13a_1
     - 9 sites
     - 30 to 40, 0 to 2 (14)
     - 9 to 22 (14)
     - 26
     - 57
   * - oxa_fa18a_1
     - 10 sites
     - 29 to 40, 0 to 2 (15)
     - 8 to 22 (15)
     - 5
     - 61
   * - oxa_fa28_1
     - 13 sites
     - 26 to 40, 0 to 2 (18)
     - 5 to 22 (18)
     - 24
     - 73
   * - oxa_fa9b_1
     - 10 sites
     - 29 to 40, 0 to 2 (15)
     - 8 to 22 (15)
     - 5
     - 61
   * - oxa_xor2_1 (single height)
     - 7 sites
     - 32 to 40, 0 to 2 (12)
     - 11 to 22 (12)
     - 27
     - 97

2.2 Offset cells
~~~~~~~~~~~~~~~~

When the grid is built, block/offsets.tcl (``POST_PDN_TCL``) removes the dont_touch of the offset
cells, makes the grid's global connection again, which skipped them while they were protected,
and has oxadderdeck/block/offset_rows.py plan them on a copy of the database. The planner reads
the straps of both nets, the widest pad of their stacks on each layer where a master has metal,
and the spacing of that layer from the tech LEF, and it stops the flow unless each master has
exactly as many offset cells as the grid needs. It takes a master's cells in name order, first
at its near offsets in increasing order, then at the same offsets mirrored in x, for a
single-height master the same again in MX rows, and last at the clear offset. Each cell is placed
at the first site of its offset after the previous cell, the offset that is reached after the
fewest empty sites coming next, and is fixed there. A cell at a near offset is placed only where
a strap of the pad's net is in reach. The rows start 13.6 um left of the first strap and end
past the last one, where an offset counted round the pitch comes near no pad, so such a site is
passed over for the same offset one pitch on. Before this rule, 24 offset cells in ``make block``
over f12a4a1 (2026-12-20) sat left of the first VDD strap, near no pad, and offsets.py passed
them.

Double-height masters fill the DoubleHeightSite rows from the highest down, in name order, each
continuing in the row where the previous one ended. Single-height masters take the CoreSite rows
below the lowest row used. The CoreSite rows alternate between R0 and MX, so a single-height cell
takes the orientation of its row, mirrored in x where its offset asks for it. A cell that is to
be placed R0 or MY waits for an R0 row and one that is to be placed MX or R180 for an MX row, and
the clear cell takes a row of either orientation.

An offset cell can sit only near a pad, so a row holds at most two for each pad it passes, one
starting before the pad and one abutting it. The 252 offset cells of the four adders therefore
need at least 126 pad passes, and in practice more, because a cell must also take its own
offset. A double-height row of 333 sites passes 16.2 pads with straps every 41 sites and 8.4
with straps every 79 sites. The row count follows from the planner's packing, not from the pad
count alone: with the pads of VDD alone (128 cells) the cells still take 11 rows at 41 sites,
and at 79 sites they do not fit either (27 of the 31 oxa_fa9b_1 cells placed), in a packing
probe of the planner's order on 2026-12-20, not kept. With 79 sites the planner stopped with 53 of
the 61 oxa_fa9b_1 cells placed in the 20 rows (ORFS floorplan of commit 646852c with
``STRAP_SITES=79`` on the command line, 2026-12-20). With 41 sites the 252 offset cells (57, 61,
73 and 61) took the 11 highest double-height rows (``make block`` of the same commit). With
cells only within reach of a strap they take the 12 highest, and the 97 offset cells of
oxa_xor2_1 the four CoreSite rows below them (section 4).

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
       rail under its middle, and every instance on CoreSite, the kit's cells included, a VSS rail
       under its bottom edge and a VDD rail under its top edge in R0 and MY and the reverse in MX
       and R180, each over its whole width, read from the Metal1 supply wiring; an instance whose
       master is not as high as its site, or has no site or another one, fails
   * - kept.py
     - every oxa instance of block/top.v is in the block with its master
   * - offsets.py
     - the offset cells of each oxa master take exactly its offsets near a pad of either net in
       both x orientations, a single-height master's in R0, MY, MX and R180, once each, and
       exactly one offset clear of every pad, as section 2.1 gives them from the straps, the
       stacks' pads and the spacing read from the block; a cell counts as near a pad only with
       a strap of the pad's net in reach, and a missing, extra or unreached offset is named
   * - ORFS final report
     - every supply shape is connected (PSM connectivity check)
   * - gate.py
     - the worst setup and hold slack at both corners are not negative, and the last antenna
       check after routing finds no net violation; the worst static drop of each supply is
       printed

The clock period is 6.0 ns (block/constraint.sdc). It was 5.0 ns while the block held
oxa_fa18a_1 and oxa_fa28_1 alone, but the ripples of oxa_fa13a_1 and oxa_fa9b_1 do not meet it
at slow_1p08V_125C. In ``make block`` over c38e54d the worst path, u_fa13a_b_reg0 through three
CO_N and the S_N of bit 3 to u_fa13a_s_reg3, arrived at 5.312 ns, a slack of -0.386 ns at
5.0 ns. The miss is kept as pending row plan:block:period_5ns. The worst setup path at each corner runs
from register to register on the one clock, so its slack at 5.0 ns is the reported slack at
6.0 ns less 1.0 ns.

signoff's routed check then runs the kit's DRC and LVS on 6_final.gds. Timing, antennas and
density of the block are not part of it. block/report.tcl reads the routed block at each corner
of the library (typ_1p20V_25C and slow_1p08V_125C) with the kit's and the library's Liberty of
that corner and the flow's one extraction, and writes build/block/report.txt. For each ripple it
reports the path from the bit-0 operand register through every carry output to the carry-out
register. For the parity tree it reports the worst path from any of its input registers to
u_xor2_parity_reg, which must pass one XOR2 of each level. The report stops with an error if one
of these paths is not found.

4. Results
----------

The figures below come from ``make block`` of commit dd5ba2e (oxa_xor2_1 at the widths of
Sizing, section 7) in a worktree of its own, held to two cores (``taskset -c 0,1``) while other
work shared the machine, on 2026-12-20, followed by ``signoff run signoff/oxadderdeck.toml --only
routed``. The cells' GDS were those of ``make cells`` over the same commit, whose LEF equals
lef/oxa_cells.lef. The figures are taken from build/block/report.txt, the flow's final report,
the target's output and signoff's report of that run. The block stage of the CI run of commit
f15da18 gave the same summary lines of report.txt, in 173.1 s. The slacks at the
6.0 ns clock are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - worst setup slack, to u_fa13a_s_reg3 from u_fa13a_a_reg0 (typical) and u_fa13a_b_reg0
       (slow)
     - 3.120 ns
     - 0.516 ns
   * - worst hold slack
     - 0.225 ns
     - 0.428 ns
   * - oxa_fa18a_1 carry chain, u_a_reg0 to u_co_reg, arrival
     - 2.443 ns
     - 4.559 ns
   * - oxa_fa28_1 carry chain, u_fa28_a_reg0 to u_fa28_co_reg, arrival
     - 1.149 ns
     - 1.809 ns
   * - oxa_fa9b_1 carry chain, u_fa9b_a_reg0 to u_fa9b_co_reg, arrival
     - 2.340 ns
     - 4.392 ns
   * - oxa_fa13a_1 carry chain, u_fa13a_a_reg0 to u_fa13a_co_reg, arrival
     - 2.598 ns
     - 4.905 ns
   * - oxa_xor2_1 parity tree, u_xor2_d_reg5 through u_xor2_level0_2, u_xor2_level1_1 and
       u_xor2_level2_0 to u_xor2_parity_reg, arrival
     - 2.023 ns
     - 3.751 ns

These slacks hold at the two corners of the library. With ss transistors at 1.08 V and 25 C the
ripples of oxa_fa18a_1, oxa_fa9b_1 and oxa_fa13a_1 fail the 6.0 ns clock (Characterisation,
section 1.1).

The worst setup path at the slow corner runs from u_fa13a_b_reg0 through the CO_N of bits 0 to 2
and the S_N of bit 3, and arrives at 5.413 ns. At the typical corner the four adders of the
oxa_fa13a_1 carry chain take 0.613, 0.759, 0.354 and 0.391 ns, those of the oxa_fa28_1 chain
0.179, 0.176, 0.175 and 0.140 ns, and the three XOR2 of the parity tree 0.424, 0.736 and 0.402 ns.
As a second calculation, two stages were interpolated between the four neighbouring points of
the typical Liberty's cell_rise tables of the same run. The CI to CO_N rise of u_fa13a_bit2
(input slew 0.777 ns, load 0.009 pF) gives 0.3508 ns with A high and B low and 0.3399 ns with A
low and B high, against the 0.354 ns that the timer reports, 0.9% from the larger. The A to X
fall of u_xor2_level1_1 with B high (input slew 0.377 ns, load 0.012 pF) gives 0.747 ns against
the timer's 0.736 ns, 1.5% apart; the table rises by 26 ns a pF at this point, so the rounding of
the printed load to 0.001 pF alone allows 0.013 ns. The other figures of the run are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cells, fill left out
     - 682 (372 oxa cells: 349 offset cells, 16 ripple adders and 7 parity-tree XOR2)
   * - offset cell rows
     - 12 DoubleHeightSite rows, and 4 CoreSite rows for oxa_xor2_1
   * - core area
     - 24,772 um2 (159.84 by 154.98 um)
   * - cell area and utilisation
     - 17,322 um2, 69.9%
   * - supply stacks left out
     - 79 of 399, all VDD stacks over a cell's middle-rail crossing (78 over offset cells, 1 over
       a ripple adder, none over oxa_xor2_1)
   * - worst static drop, flow's power estimate
     - 3.37 mV on VDD, 0.15 mV on VSS
   * - antenna net violations after routing
     - 0
   * - block stage
     - 188.7 s, 0.52 of its 6-minute budget (wall time of ``make block`` in the run above)
   * - signoff routed
     - pass, DRC with no violation and LVS with 8,798 devices matched

Before the parity tree and its offset cells, the CI run of 5e9a131 on 2026-12-20 gave 61.3%
utilisation and 0.545 ns of setup slack at the slow corner. An earlier run of the present
netlist, before the planner kept cells within reach of a strap (``make block`` over f12a4a1,
2026-12-20), placed the oxa_fa13a_1 ripple farther apart and gave 0.041 ns on the same path, with
0.015 pF on the carry net from bit 2 to bit 3 against 0.009 pF in the run above. The margin at
6.0 ns thus follows the placement of a few cells.

A run of the flow without the hook, when the block held oxa_fa18a_1 alone (a probe, 2026-12-20,
not kept), routed with no violation reported by the detailed router, while stacks.py found 19
stacks on the cells' Metal2. signoff's routed check failed it on LVS, with VDD joined to 34 NMOS
gates and 39 NMOS sources or drains among others, and on DRC with four M2.b spacing errors. That
run and the first one with the hook also showed 42 V1.a and 122 V1.b errors, where the router's
Via1 met the cells' own Via1, which the LEF did not list then. The LEF now lists every Via1 cut
as obstruction, and the run above has no DRC error.
