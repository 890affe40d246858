Cell generator
==============

The generator turns a hand-written schematic into a double-height layout, its LEF abstract and
a build report. It is run as ``python -m oxadderdeck.generator [CELL ...]`` and writes
build/gds/CELL.gds, build/lef/CELL.lef, build/generator/CELL.json and the library abstract
build/lef/oxa_cells.lef. Each cell is built in a process of its own, as many at once as there
are cores, because z3 keeps state between solves and a cell built after another one could
otherwise be wired differently. The library abstract is written only by a run that built every
cell.

1. Template
-----------

The cell is 7.56 um high on the 0.48 um DoubleHeightSite. VSS runs on both outer Metal1 rails and
VDD on the middle one, each 0.44 um wide, with the substrate and well ties of template/rules.toml
under them. One NWell band runs from 1.75 to 5.81 um, and pSD covers the PMOS rows from its
boundary values. Every rule value comes from the kit's rule table at build time.

Each half holds an NMOS row next to its outer rail and a PMOS row next to the middle rail. The
rows sit as close to the ties as the rules allow (Act.b, Gat.c with Gat.d, Cnt.f, pSD.i and
pSD.j), which leaves the widest gap between them for routing. The table gives the rows that
result for the lower half; the upper half is its mirror image.

.. list-table::
   :header-rows: 1

   * - Item
     - Lower half, y (um)
   * - NMOS diffusion (W 0.74)
     - 0.48 to 1.22
   * - PMOS diffusion (W 1.12)
     - 2.18 to 3.30
   * - Diffusion contacts, two a slot
     - 0.63 and 0.97; 2.81 and 3.15
   * - Routing rows between the diffusion rows
     - 1.36, 1.75 (gate contacts), 2.14

Gate columns and diffusion slots alternate at 0.34 um, the Metal1 pitch, so that a Metal1
wire fits between any two gate contacts and the output of a gate can run straight from its
NMOS to its PMOS diffusion. The kit's own contacted gate pitch would allow 0.51 um between
gates; the wider pitch costs area (section 5).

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
via landing, 0.29 by 0.21 um, centred on a 0.48 um pin track; the Via1 and the Metal2 pad that
the block router will put above it are kept clear of the cell's own Via1 and Metal2. After a first wiring, each net in turn is
rewired at its least cost (Metal2 bars 20, vias 10, Metal1 bars 1) with the other nets held,
in two passes. Every check counts z3 resource steps against ``wiring.step_limit``; the first
wiring, and every step of the shortening, must finish within it or the build fails. The least
cost of the whole cell is not proved: a net is only least given the others.

4. Abstract
-----------

The LEF lists the pins in the schematic's port order with all the metal of their nets, Metal1
and Metal2, and everything else as obstruction. The rails carry SHAPE ABUTMENT. Output
directions come from ``outputs`` in the cell's settings.

Each signal pin also carries the gate and diffusion areas of its net in the kit's antenna
statements, rounded down to 0.0001 um2. They are measured on the GDS as written, with KLayout
connectivity from the pin label over Metal2, Via1, Metal1, Cont, GatPoly and Activ, as the GatPoly
over Activ on the net and as the Activ outside GatPoly that a contact of the net reaches.

5. Results
----------

The table gives the figures of oxa_fa18a_1 from the build report of ``bash .ci/run`` on a clean
clone on 2026-12-19; the area is also signoff's oxa_fa18a_1.area_um2 from the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Width
     - 4.80 um, 10 sites
   * - Area
     - 36.288 um2
   * - Placement conflicts
     - 36,073
   * - Wiring steps
     - 55,624,299
   * - Metal2 bars, vias
     - 39, 17

The cell is larger than its devices need: the 0.34 um column pitch and eight single-device
columns come from the order of the placement terms, and three nets cross the middle rail.
