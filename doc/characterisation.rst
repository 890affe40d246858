Characterisation
================

The characteriser is not built yet, and signoff/pending holds its rows (oxadderdeck:liberty and
oxadderdeck:arcs).

1. Method
---------

The characteriser will simulate the netlist that ``signoff extract`` writes for each cell, with
ngspice and the kit's PSP models. The two corners are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - Supply
     - Temperature
   * - typ_1p20V_25C
     - tt
     - 1.2 V
     - 25 C
   * - slow_1p08V_125C
     - ss
     - 1.08 V
     - 125 C

Thresholds are the kit's own, 50% for delay and 20% to 80% for slew. Every table has five input
slews and five loads, taken from the 7 by 7 indices of the kit's Liberty so that each point can
be compared with the kit's tables. The indices are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Index
     - Values
   * - Input slew (ns)
     - 0.0186, 0.174, 0.6408, 1.263, 2.5074
   * - Output load (pF)
     - 0.001, 0.0234, 0.0648, 0.18, 0.3

One ngspice run covers one arc at all 25 grid points through a ``.control`` loop, so the models
are loaded once an arc. Each run has its own folder under build/char/, and the kit's .spiceinit
is copied into it with ``set num_threads=1`` appended. Without that line the ngspice on this
machine runs two OpenMP threads even with OMP_NUM_THREADS=1. Two runs of
benches/probes/fa18a_levels.sp made by hand on 2026-12-19, with OMP_NUM_THREADS=1, used 1.9
times their real time as user time without the line and 1.0 times with it; that comparison is
not repeated by any test. The maximum time step is 50 ps, and it is checked once against a 2 ps run at the four
corners of the grid.

A non-unate arc (an XOR input) carries one table per side state under ``when``. Pin capacitance
is measured in ngspice as charge over swing in the worst side state. For a pin that drives a
source or drain, that charge includes what the pin delivers to the inner nodes, so the value is
never estimated from gate area.

2. Leakage and static pin current
---------------------------------

State leakage and static pin current must be transient values. They are read 20 ns after entry
in the sequence that enters every input vector from each of the others (57 vectors of 20 ns for
three inputs). For each input state the greatest value over its predecessors is written with the
predecessor that gave it, and the value at the DC operating point is printed beside it.

At the DC operating point a weak node has already crept towards its rail, so the current that it
draws on the way is missed. At A = B = 1, CI = 0 the 9B schematic probe, run on 2026-12-19 with
``benches/probes/run.sh benches/probes/fa9b_leakage.sp tt``, gave 0.0047 uA from VDD at DC but
0.97 uA (1.17 uW, 0.37 uA of it into the CI driver) 20 ns after entry from 100, and still
0.044 uA after 1 us. Entered from 000 or 001, where MID starts high, it drew 0.24 uA or less.
