Cell generator
==============

The generator turns a hand-written schematic into a double- or single-height layout, its LEF
abstract and a build report. It is run as ``python -m oxadderdeck.generator [CELL ...]`` and writes
build/gds/CELL.gds, build/lef/CELL.lef, build/generator/CELL.json and the library abstract
build/lef/oxa_cells.lef. Each cell is built in a process of its own, as many at once as there
are cores, because z3 keeps state between solves and a cell built after another one could
otherwise be wired differently. Two builds of oxa_fa9b_1 from one commit (7512dcf, one on the
development machine and one in a clean clone, 2026-12-20) gave first wirings of cost 1,281 and
1,220 and different layouts, because the wiring model iterated over sets of net names, whose
order follows Python's per-process hash seed. The model now sorts them, and the command also
starts itself again under ``PYTHONHASHSEED=0``. tests/test_generator.py builds a case whose
wiring is held in part under hash seeds 0 and 1 and requires the same report, LEF and shapes. The library abstract is written only by a run that built
every cell. Under ``time`` the build report gives the wall and CPU time of the build in the cell's
process, in total and for placement, wiring and drawing, and the CPU time of the whole process
with its start-up.

1. Template
-----------

The cell is 7.56 um high on the 0.48 um DoubleHeightSite. VSS runs on both outer Metal1 rails and
VDD on the middle one, each 0.44 um wide, with the substrate and well ties of template/rules.toml
under them. One NWell band runs from 1.75 to 5.81 um, and pSD covers the PMOS rows from its
boundary values. Every rule value comes from the kit's rule table at build time.

1.1 Rows
~~~~~~~~

Each half holds an NMOS row next to its outer rail and a PMOS row next to the middle rail. Each
row is anchored at its tie, as close as the rules allow (Act.b, Gat.c with Gat.d, Cnt.f, pSD.i
and pSD.j), and its devices grow from there towards the gap, which leaves the widest gap between
the rows for routing. The table gives the rows that result for the lower half; the upper half is
its mirror image. W is the width of a device, and the gate-contact row is the one for the widest
NMOS and PMOS of oxa_fa18a_1 (0.74 and 1.12 um).

.. list-table::
   :header-rows: 1

   * - Item
     - Lower half, y (um)
   * - NMOS diffusion
     - 0.48 to 0.48 + W
   * - PMOS diffusion
     - 3.30 - W to 3.30
   * - Diffusion contact rows, two a slot
     - 0.63 and 0.97; 2.81 and 3.15
   * - Metal1 stripe on a contacted slot
     - 0.50 to 1.10; 2.68 to 3.28
   * - Routing rows between the diffusion rows
     - 1.36, 1.75 (gate contacts), 2.14

The contact rows, the stripes and the three routing rows of the gap are the same for every width.
A gate contact can only use a gap row that keeps its contact 0.14 um (Cnt.e) and its GatPoly pad
0.07 um (Gat.d) from the widest diffusion of each kind, so the widest NMOS and the widest PMOS of
the cell decide which gap rows hold gate contacts. A cell in which no gap row is left fails the
build with an error that names the cell and the widest device of each kind that takes the rows
away.

Gate columns and diffusion slots alternate at 0.34 um, the Metal1 pitch, so that a Metal1
wire fits between any two gate contacts and the output of a gate can run straight from its
NMOS to its PMOS diffusion. The kit's own contacted gate pitch would allow 0.51 um between
gates; the wider pitch costs area (section 5).

1.2 Device widths
~~~~~~~~~~~~~~~~~

Each device is drawn at its schematic W and L as one Activ box from 0.15 um before the centre of
its left slot to 0.15 um past the centre of its right slot. Where two neighbours of unequal width
share a slot, their boxes overlap there and the merged Activ steps 0.15 um from the slot centre
towards the narrower gate. The step keeps the Activ enclosure of the slot's contacts (Cnt.c) and
lies 0.125 um from the narrower gate's GatPoly (Gat.d 0.07 um), so every channel is exactly its
own W. Multi-finger devices are refused.

A slot gets the contacts that fit in its wider neighbour, two from a width of 0.64 um and one
below. A contacted slot whose wider neighbour is narrower than 0.30 um is widened to 0.30 um
within the slot, so that it holds one contact. Every contacted slot carries the full stripe of the
table above, at least M1.d long, whatever its number of contacts.

The schematic reader refuses an sg13_lv_nmos whose bulk is not VSS, an sg13_lv_pmos whose bulk is
not VDD, and a width below the kit's least device width (nmos_minW and pmos_minW of the kit's
PCell parameters). The build refuses a width off the 5 nm grid. The table gives the width limits
of the template and the rule that refuses the next 5 nm step; each failure is raised before
placement, names the cell and the device, and draws nothing.

.. list-table::
   :header-rows: 1

   * - Device
     - Least W (um)
     - Widest W (um)
     - Rule past the widest
     - Widest W for the gate-contact row alone (um)
   * - NMOS
     - 0.15
     - 0.96
     - NW.d (pSD.j allows 0.98)
     - 1.05
   * - PMOS
     - 0.15
     - 1.24
     - NW.c and pSD.i
     - 1.33

The limits are the same in single height (section 1.3), whose rows are those of the lower half.
``width_limit`` in frame.py measures them by stepping one kind on the 5 nm grid from the kit's
least width, with the other kind at its least, until the frame refuses it; it finds 0.96 and
1.24 um at both heights, and tests/test_single_height.py builds a single-height device one step
past each and requires the error that names it. On this template the well edges, not the gate-contact row, limit the width, so the gate-contact
row error is reached only with a template whose well lies higher. tests/test_widths.py covers both
limits, the steps in both orders and the reader. It runs the kit's main KLayout deck, without its
off-grid, angle, forbidden-layer and pin groups, and the maximal deck on three cases of unequal
widths (case_step_a, case_step_b and case_step_c).

1.3 Single height
~~~~~~~~~~~~~~~~~

A cell whose settings give ``height = "single"`` is 3.78 um high on the kit's CoreSite, whose name
measure.py reads from the kit's LEF into template/rules.toml. It is the lower half of the
double-height cell on its own, with VSS on the bottom rail and VDD on the top one, and the rows,
contact rows and routing rows of the table above. Its edges hold the kit's single-height values
of template/rules.toml, given in the following table, so that it abuts the kit's cells in either
orientation; NWell and pSD reach past the left and right sides as the double-height ones do.

.. list-table::
   :header-rows: 1

   * - Item
     - y (um)
   * - Metal1 rails, VSS and VDD
     - -0.22 to 0.22, 3.56 to 4.00
   * - Substrate tie, Activ and pSD
     - -0.15 to 0.15, -0.18 to 0.18
   * - Well tie, Activ without pSD
     - 3.63 to 3.93
   * - NWell
     - 1.75 to 4.17
   * - pSD over the PMOS row
     - 1.76 to 3.60

tests/test_single_height.py builds a single-height inverter and reads these runs in a strip
5 nm wide inside its left and right sides in the four orientations of a row (R0 and MY with VSS
below, MX and R180 with VDD below). They are compared with the table and with the same strips of
the kit's sg13g2_inv_1, and a rail moved by one grid step is seen. signoff's abutment check
places the single-height cells beside the kit's cells in rows that share rails.

The placement has two diffusion rows. Its column budget is twice the larger number of devices of
one kind less one, or the number of devices where that is more, so that a free column can
separate every two diffusions and a device whose gate net no device of the other kind shares can
have a column of its own; a double-height cell keeps one column a device of the larger kind in
each half. The term of nets on both halves is left out, and the build report counts none. The
settings of a cell are read with their keys checked, so that a misspelled key, such as one for
the height, stops the build with the cell's name and the key.

2. Placement
------------

Placement is an OR-Tools CP-SAT model over the four diffusion rows. It gives each device a half,
a gate column and an orientation; an NMOS and a PMOS in one column share their gate net, and
two devices in neighbouring columns of one row share their diffusion net. The terms below are
minimised one after the other, each one proved least before the next is held at its value.

.. list-table::
   :header-rows: 1

   * - Order
     - Term
   * - 1
     - width in gate columns
   * - 2
     - nets with devices in both halves (each needs Metal2 across the middle rail)
   * - 3
     - sum over nets and halves of the span of the net's terminals
   * - 4
     - diffusion breaks
   * - 5
     - columns that hold a single device

The solver runs with one worker, a fixed seed and a limit on conflicts
(``placement.conflict_limit``, 200,000 by default). A term that is not proved least within the
limit, and a placement that is infeasible, fail the build with the cell's name.

3. Wiring
---------

Wiring is a z3 QF_FD model over a grid of Metal1 nodes and bars on every column and row, Metal2
nodes and bars on every second column, and Via1 with its landing pads. Whether two shapes of
the grid may be used together is decided by KLayout space and width checks of the shapes
themselves (M1.a, M1.b, Mn.a, Mn.b, V1.a, V1.b, V1.c, V1.c1): two shapes closer than the
spacing may both be used only when a third shape joins them into one clean polygon.

Each net is split into two-terminal connections along a least spanning tree of its diffusion
stripes, gate columns, rails and a virtual pin vertex; each connection is a path of vertices of
degree two. Every gate column chooses one gate-contact row, and every signal pin gets a Metal1
via landing, 0.29 by 0.21 um, centred on a 0.48 um pin track. The Via1 and the Metal2 pad that
the block router will put above it are kept clear of the cell's own Via1 and Metal2.

3.1 First wiring
~~~~~~~~~~~~~~~~

A z3 search from nothing found no wiring of oxa_fa28_1 within 400,000,000 steps (a probe at
the drawn widths on the development machine, 2026-12-20, not kept), so the first
wiring comes from a negotiated-congestion router on the same grid (oxadderdeck/generator/
routing.py). It routes every connection in turn by a least-cost path, rips up and reroutes all of
them in each round in a seeded order, and raises the cost of shapes that two nets share, touch or
crowd within spacing, so that nets move apart from round to round. A shape next to a shape of its
own net that no third shape can join counts as a conflict too, also within one path. The
router's limits are counts, given in the following table with their defaults, which the cell's
settings can change under ``[wiring]``. The first attempt uses ``wiring.seed``.

.. list-table::
   :header-rows: 1

   * - Setting
     - Default
     - Meaning
   * - ``rounds``
     - 300
     - rounds of one attempt; 0 turns the router off
   * - ``patience``
     - 100
     - rounds without fewer conflicts after which an attempt stops
   * - ``attempts``
     - 8
     - attempts, each with the next seed, until one is free of conflicts

The attempt with the fewest conflicts is handed to the z3 model: every shape that its routes use
is held as an assumption, except on routes that meet a conflict, and z3 completes the wiring.
The completion is not empty even without conflicts, because the model needs both Metal1 nodes
under a pin landing and the bar between them, where the router uses one. A held shape named in a
proof that no wiring exists is let go and the check repeated, and only a proof without held
shapes fails the build. An attempt in which some connection has no path at all ends the search,
and z3 then searches from nothing.

3.2 Shortening
~~~~~~~~~~~~~~

After the first wiring, each net in turn is rewired at its least cost (Metal2 bars 20, vias 10,
Metal1 bars 1) with the other nets held, in two passes. This is done on a model of the one net,
the constraints that name it with every other net's variables written as constants, because z3
checks it in a fraction of the steps that the whole model with held assumptions takes. A
bisection starts from the dearest of the net's connections' cheapest paths, each alone on the
grid, below which no wiring of the net exists. Every check counts z3 resource steps against
``wiring.step_limit``, and the build fails when the limit is reached. The least cost of the whole
cell is not proved: a net is only least given the others.

Both models are written as SMT-LIB text. In probes on the development machine on 2026-12-20
(not kept, with other runs sharing it), z3 parsed the whole model of oxa_fa18a_1 in 0.6 s, where
building the same terms through z3's Python interface took 14 s. The build report gives under
``wiring.router`` the attempts and rounds of the router, the conflicts of the kept attempt, how
the first wiring was found (``router``, ``router, in part`` or ``none``), the held shapes let go
(``releases``), and the steps and cost of the first wiring.

4. Abstract
-----------

The LEF lists the pins in the schematic's port order with all the metal of their nets, Metal1
and Metal2, and everything else as obstruction. Every Via1 cut, those of the pins too, is also
an obstruction, so that the block router keeps its own cuts at Via1 spacing from them; without
it the first routed block had V1.a and V1.b errors (Block, section 4). The rails carry SHAPE ABUTMENT. Output
directions come from ``outputs`` in the cell's settings.

Each signal pin also carries the gate and diffusion areas of its net in the kit's antenna
statements, rounded down to 0.0001 um2. They are measured on the GDS as written, with KLayout
connectivity from the pin label over Metal2, Via1, Metal1, Cont, GatPoly and Activ, as the GatPoly
over Activ on the net and as the Activ outside GatPoly that a contact of the net reaches.

5. Results
----------

The table gives the figures of the five cells from the build reports of ``bash .ci/run`` on a
clean clone of commit f15da18, held to two cores with an empty HOME, on 2026-12-20, while two
other builds ran on other cores of the machine; the areas are also signoff's CELL.area_um2 of
the same run. The layout figures of the four adders equal those of the CI run of commit 61ba722,
which had the machine to itself. oxa_fa9b_1 is placed with seed 2 and two router attempts (its
settings say why), and its first wiring is held in part.

.. list-table::
   :header-rows: 1

   * - Figure
     - oxa_fa18a_1
     - oxa_fa28_1
     - oxa_fa9b_1
     - oxa_fa13a_1
     - oxa_xor2_1
   * - Width
     - 4.80 um, 10 sites
     - 6.24 um, 13 sites
     - 4.80 um, 10 sites
     - 4.32 um, 9 sites
     - 3.36 um, 7 sites
   * - Area
     - 36.288 um2
     - 47.174 um2
     - 36.288 um2
     - 32.659 um2
     - 12.701 um2
   * - Placement conflicts
     - 36,073
     - 59,773
     - 17,893
     - 11,873
     - 13
   * - Router attempts, rounds
     - 1, 45
     - 2, 293
     - 2, 414
     - 8, 1149
     - 2, 211
   * - Router conflicts left, held shapes let go
     - 0, 0
     - 0, 0
     - 3, 5
     - 0, 0
     - 0, 0
   * - Wiring steps, of them the first wiring
     - 15,930,641, 8,536,384
     - 19,396,300, 13,735,813
     - 14,440,754, 11,770,124
     - 7,868,424, 7,035,257
     - 1,680,100, 1,470,378
   * - Wiring cost, first and shortened
     - 1,052, 738
     - 1,533, 1,290
     - 1,238, 1,021
     - 1,049, 849
     - 368, 327
   * - Metal2 bars, vias
     - 27, 12
     - 51, 17
     - 40, 15
     - 30, 19
     - 13, 4
   * - CPU time, of it placement and wiring
     - 30.3 s, 3.2 s and 27.0 s
     - 66.8 s, 12.1 s and 54.6 s
     - 42.2 s, 1.7 s and 40.5 s
     - 66.2 s, 1.3 s and 64.8 s
     - 4.3 s, 0.0 s and 4.2 s

oxa_xor2_1 is built in 4.3 s, within the 30 s of one core a cell that the generate stage's 3
minutes on two cores allow for ten cells. oxa_fa18a_1 took 30.3 s here and 23.9 s in the CI run
of commit 61ba722, which had the machine to itself, and the other three adders take longer
(pending row plan:speed:generate). The generate stage took 112.5 s, 0.62 of its budget. The
widths of oxa_fa9b_1, oxa_fa13a_1 and oxa_xor2_1 are those that the sizing probe chose (Sizing).

The SERF cell is larger than its devices need: the 0.34 um column pitch and eight single-device
columns come from the order of the placement terms, and three nets cross the middle rail. The
mirror adder's eight columns a half hold every device in shared diffusion, without a break or a
single-device column.
