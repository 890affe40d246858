Design review
=============

1. Findings
-----------

The following table restates in the project's own words the findings of the design review of
the architecture (R1 to R11) and of the second review of the plan (S1), and one later finding
on the documents (D1).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - R1
     - The carry mux was gated by MID, a weak 1 at A = B = 1. Entering 110 from 100 or 010 left CO_N
       at 1.11 V (typical) in 18A, 9B, 13A and 9A, and 9A's S_N stuck entering 111 from 101 or 011.
     - high
     - MID drives a static inverter, and MID_N gates the carry mux with the device types exchanged,
       as in the oxa_fa18a_1 schematic. 13A takes MID_N from module 2's inner inverter, and 9A also
       gets a level-restoring PMOS on MID.
     - The schematic probe, run on 2026-12-19 with ``benches/probes/run.sh
       benches/probes/fa18a_levels.sp tt`` and ``ss``, gave 0 failing transitions of 56 at both
       corners. The lowest inner highs were 0.757 V (SUM) and 0.806 V (CARRY) at typ_1p20V_25C, and
       0.647 V and 0.708 V at slow_1p08V_125C. signoff's logic check passes for the extracted cell at
       both corners (CI run of commit 2bd256e). It passes for oxa_fa9b_1 and oxa_fa13a_1 too
       (full signoff run over 90e7597 on the development machine, 2026-12-20). oxa_fa9a_1 is not
       built yet; pending row plan:cell:oxa_fa9a_1.
   * - R2
     - The swing rule counted a gate at a weak level as fully on, so 13B's S_N at 0.58 V and the
       carry mux of the ten-transistor adder paper both passed.
     - high
     - A third strength (doubly weak) is added, and a doubly weak or undetermined level at a gate or
       a pin fails the cell.
     - tests/test_swing.py: 13A with module 2's inputs swapped fails on SUM, a doubly weak 1 at
       111, the paper's 18A and 18A with the MID-gated carry mux fail, the fixed adders pass, and
       parallel paths are picked in both orders (Decks, section 1.6). The decks stage passed every
       library cell in the CI run of commit 45a182c (2026-12-20).
   * - R3
     - The float clause failed every series stack (SER XNOR, NAND2, the 28T stacks) and every latch
       in hold, and kit cells have up to six inputs.
     - high
     - Float is judged only on nets that reach a gate or a pin, and a storage loop once per stored
       value. A diode-connected device is a weak source. The deck takes up to 64 vectors and exits 1
       on a finding, 2 on an unreadable input.
     - tests/test_swing.py: a stack node passes, a floating gate fails, a latch in hold passes and a
       loop that holds neither value fails, a diode-connected device gives a weak level, six inputs
       are taken and seven refused, garbled and missing inputs exit 2. The deck has not been run
       over the kit's cells; pending row plan:deck:kit_findings.
   * - R4
     - Static levels depend on the predecessor, so binary order and the DC point both hide R1.
     - medium
     - One 57-vector sequence enters every vector from each of the other seven. The worst level is
       reported with its predecessor, and a flagged net is entered from the opposite rail.
     - The R1 probe uses the sequence with 5 ns a vector. The level bench of ``make levels`` runs it
       at 20 ns a vector on every extracted cell at both corners and gives each worst level with
       its predecessor (Static levels, section 2); tests/test_levels.py picks the worst over
       unequal values in both orders.
   * - R5
     - The faults could not fail as written. A layout-only swap had no file to act on, a logic fault
       without a rebuild simulated the old GDS, the swing and template decks were not signoff
       checks, and a patch of rules.toml moved the reference too.
     - high
     - The lvs fault runs a swapped netlist from tests/faults/ through the generator, and the logic
       fault patches the schematic and rebuilds. The deck faults use ``command`` and ``says``, and
       the rail fault patches the drawing code.
     - fa13a_swap_lvs and fa13a_swap_logic in the sign-off configuration (section 8, V3). Both
       builds fix the halves of the swapped cell's devices (tests/faults/fa13a_swap_halves.toml),
       because the swapped cell has no wiring on the placement of the cell's own settings.
       fa9b_no_restorer patches the schematic, draws oxa_fa9b_1 again with placement seed 1 (seed 2
       has no wiring of the fourteen devices) and extracts it, and the swing rule must fail it on
       S_N (``command`` and ``says``). The rail fault is not built yet; pending row
       plan:fault:rail_vdd_outer.
   * - R6
     - The diffusion-input capacitance of 9B's CI read 7.4, 11.3 or 17.5 fF over 1, 5 or 20 ns,
       because a weak MID lets the inner inverter draw 0.3 to 0.7 uA through CI.
     - medium
     - The window ends when the pin current settles within 1%, and the static current times the
       window is subtracted. Static pin current is reported per state, on the rule's own bench.
     - not built yet; pending row plan:deck:diffusion_input.
   * - R7
     - Fixed NWell and pSD edges flagged 12 kit cells whose NWell sits lower inside the cell.
     - medium
     - Edges are held only at the abutting left and right boundaries, and containment is checked
       inside. template/measure.py records the spread.
     - template/measure.py records the boundary edges and the inner-edge spread (1.595 um in
       sg13g2_dlhq_1 to 1.75 um, 12 cells off the boundary), and its tests check the spread picker
       in both orders (32 passed on 2026-12-19). The template deck is not built yet; pending row
       plan:deck:template.
   * - R8
     - Built from the MID-gated mux with P, oxa_cmux_1 gave P ? A : CI, not its module's function.
     - medium
     - The carry mux is defined on P. The NMOS gated by P passes CI, the PMOS gated by P passes A.
     - not built yet; pending row plan:cell:oxa_cmux_1.
   * - R9
     - The study inside signoff at both corners needs a 10 ps step and 6.5 hours on two cores.
     - high
     - CI runs only the binding benches (static levels, one sweep at 250 MHz and 10 fF). The full
       sweep is ``make study`` at the typical corner.
     - not built yet; pending rows plan:study:binding and plan:study:full.
   * - R10
     - Characterisation in 12 minutes was not credible, and ngspice ran two OpenMP threads anyway.
     - medium
     - Every run folder's .spiceinit gets ``set num_threads=1``. The 50 ps step is checked against
       2 ps, models load once an arc, and the budget is 15 minutes.
     - Every run folder of the characteriser and of benches/probes/run.sh gets the kit's
       .spiceinit with ``set num_threads=1``. The characteriser measures the CPU time of each
       ngspice process and prints it for each corner, and the characterise stage of
       ``make check`` prints its time against its budget of 12 minutes (T3). One cell at one corner
       takes longer than the 70 s of one core that the budget allows for ten cells; pending row
       plan:speed:characterise.
   * - R11
     - No stage had a time limit, so an overrun would be stopped at 120 minutes with no verdict.
     - medium
     - Each stage runs under a guard of 1.5 times its budget, which fails with the stage name. The
       stage prints its time and its ratio to the budget.
     - tools/stage runs each stage of ``make check`` (install, generate, extract, characterise,
       pytest, signoff) under its guard, and the whole run under its own (T3), and prints each
       time and ratio. tests/test_stage.py runs a stage just past its guard, which fails with the
       stage's name.
   * - S1
     - Leakage and static pin current read at the DC operating point miss the current of weak nodes,
       as the probe benches/probes/fa9b_leakage.sp shows on a 9B schematic. A copy on oxa_fa18a_1,
       not kept, gave 0.715 uA 20 ns after entry from 100 against 0.0062 uA at DC.
     - medium
     - Section 2 of Characterisation states the rule. State leakage and static pin current are read
       20 ns after entry from the worst predecessor, with the DC value beside them.
     - The characteriser reads leakage and static pin current this way (Characterisation,
       section 2). tests/test_leakage_probe.py compares state 110 of oxa_fa18a_1 with the
       hand-written bench benches/probes/fa18a_leakage.sp within 10%. signoff's arcs check reads
       the DC point, so its leakage items are pending rows with both values.
   * - D1
     - The documents let slow_1p08V_125C read as a bound below 125 C, and the Liberty as accurate
       with gate-driven inputs.
     - medium
     - Four sections state where the views hold.
     - Characterisation 1.1 and 1.4, Block 4, Results 5.5.

2. Review of the generator
--------------------------

The generator departs from the plan in its placement order, its 0.34 um column pitch, its
diffusion rows against the ties, its wiring by paths with each net shortened in turn, and its
build of each cell in a process of its own. One fresh reviewer read these departures against
the plan and probed them on 2026-12-19; the table gives the findings. G1 to G8 were shown by a
probe, G9 by measuring extracted areas, and G10 by reading only. The probes ran in scratch
folders and were not kept; only G1's is repeated, by tests/test_pin_access.py.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - G1
     - OpenROAD's pin access found no access point for CO_N of six oxa_fa18a_1 instances, because
       Metal2 of another net ran over the pin's landing.
     - high
     - A pin landing is a 0.29 by 0.21 um via pad whose Via1 and Metal2 above are kept clear of
       the cell's own shapes.
     - tests/test_pin_access.py: every signal pin of lef/oxa_cells.lef in four orientations has an
       access point, and a case whose pin lies under Metal2 has none.
   * - G2
     - Metal2 that crosses the middle VDD rail overlaps the via stacks that the kit's power grid
       drops onto the rails under each TopMetal1 strap (18 placed cells: one overlap, which
       check_placement did not report).
     - high
     - The block's grid leaves out every stack whose pads come within spacing of an instance's
       metal, just before detailed routing (Block, section 2). A run without it routed with no
       violation reported and failed signoff's LVS and DRC (Block, section 4).
     - make block (stacks.py check on the routed block, offsets.py) and signoff's routed check;
       tests/test_stacks.py.
   * - G3
     - The 28-device mirror adder does not build with the default limits: placement needs 537,852
       conflicts to prove the span term, and wiring then reaches 400,000,000 steps before a
       first wiring.
     - high
     - The carry stage and the sum stage are fixed to one half each in the cell's settings, so
       placement is proved in 59,773 conflicts, and the widths are held to the template's
       limits. The first wiring comes from a negotiated-congestion router whose shapes z3 holds
       while it completes the wiring, and the shortening runs on a model of one net with the
       other nets as constants (Cell generator, section 3). The review of this change is
       section 7.
     - make cells builds oxa_fa28_1 in every CI run; tests/test_routing.py; signoff's drc, lvs,
       abutment, lef and routed checks on the cell.
   * - G4
     - Ten cells will not fit the generate stage's 3 minutes if each takes as long as
       oxa_fa18a_1 (about 45 s), and the shortening's wall time is not counted in steps.
     - high
     - Cells are now built in as many processes as there are cores. The budget holds for one
       cell; it is watched by the stage ratio that CI prints.
     - .ci/run (stage generate).
   * - G5
     - Single-height cells cannot be drawn: the frame is double height only, so an XOR2 would
       take 25.40 um2 against the kit's 14.52.
     - high
     - A cell's settings choose its height, and a single-height cell is drawn on the kit's
       CoreSite (Cell generator, section 1.3). oxa_xor2_1 takes 12.70 um2 in 7 sites.
     - tests/test_single_height.py; signoff's abutment check beside the kit's cells; the other
       single-height cells are not drawn yet (pending rows plan:cell:oxa_xnor2p_1,
       plan:cell:oxa_xor2g_1, plan:cell:oxa_cmux_1, plan:cell:oxa_ha_1).
   * - G6
     - A cell built in the same process after another one is wired differently (cost 762 against
       965), and a second wiring seed gives another layout again.
     - medium
     - Every cell of the library is built in a process of its own. Tests that call the generator
       in their own process check properties, not the shipped layout.
     - tests/test_generator.py builds a case twice in separate processes and compares the LEF
       bytes and the GDS shapes. A z3 context for each model is not built; a listed miss.
   * - G7
     - The library LEF was assembled from whatever per-cell LEFs lay in build/lef, stale ones
       included.
     - medium
     - Views of the cells being built are removed first, and oxa_cells.lef is written only by a
       run that built every cell.
     - tests/test_generator.py (library abstract needs every cell); signoff's rebuilt check.
   * - G8
     - Multi-finger devices are refused and a 2.24 um PMOS fails on NW.c; Frame errors did not
       name the cell.
     - medium
     - Frame errors now carry the cell's name. Each device is drawn at its own W, with the
       diffusion stepped between unequal neighbours, from 0.15 um up to 0.96 um (NMOS, NW.d) and
       1.24 um (PMOS, NW.c and pSD.i) on this template; oxa_fa18a_1 and oxa_fa28_1 are sized
       within them. Multi-finger devices and drives are not built yet.
     - tests/test_widths.py: widths at and one grid step past each limit, unequal neighbours in
       both orders measured in the GDS and run through the kit's deck, and the reader's refusals.
   * - G9
     - The 0.34 um pitch gives drain areas about 25% above the kit's (extracted inverter case),
       so comparisons with the kit's tables will read slower.
     - low
     - To be stated beside every comparison with the kit's tables.
     - The characteriser exists, but no comparison with the kit's tables is made yet; pending
       row plan:view:kit_comparison.
   * - G10
     - The generated LEF has no antenna gate or diffusion areas.
     - low
     - Each signal pin carries ANTENNAGATEAREA and ANTENNADIFFAREA measured on the written GDS.
       No partial metal or cut areas are given.
     - tests/test_antenna.py: pin A of oxa_fa18a_1 against a hand calculation from the
       schematic's W and L and the drawn diffusion, and a drawn two-transistor case. make block
       fails on any antenna net violation after routing (B4).

3. Review of the characteriser, block and central-cell plan
------------------------------------------------------------

One reviewer who had no part in the plan read it with the sign-off manual, the documents and the
next three work items, and showed each finding below by a worked case. The plan was changed for
each. The following table gives the findings in the project's words.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - T1
     - The power grid drops via stacks from its straps onto the rails, and on a double-height cell
       a stack can land on the middle VDD rail where the cell's Metal2 crosses it. Whether it
       does depends on where the placer puts the cell, so one placement proves nothing (a
       4-instance block passed and a 16-instance block failed by chance in a probe).
     - high
     - The grid leaves out every stack whose pads would touch an instance's metal, and the
       continuous rail carries the current past it. The block holds one row of each
       double-height cell at every site offset across one strap pitch.
     - make block: stacks.py check, and offsets.py, which fails unless each double-height master
       takes all 79 site offsets from the VDD straps in both mirror images (158 offset cells a
       master, 316 with oxa_fa18a_1 and oxa_fa28_1); signoff's routed check.
   * - T2
     - The capacitance of an input that carries static current had no definition. 9B's CI read
       7.4, 11.3 and 17.5 fF over 1, 5 and 20 ns, and subtracting the static current without a
       stated window gave about half the Liberty value.
     - medium
     - One definition for the characteriser and the diffusion-input rule: charge over a stated
       window after the edge, less the pin current at the window's end times the window, with
       the static pin current reported on its own (Characterisation, section 1.4).
     - tests/test_characterise.py: a 10 fF capacitor gives 10 fF, and 10 fF beside 1 MOhm gives
       10 fF at windows of 2 and 10 ns, each within 2%. signoff's arcs check compares the
       capacitance of each pin. The diffusion-input rule is not built yet; pending row
       plan:deck:diffusion_input.
   * - T3
     - With stages side by side on 2 cores, each got about half its share and tripped its guard,
       and the guards summed to 82.5 minutes, so a run with every stage at 1.1 times its budget
       ended past the hour with no guard firing.
     - medium
     - Stages run one after the other. The budgets are those of the plan (install 2, generate 3,
       extract 1, characterise 12, block 6, decks 2, pytest 2, signoff 12 minutes), so the guards
       sum to 60 minutes, and the whole run has a guard of 58 minutes. The block and decks
       budgets are held for stages not built yet.
     - tests/test_stage.py runs a stage and the whole-run guard just past their limits, each of
       which fails with its name, and checks that a nested stage's processes are stopped too.
       ``make check`` prints each stage's time and its share of the budget.
   * - T4
     - A characteriser that wrote lib/ and verilog/ in place would make the rebuilt check compare
       a file with itself, so stale views with a changed device width would pass.
     - medium
     - Views are written under build/ and compared with the committed copies, and
       ``make views`` copies them for committing.
     - signoff's rebuilt check, whose pairs in signoff/oxadderdeck.toml name lib/ and verilog/
       against build/lib/ and build/verilog/.
   * - T5
     - A test that OpenSTA reads the Liberty would repeat signoff's liberty check.
     - low
     - No such test. The writer is tested on what signoff does not judge.
     - tests/test_characterise.py: identical text for identical input, the number format, the
       ``when`` text of a state, and a garbled table (a missing row, a long row, a number that is
       not finite, a missing table), which fails with the cell and arc named.

4. Review of the characteriser
------------------------------

The characteriser departs from section 6 of the plan in its time step and simulator settings,
in starting every edge from the operating point and ending it once its outputs have settled,
in its energy window and sharing, and in counting the power of the input drivers in leakage.
One fresh reviewer read the code, its settings and tests against the plan on 2026-12-19 and
showed each finding below with a probe. The figures under the fixes come from probes and step
checks run on 2026-12-19 in scratch copies, except where a run is named. None of these probes
was kept. The following table gives the findings and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - C1
     - Where an output was still charging when its run ended (slow corner, 0.3 pF), the supply
       current at the end was taken as static current over the whole window, and 18 energies of
       the slow Liberty were negative, down to -27 fJ.
     - high
     - The static current is the supply current at the end less the current into the loads of
       rising outputs, which ngspice saves for each load capacitor, and the load's charge is
       the charge actually delivered (C times VDD times its swing).
     - tests/test_characterise.py: an output still charging at the end adds no static power,
       and the energy of a hand-worked edge. Six energies of the slow Liberty remain slightly
       negative (-0.42 fJ at the least), where the supply's energy nearly equals the load's
       charge.
   * - C2
     - Weak nodes settle over microseconds, so energy, pin capacitance and static pin current
       depend on their windows. The diffusion-input rule of the plan integrates until the pin
       current settles within 1%, which would read 16.8 fF for CI (A = B = 1, falling) where the
       Liberty gives 10.45 fF.
     - medium
     - None in the characteriser. Its windows are stated (5 ns for capacitance, 20 ns for
       energy, equal to the leakage reading). The two definitions must be made one when the
       diffusion-input rule is built.
     - not built yet; pending row plan:deck:diffusion_input.
   * - C3
     - The Liberty leakage is a reading in the middle of a transient: 605 nW for the cell at
       the typical corner against 0.37 to 7.3 nW at DC (sg13g2_xor2_1: 185 pW), still falling
       about 20% in 5 ns, and some predecessors give negative power.
     - medium
     - None. This is the project's definition (S1). A negative reading is never the greatest
       of a state's predecessors, and the report lists them all.
     - pending rows oxadderdeck:arcs:oxa_fa18a_1/*/leakage/*, with signoff's DC value beside.
   * - C4
     - The planned cell oxa_cmux_1 cannot be characterised, because an input that switches no
       output in some side state is refused.
     - medium
     - None yet. Input-pin internal power is written when the cell is drawn.
     - tests/test_characterise.py (an input that switches no output is refused); pending row
       plan:cell:oxa_cmux_1.
   * - C5
     - A run of one cell or one corner overwrote the whole Liberty and deleted the Verilog, and
       cell names outside the library were accepted.
     - medium
     - Cells must be cells of the library. A run of some cells writes its reports and no
       views, and the Verilog is removed only when the typical Liberty is written again.
     - tests/test_characterise.py (a cell outside the library is refused). The run of some
       cells has no test of its own.
   * - C6
     - The characterisation of one cell at one corner took 80 to 114 s of one core against the
       70 s that the stage budget allows, and the planned shortening of the energy window
       saves only 1 to 14%; the tight tolerances are the cost.
     - medium
     - The maximum step was raised to 1 ns, which the step check allows. The figure is still
       over.
     - pending row plan:speed:characterise.
   * - C7
     - The step check compared delays only. Between 1 ns and 40 ps, energies differed by up to
       6.5% (typical) and 73% (slow, near zero).
     - medium
     - Energy is taken from charge integrators that the simulator runs, because a sum over the
       written time points missed 0.2% of the supply's charge, and the energy window ends at
       the same time in both runs where the outputs have settled. The step check compares slews
       within 1% and energies within 2% (against at least 1 fJ) as well.
     - ``make char-step`` (Characterisation, section 1.3). Five slow-corner energies still
       deviate by up to 2.55%; pending row plan:figure:char_step_energy.
   * - C8
     - With a 2 ps step, ngspice stopped with "timestep too small" at the 1 ps edge of the
       window marker.
     - low
     - The marker ramps over 100 ps, which did not cure it. A marker without a breakpoint (a
       B source on time) did, and 50 ps against 2 ps then agreed within 0.31% for delays,
       0.70% for slews and 1.20% for energies, but at the 1 ns step it let runs end up to 1 ns
       later and raised the worst slow-corner energy deviation from 2.55% to 8.55%. The
       breakpoint is kept, and no comparison with a 2 ps step is available.
     - A listed miss; ``make char-step`` compares the 1 ns step with 40 ps.
   * - C9
     - Eight of eleven deliberate breaks of the code passed every test: swapped edges of a
       negative-unate arc, the load's energy not subtracted, energy not shared, the static term
       added, the first crossing taken, leakage read 1 ns after entry, input power left out,
       and the stop conditions joined by or.
     - medium
     - Tests were added for each: a hand-worked energy, a glitching output, a negative-unate
       arc, the deck's stop line, and leakage sequences whose current changes after entry and
       whose inputs draw current.
     - tests/test_characterise.py. The breaks were applied to a copy again on 2026-12-19, and
       each of eleven, with a twelfth that exchanges the two energy tables, failed a test.
   * - C10
     - Nonsense settings (a 90% lower slew threshold, a divisor of 0.5, a limit below the
       window) were accepted and failed only in simulation, with a message about a waveform.
     - low
     - The thresholds, the divisor and the limit are checked against each other when the
       settings are read.
     - tests/test_characterise.py (garbled settings).

5. Review of the block
----------------------

The block (Block) departs from the plan in its strap pitch of 79 sites, its 158 offset cells in
two mirror images, its removal of stacks by a hook before detailed routing, and its LEF, which
now lists every Via1 cut as obstruction after the first routed run showed V1.a and V1.b errors
where the router's Via1 met the cells' own. One reviewer who had no part in the block read it
against the plan at commit 994e624 and probed it on 2026-12-20 in scratch folders (one ORFS run,
one signoff run and several OpenROAD scripts, not kept). The following table gives the findings.
The reviewer found no stack left touching a cell, every relative position of a stack and a cell
met (42 of 42 on the middle rail within 2.5 um of a cell, 40 of 40 on the outer rails), no cell
moved after the hook, and signoff's routed check passing on a block with four times the offset
cells.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - B1
     - In 15 double-height rows of 24 abutted oxa_fa18a_1 with the block's grid, the hook left
       out 45 of 45 stacks of the middle VDD rails, because a cell under a strap clashes at 9 of
       its 10 site positions (10 of 10 mirrored). Those rails are fed from the ring alone. PSM at
       3 uW a cell gave a worst static drop of 0.67 mV with every stack and 7.99 mV without them,
       and still reported every shape connected.
     - medium
     - The worst static drop of each supply is now printed by the block's gate. No limit is set,
       because the specification gives none, and a middle rail that keeps a stack needs a
       Metal2-free window or a narrower pad in the cells.
     - make block prints the drops (1.65 mV on VDD in the CI run of 69d9832, with the flow's own
       power estimate). Pending row plan:block:rail_feed.
   * - B2
     - The offset cells shared the operand registers of the adder, so net a_q0 carried 66 to 77
       fF of which 17 to 21 fF was u_bit0/A, and 75 of 86 data buffers fed offset cells only.
       The reported carry-chain delay was measured on a loaded path.
     - medium
     - The offset cells have registers of their own (u_feed_a_reg, u_feed_b_reg, u_feed_ci_reg).
     - block/top.v, compared with block/make_top.py by tests/test_offsets.py.
   * - B3
     - With four times the offset cells the flow took 619 s on two cores and stacks.py 84 s. Pin
       access takes 2.4 times as long with the Via1 cuts listed (60 against 25 s), and stacks.py
       compared every pad with every shape.
     - medium
     - stacks.py compares a pad only with the shapes near it (1.6 s on the block). The Via1 cuts
       stay listed, because the router met them in the first run. With the second adder the
       detailed router repeated the pin-access search (about 120 s); it now reuses the first
       search, and a hook before detailed routing fails the flow if a connected pin has no access
       point. The stage's ratio to its budget is printed in every CI run.
     - tests/test_stacks.py (a long shape from far left is still compared, in both orders);
       .ci/run stage block.
   * - B4
     - make block passed with 64 antenna net violations planted by lowering the ratios, and would
       have passed with negative slack, while G10 cited the antenna check as coverage.
     - medium
     - oxadderdeck/block/gate.py fails make block on negative setup or hold slack at either
       corner and on any net violation of the last antenna check after routing.
     - tests/test_gate.py (slack of 0 and of -0.001 ns, one antenna violation, a missing corner,
       check or report).
   * - B5
     - Only the typical corner was timed. At slow_1p08V_125C with the same parasitics the setup
       slack was 0.416 ns against 2.566 ns.
     - low
     - block/report.tcl times both corners of the library, and the gate judges both.
     - make block; tests/test_gate.py.
   * - B6
     - The document said that no cell can be replaced, but the flow's repair resized one
       sg13g2_dfrbpq_1 to _2, and the oxa Liberty gives no footprint.
     - low
     - The document now says that only Yosys is left out. A swapped oxa cell fails kept.py.
     - kept.py in make block; tests/test_block_checks.py.
   * - B7
     - The stack's Metal2 pad is 1.84 by 0.29 um, not 2.11 by 0.29, and a cell's offset from the
       strap grid is 10 k mod 79 sites only up to a fixed shift.
     - low
     - Both corrected in the document.
     - Block, sections 1 and 2.

6. Review of the device widths and the comparison scripts
----------------------------------------------------------

The generator now draws each device at its own W (Cell generator, section 1.2), and two scripts
compare the library with the kit's own cells (oxadderdeck/study/composition.py and results.py).
One reviewer who had no part in them probed them on 2026-12-20 in scratch folders. Three
mixed-width cells (a NAND3 with widths from 0.15 to 1.24 um in each row, a NOR3 in the upper half
with every slot contacted, and 0.15 um pass devices beside 0.96 and 1.24 um inverters) passed
signoff's drc, lvs, abutment and lef, Magic extracted all 20 devices at their schematic W, and
the LEF's antenna areas matched the extraction. The following table gives the findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - W1
     - The results test's fixture lay under a folder named build, which .gitignore hides, so a
       fresh clone failed all three tests.
     - high
     - The fixture is tests/cases/results/run.
     - tests/test_results.py in CI.
   * - W2
     - composition.py named as the composition's worst path B rising through sg13g2_xor2_1 and
       the a22oi arc gated by A2 low, where A2 is B itself, so the path never occurs. Without
       such paths the typical worst delay is 0.7017 ns, not 0.7146, and the slow CO_N delay is
       11% lower.
     - medium
     - composition.py settles the composition's nets before and after every single-input
       transition and keeps only stages whose input and output change in the sense of their
       timing group and whose when condition holds. Where the kit gives no when condition that
       holds (sg13g2_a22oi_1 B1 with A1 and A2 both low, in four vectors), the pin pair's group
       without when is taken, which in the kit copies its slowest conditional group. In the CI run
       of commit 9963896 (Results) the typical worst delay is 0.702 ns; computed by
       composition.py from the kit's Liberty on 2026-12-20, the slow CO_N delay is 2.5% below
       the old figure. Dropping those four stages would give the reviewer's 11%, but
       would leave real CO_N transitions untimed.
     - tests/test_composition.py (an impossible path that the old method takes, a case where
       both agree, side inputs by arrival in both orders, a garbled or missing when).
   * - W3
     - results.py accepted a report read at another grid point and a report of the other corner
       in a corner's folder.
     - medium
     - Both are refused.
     - tests/test_results.py (load of 0.3 pF, corner exchanged).
   * - W4
     - results.py dropped a cell characterised at one corner only, named no file in its errors,
       accepted a zero delay, and stopped with a traceback on a garbled build report.
     - medium
     - Each is refused with the file, cell and key named.
     - tests/test_results.py.
   * - W5
     - The table compares one grid point and the worst arc of any input, not the carry path,
       and leaves out input load, the drain areas of G9 and the wire on P. The kit's leakage is
       a DC value, about 1,170 times below the library's transient value at typ.
     - medium
     - The limits are stated beside the table. A comparison at more grid points, of the carry
       path and of input capacitance is not built.
     - doc/results.rst; pending row plan:view:kit_comparison.
   * - W6
     - The tests measure the mixed-width cases with their own extraction and a reduced run of the
       kit's deck, not with signoff's lvs and abutment.
     - low
     - None; the reviewer's probes with signoff passed.
     - tests/test_widths.py; a listed miss.
   * - W7
     - A width without its unit (w=0.74, read in metres) failed in the frame with a width of
       740,000 um.
     - low
     - The reader refuses a W or L over 100 um and says that a value without a unit is read in
       metres.
     - tests/test_widths.py.

7. Review of the first-wiring router
------------------------------------

A fresh reviewer read the router of commit afb3df3, the wiring model, their tests and the Cell
generator document, built the test cases and both adders, and ran 17 altered copies of the router
against the tests, on 2026-12-20. Signoff was not run on scratch layouts. The findings are given
in the following table; the fixes are in commit ee2c9ec and later.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - F1
     - The check that held every shape variable at the router's value was unsat on every case
       and on oxa_fa18a_1, because the model needs both Metal1 nodes under a pin landing and the
       bar between them where the router uses one. Every build fell back to holding only the
       used shapes, while the report said conflicts 0 and repairs 0.
     - medium
     - The whole hold is gone. The router's used shapes are held and z3 completes the wiring;
       the report says how the first wiring was found (first_wiring) and how many held shapes
       were let go (releases). A router that drew the second node itself settled less often in
       probes on oxa_fa18a_1 on 2026-12-20, not kept (2 of 8 seeds in 400 rounds, against 7 of 10 in 300 rounds without
       it) and was dropped.
     - tests/test_routing.py: the first wiring keeps every router shape, and the held literals
       are exactly the used shapes.
   * - F2
     - 8 of 17 altered routers passed every test (held shapes dropped, the router's result
       ignored, no routes freed, all routes freed, gate-pad conflicts not counted, no history
       costs).
     - medium
     - Tests now check the held literals against the router's shapes, the routes freed on a
       real first round with conflicts, and that a router without history costs does not settle
       on case_step_c. Gate-pad conflicts have a method of their own, pad_conflicts().
     - tests/test_routing.py, with one gate reached through two pads in both orders.
   * - F3
     - The repeatability test used case_latch, which settles in round 1 before any shuffle, so an
       unseeded shuffle passed it.
     - medium
     - The test routes case_step_c, which takes several rounds, twice with one seed and requires
       more than one round.
     - tests/test_routing.py.
   * - F4
     - The repair test marked one group of a legal wiring as conflicted, so freeing nothing or
       everything passed it.
     - low
     - The test stops the router after one round of case_step_c, where real conflicts remain, and
       checks that exactly the shapes of routes free of conflicts are held.
     - tests/test_routing.py.
   * - F5
     - An attempt in which a connection has no path cannot be followed by one that has, yet the
       search went on for every attempt.
     - low
     - The search ends at such an attempt and z3 searches from nothing. A router no-path is not
       taken as a proof, because the router leaves out pin landings that the model allows.
     - tests/test_routing.py (search ends at an attempt with no path, in both positions).
   * - F6
     - attempts = 0, rounds = -1, rounds = "300" and attempts = 2.5 stopped with a traceback
       and no cell name.
     - low
     - Each router setting must be a whole number, at least 1 (rounds at least 0), or the build
       fails with the cell's name.
     - tests/test_routing.py, five values.
   * - F7
     - The report's figures did not show which hold was used, and the router's time is not
       counted in steps.
     - low
     - first_wiring and releases are reported. The router's work is counted in rounds and shows
       in the wiring's CPU time of the build report.
     - The build report of every CI run.
   * - F8
     - A comment said the router's base costs follow the z3 objective, where the router prices a
       via above a Metal2 bar.
     - low
     - The comment says only that Metal2 and vias cost more than Metal1.
     - None; comment only.
   * - F9
     - The Cell generator document gave the old figures of oxa_fa18a_1 and none of oxa_fa28_1,
       and the architecture's generator section has three solved steps where the router is a
       fourth, limited in rounds.
     - low
     - The Cell generator document gives the router, its limits and the figures of both cells
       from a CI run. The architecture is not the project's to edit; the difference is stated
       here.
     - doc/generator.rst.

8. Review of the plan for 9B, 13A, single height and the swing rule
--------------------------------------------------------------------

One reviewer who had no part in the plan read it with the project as built and ran one probe of
the 57-vector sequence. The findings that bear on the two new adders, their faults and the block
are restated below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - V1
     - The die has 20 double-height rows, and 158 offset cells of each of the two adders filled 16
       of them, so two more masters could not be placed, and the offset script refused
       single-height masters.
     - high
     - Each master is held at exactly the site offsets where its outline, widened by the Metal2
       spacing on both sides, meets a stack pad, in both x orientations, plus one offset clear of
       every pad. The pads of VSS stacks on the outer rails count as well as those of VDD stacks on
       the middle rail, so a master takes 57 to 73 cells rather than the 30 to 36 of VDD alone.
       The straps repeat every 41 sites instead of 79, because at 79 the rows passed too few pads
       to hold the cells. The offset cells are placed after the grid, from its stacks, and
       single-height masters go into CoreSite rows.
     - offsets.py on every run of ``make block``, with DEF cases of a missing, a duplicate and an
       extra clear offset and a single-height master (tests/test_offsets.py); signoff's routed
       check; the block stage time of the closing run (Block, section 4).
   * - V2
     - The 57-vector sequence disagrees with the swing rule on the library's own cells by its
       nature. On the extracted SERF at typical, SUM read 1.087 V in 111 entered from 000 (a weak
       1, whose limit is 0.95 V), and CARRY 1.339 V in 101 from 000 and -0.178 V in 000 from 011,
       because input edges couple into undriven nodes. Every pass adder would carry misses, and
       the second simulation could never back the deck.
     - high
     - The sequence's levels are figures of the study. The rule is held against a bench of its own
       claims with no input edge: the inputs are static in each vector, each judged net starts at
       the rail opposite to its claim (.ic), and its level is read after 20 ns. The limits stay
       VDD less 0.25 V and 5% of the rail.
     - The claims bench of ``make levels`` on every library cell and on the 9B fault copy of
       ``make fault-copy`` (Static levels, section 3; run over e15afb1). It judged 332 readings
       and lists 12 misses. Ten of them (CARRY in 000 and 101, and D of 9B in 001) agree when the
       strong nets start at their own rails, so the bench's start causes them. D of 9B in 111,
       which the PMOS that the rule counts off at MID's weak gate pulls to 1.20 V, is a miss of
       the rule itself. All are pending row plan:study:claims.
   * - V3
     - In 13A with module 2's inputs swapped the carry mux is gated by CI_N, so CO = A & CI, and a
       fault build that characterised the cell again would stop on an arc that B never switches.
     - medium
     - The logic fault's build draws that one cell again and characterises nothing. The committed
       Liberty and Verilog keep the true function, against which signoff's logic check judges the
       swapped transistors.
     - signoff's faults check on fa13a_swap_logic, which turns the eight logic items of
       oxa_fa13a_1 to fail, and on fa13a_swap_lvs, which turns lvs of oxa_fa13a_1 to fail
       (full signoff run over 90e7597 on the development machine, 2026-12-20).
   * - V4
     - The leakage rows were to be restated as 'tool:' rows, which would say that signoff is wrong
       where it reads Liberty leakage at the DC point as the format intends.
     - medium
     - The rows stay plain rows with the Liberty, DC and signoff values, one for each item, the
       new cells' included. No ``differs`` entry is added, because it would take the failing
       comparisons out of the arcs check. Which definition the Liberty carries must be decided
       before any release.
     - signoff/pending, printed on every run.

9. Review of the 9B and 13A change
----------------------------------

A fresh reviewer read the change from commit 492a808 to 90e7597 (the two new adders, the swap
faults, the offset cells of section 8's V1 and the four-adder results), built the cells, the
block and a signoff run in a worktree of its own, and ran probes in scratch folders on
2026-12-20. The sizing document and the pytest changes were not part of it. The findings are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - N1
     - oxa_fa9b_1's layout followed Python's per-process hash seed. Four builds of 90e7597 gave
       four layouts (first wiring costs 1,220, 1,323, 1,240 and 1,282), so a clean clone's
       ``make check`` stopped at the block stage, whose LEF differed from the committed one. Only
       oxa_fa9b_1, whose first wiring is held in part, was affected.
     - high
     - The wiring model iterates over sorted net names and releases held shapes in sorted order,
       and the command starts itself again under ``PYTHONHASHSEED=0``. The views were built
       again. oxa_fa13a_1, oxa_fa18a_1 and oxa_fa28_1 are unchanged.
     - tests/test_generator.py: a case whose wiring is held in part (case_part) builds the same
       report, LEF and shapes under hash seeds 0 and 1; the command's restart in both cases of
       the seed. The same case under the old model gave four step counts for four seeds
       (scratch runs of commit 4b4cf95 with hash seeds 0 to 3, 2026-12-20, not kept).
   * - N2
     - ``make char-step`` keyed its figures by arc and point without the cell, so of several
       cells with the same arc names only the last was compared.
     - medium
     - The key holds the cell's name, and a figure measured twice stops the step check.
     - tests/test_characterise.py: two cells with the same arc name stay apart, and a repeated
       key fails.
   * - N3
     - The new cells fail the step check's 2% energy bound (up to 14.9% and 16.5% at the slow
       corner), at the fastest as well as the slowest slew, which pending row
       plan:figure:char_step_energy did not say.
     - medium
     - The row gives both cells' counts and worst deviations. The bound is not changed.
     - signoff/pending; ``make char-step``.
   * - N4
     - The new cells' generator times are over the 30 s of one core a cell, and pending row
       plan:speed:generate named only oxa_fa28_1.
     - medium
     - The row gives every cell's time from the closing run.
     - signoff/pending; the generate stage's report of each cell.
   * - N5
     - Moving the block's clock from 5.0 to 6.0 ns makes a failing slack pass, and the pending row
       cited a figure that no run prints any more. The oxa_fa9b_1 ripple misses 5.0 ns too.
     - low
     - The period stays at 6.0 ns with the row plan:block:period_5ns, which names both ripples.
       Block, section 3, states the period, the 5.0 ns miss and how the slack at 5.0 ns follows
       from the reported one. No specification sets the period, and gate.py is unchanged.
     - signoff/pending; ``make block``.
   * - N6
     - With straps every 41 sites a master wider than 15 sites has no clear offset, and
       make_top.py stops. This limit was not written down.
     - low
     - Block, section 2.1, states it.
     - None; the library's widest master has 13 sites.
   * - N7
     - The estimate of 4 W pad places a master (168 for the four adders) did not follow from the
       two cells a pad pass can hold.
     - low
     - Block, section 2.2, gives the lower bound of 126 pad passes and the planner's packing
       figures instead.
     - None; document only.

10. Review of the single-height generator
-----------------------------------------

A fresh reviewer read the generator change from commit 4083b0b to caae4ba (the single-height
frame, the template and placement changes, oxa_xor2_1 and its tests), built the four adders at
both commits and the new cells in a scratch clone, ran the kit's main and maximal decks on a
four-row array of the new cells beside sg13g2_inv_1 and sg13g2_nand2_1, ran signoff's drc,
abutment, lvs, lef and original checks and parts of pytest on 2026-12-20. The block flow, the
study and the characterisation of oxa_xor2_1 were not part of it. The findings are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - W1
     - A folder of a two-input cell under cells/ stopped block/make_top.py, which read every folder
       as a full adder (``oxa_xor2_1: 2 inputs and 1 outputs, a full adder has 3 and 2``), so three
       tests of tests/test_top.py failed. The composition study took every signoff cell as an
       adder on A, B and CI.
     - high
     - make_top.py reads full adders and XOR2 cells and stops with the cell's name on any other
       kind; the XOR2 goes into the parity tree (Block). The study times only the cells whose
       functions are of exactly A, B and CI.
     - tests/test_top.py; tests/test_composition.py, a two-input case left out and a garbled
       function refused.
   * - W2
     - At caae4ba the cell was in signoff's library while lef/oxa_cells.lef, lib/ and verilog/ did
       not hold it, so drc, abutment, lvs and lef stopped on the missing macro.
     - medium
     - The views were committed in the next commit (7dc20f2), made by the characteriser in the
       worktree; signoff's drc, abutment, lvs, lef and original checks then passed for
       oxa_xor2_1.
     - signoff on every CI run; [[rebuilt]] of the views.
   * - W3
     - A misspelled ``heigth = "single"`` built a double-height cell without a message.
     - medium
     - The settings are read with their keys checked at the top, in [placement] and in
       [wiring]; an unknown key stops the build with the cell's name and the key.
     - tests/test_single_height.py, one unknown key in each table.
   * - W4
     - The single-height column budget (twice the larger count less one) left no room for
       devices whose gates no device of the other kind shares: four devices on four gate nets were
       infeasible in three columns, although four fit.
     - medium
     - The budget is at least the number of devices. The error says "columns" without "a half"
       at single height.
     - tests/test_single_height.py, case_gates_single in four columns and refused in three.
   * - W5
     - The build report of a single-height cell counted every net as on both halves, the solver
       still minimised that constant term, and the package banner said double height.
     - low
     - The term is left out at one half and counted as 0, and the banner names both heights.
       oxa_xor2_1 builds byte-identical after the change.
     - tests/test_single_height.py.

The reviewer found the four adders byte-identical at both commits, the width limits tight (the
kit's deck reports NW.d at 0.965 um NMOS and NW.c and pSD.i at 1.245 um PMOS, and nothing at 0.96
and 1.24 um), and no item of either deck on the array. It noted that the edge test transforms the
cell and the kit's inverter alike, so its four orientations add the two sides of each cell and
the flipped table, and the rows above and below are left to signoff's abutment check.

11. Review of the swing deck and the level benches
--------------------------------------------------

One reviewer who had no part in the work read the swing deck, its cases and tests, the 9B fault,
the decks stage, the level and claims benches and their documents at commit 45a182c, ran the
deck on netlists of its own and signoff's faults check in a copy of the project, and ran the
tests again at b0dedaf. It skimmed the sequence probe and the per-cell tables of Static levels,
and did not read the rest of the characteriser, the generator or .ci. Its findings and their
fixes are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - X1
     - The verdict followed the net names. The first open loop net in name order was given values,
       so a static inverter on Q with a restorer PMOS gated by its own inverter P failed at A = 1,
       and the same circuit with the names exchanged passed.
     - high
     - Open loop nets that an input reaches are given values before any other, the one driven with
       the fewest drops first.
     - tests/test_swing.py, restore_QP and restore_PQ, restore_weak_QP and restore_weak_PQ, and
       write_differential_PQ and write_differential_QP, each pair one circuit in both name orders.
   * - X2
     - A latch written through one NMOS against strong cross-coupled inverters (jam) passed, with
       Q reported as a strong 1 at WE = D = 1, while ngspice left Q at 0.036 V.
     - high
     - A fight between the level that an input drives onto a loop net and the level that the loop
       holds is resolved to the driven level only when the loop's level has more drops, and
       never when either level reaches the net only through undetermined devices. Otherwise the
       net is driven to both levels and SW.both fails the cell. Each resolved fight is listed as
       SW.fight. oxa_fa18a_1 keeps its pass with one fight on MID at 011 and 101 (a strong 0 over
       a weak 1).
     - tests/test_swing.py, jam and write_nmos_weak_keeper fail, write_tgate_weak_keeper passes.
       The rule counts drops, not widths, so two working latches fail and stay listed misses:
       restore_QP with a 0.3 um restorer against a 1 um NMOS (Q read 0 V in ngspice), and
       write_differential_PQ (the latch flips both ways in ngspice).
   * - X3
     - A net that touches only sources and drains was never judged, so a static path from VDD to
       VSS through the node inside a stack (crowbar) passed.
     - high
     - SW.both is judged on every net but the supplies and inputs. Such nets keep their exemption
       from float.
     - tests/test_swing.py, crowbar fails and no_crowbar passes.
   * - X4
     - A weak claim read at the other rail agreed with the claims bench, whose weak limits had one
       side only.
     - medium
     - A weak 1 must also read above half of VDD and a weak 0 below it. The limits of
       Architecture, section 8 stay as they are, and the half-VDD bound is the project's own.
     - tests/test_levels.py, a reading just inside and just past half VDD for weak and doubly weak
       claims of each level; the claims bench over e15afb1 kept its 12 misses.
   * - X5
     - Static levels said that the fault copy was drawn with eight router attempts and that lvs
       passed on it, naming no run.
     - medium
     - The text follows the patch (placement seed 1, the cell's two attempts) and no longer claims
       the lvs run.
     - doc/levels.rst, generated over e15afb1.
   * - X6
     - Decks, section 1.2 placed the 18A example in the wrong branch of the loop rule.
     - medium
     - The section was rewritten with the outcomes of a fight in a table.
     - doc/decks.rst.
   * - X7
     - More than six loop nets gave 256 undetermined findings and no word of the limit.
     - low
     - One SW.loops finding a vector, which fails the cell.
     - tests/test_swing.py, six_latches passes and seven_latches fails.
   * - X8
     - SW.both and SW.float gave SW.gate's limit text, and refused elements were misnamed.
     - low
     - Each rule has its own limit text, and elements are named in full.
     - tests/test_swing.py.
   * - X9
     - An output left out of the settings was driven as an input, and the cell passed.
     - low
     - ``outputs`` must equal the keys of the file's function table, or the deck exits 2.
     - tests/test_swing.py, in both directions.
   * - X10
     - The greatest 1 and the least 0 of the level bench were picked in one order only.
     - low
     - Both are tested in both orders.
     - tests/test_levels.py.
   * - X11
     - The fault copy's settings kept the comment that seed 2 wires, while the patch set seed 1.
     - low
     - The patch rewrites that comment and the two schematic comments that name the removed
       inverter.
     - tests/faults/fa9b_no_restorer.patch, whose recipe writes it again byte for byte.
   * - X12
     - The README claimed that the decks catch an XOR powered by its input and a middle rail on
       the wrong net, whose decks are not built.
     - low
     - The README names only the swing rule as built.
     - README.md.
   * - X13
     - Row R2 claimed a CI pass of the decks stage without naming the run.
     - low
     - The row names the CI run of 45a182c.
     - Row R2.
   * - X14
     - .param and .global lines were accepted silently, and .global turned a net into an input.
     - low
     - Every dot statement other than .subckt, .ends and .end exits 2.
     - tests/test_swing.py.

12. Open items
--------------

Each item marked not built yet is a row of signoff/pending under its key, and CI prints the list.
