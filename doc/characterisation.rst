Characterisation
================

The characteriser (``python -m oxadderdeck.characterise``, run by ``make characterise``) simulates
the netlist that ``signoff extract`` writes for each cell, build/extracted/CELL.spice, with
ngspice 45 and the kit's PSP models. It writes one Liberty file for each corner to build/lib/, the
Verilog models to build/verilog/oxa_cells.v and a report for each corner to build/char/CORNER/
(report.txt and report.json). ``make views`` copies the Liberty and Verilog to lib/ and verilog/,
where signoff's rebuilt check compares them with the files just built.

1. Method
---------

1.1 Corners and indices
~~~~~~~~~~~~~~~~~~~~~~~

The corners are those of the sign-off configuration and are given in the following table.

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

The library is characterised at these two corners only. Its cells can be slower at lower
temperatures than at slow_1p08V_125C, and the pass-transistor cells (every cell but
oxa_fa28_1) much slower, because their weak inner levels drive the restoring inverters close to
threshold and the thresholds rise as the temperature falls. slow_1p08V_125C therefore bounds the
delays at 125 C only, and no view covers ss transistors at 1.08 V below 125 C.

Thresholds are the kit's own, 50% for delay and 20% to 80% for slew. Every table has five input
slews and five loads, taken from the 7 by 7 indices of the kit's Liberty so that each point can
be compared with the kit's tables. The settings file cells/characterise.toml holds the indices
and every other value of this section. The indices are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Index
     - Values
   * - Input slew (ns)
     - 0.0186, 0.174, 0.6408, 1.263, 2.5074
   * - Output load (pF)
     - 0.001, 0.0234, 0.0648, 0.18, 0.3

1.2 Arcs
~~~~~~~~

The function of each output is given in cells/CELL/CELL.toml. An arc is written for every input,
output and side state (the levels of the other inputs) in which the input switches the output.
Each arc is one timing group with its ``when`` and ``sdf_cond`` and with the sense that it has in
that side state, so the Sum arcs of the adder, which are non-unate, become one positive or
negative unate group per side state. oxa_fa18a_1 has 12 Sum arcs and 6 carry arcs. An input
event that switches no output has no arc, and the characteriser refuses such a cell, because
input-pin internal power is not characterised.

The input edge is a straight ramp from rail to rail, the waveform that signoff's arcs check
uses, and the index slew is its 20% to 80% time, so the ramp lasts the slew divided by 0.6. Every
edge at every grid point is a transient of its own that starts from the DC operating point of
the state before the edge. The transient ends once the input and every output that the edge
switches lie within 2% of their rails (above or below, so that an overshoot is waited out) and
at least 20 ns have passed since the edge. An edge still short of that after 100 ns of simulated
time fails the run with the cell, arc and grid point named. Delay and slew are taken from the
last crossing of each threshold in the direction of the edge, so a glitch before the final
transition does not shorten the delay. An output that never crosses a threshold fails the run
and gives no figure.

Every output carries the grid load in each run, so one run of an input and a side state gives
the tables of both outputs when the input switches both.

1.3 Simulator settings and time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transient runs use Gear integration with trtol 0.15 and chgtol 1e-16, and a maximum step of
1 ns. The trapezoidal rule makes the currents through the sources alternate from one time point
to the next, by more than the leakage of the cell, and energy, capacitance and leakage are read
from those currents. The default chgtol of 10 fC leaves nodes of a few femtofarads without
truncation-error control. In a probe on the extracted cell (run on 2026-12-19 in a scratch
folder and not kept), with Gear integration, trtol 1 and the default chgtol, a 300 fF carry edge
(A rising with B = 0 and CI = 1, slew 0.174 ns) read 897.6 ps against 735.6 ps in a run with a
2 ps step. With these tolerances the edges set the time points, so a larger maximum step
costs little accuracy and saves the time points of the flat part of each run.

``make char-step`` repeats every arc at the four corners of the grid with the maximum step and
with one twenty-fifth of it (40 ps). Every delay and slew must agree within 1%, and every
internal energy within 2% of the finer value or of 1 fJ, whichever is larger. It is not part of
``make check``. Run on commit 2bd256e on 2026-12-19 with 8 workers, it took 14 s (98 s of one
core in all) and gave the figures of the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figures compared
     - Delay, worst deviation
     - Slew, worst deviation
     - Energy, worst deviation
   * - typ_1p20V_25C
     - 144 of each
     - 0.138%
     - 0.678%
     - 0.981%
   * - slow_1p08V_125C
     - 144 of each
     - 0.144%
     - 0.571%
     - 2.548%, 5 over 2%

The five slow-corner energies over the bound are all at the slowest slew and the largest load,
where the output settles after the 20 ns window of section 1.5 and the two runs end at
different times. They are a row of signoff/pending. The plan's comparison of a 50 ps step
with a 2 ps one is not available, because ngspice stops with "timestep too small" at the
breakpoint of the window marker when the step is 2 ps.

1.4 Pin capacitance and static pin current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Pin capacitance is charge over swing. The pin is switched with the smallest index slew and the
smallest load, once up and once down from the operating point, in every side state. The charge
that its source delivers is integrated over a window of 5 ns after the start of the edge, the
pin current at the end of the window times the window is subtracted, and the rest is divided by
the swing. The pin current at the end of the window is the static pin current, which the report
gives for every side state and edge. Liberty's ``rise_capacitance`` and ``fall_capacitance`` are
the largest values over the side states, and ``capacitance`` the larger of the two. Because the
pins of these cells drive sources and drains, the value includes the charge that the pin
delivers to inner nodes, and it is never estimated from gate area.

The charge is taken from the same kind of integrator as the supply's (section 1.5). The method
is checked by hand calculation on two cells of the test cases. A 10 fF capacitor gives 10 fF,
and a 10 fF capacitor beside 1 MOhm gives 10 fF with windows of 2 and 10 ns and a static
current of 1.2 uA, where the charge alone would give 20 fF over 10 ns. The tests require 2%
and repeat this on every run of ``make check``.

A single capacitance cannot hold the current that an input of a pass-transistor cell exchanges
through the pass devices with the drivers of the other inputs. STA on this Liberty can therefore
be optimistic on a path through such a cell whose inputs are driven by gates.

1.5 Internal energy
~~~~~~~~~~~~~~~~~~~

The internal energy of an edge is the energy drawn from VDD over a window that starts with the
edge and lasts 20 ns, less the static power times the window, less the energy that VDD delivers
into the loads of rising outputs (C times VDD times the output's swing). Where an output has not
settled within 20 ns, the window lasts to the end of the run. The static power is the supply
current at the end of the window less the current that still flows into the loads of rising
outputs, which ngspice gives for each load capacitor. The charge that VDD delivers is
integrated by the simulator itself, with an XSPICE integrator on the supply current, because a
sum over the written time points missed 0.2% of the supply's charge at a 1 ns step (442.2 fJ
against 443.0 fJ for one slow edge into 300 fF, in a probe run on 2026-12-19 and not kept),
which is several percent of an internal energy.

The window is as long as the one of the leakage reading in section 2, so that the leakage of a
state and the energy of one edge into it add up to what the simulation draws. In this adder
most of the energy of an edge into a state with a weak node comes after the outputs have
settled: for A rising with B = 1 and CI = 0 (slew 0.0186 ns, load 1 fF), a probe run on
2026-12-19 and not kept drew 30 fJ of 38 fJ while MID crept towards VDD and the MID inverter
conducted.

The energy is shared equally among the outputs that the edge switches. An STA adds the internal
power of every output that toggles, so a table that held the whole energy of an edge that
switches S_N and CO_N would count it twice. Energy that an input driver delivers is not in the
tables, because the STA charges it to the driving net through the pin capacitance. signoff's
arcs check compares each pin's rise plus fall energy within a factor of 1.35 and passes at
both corners. At the slow corner six table entries are slightly negative (-0.42 fJ at the
least), where the energy that VDD delivers nearly equals the load's charge.

1.6 Runs
~~~~~~~~

One ngspice run covers one input and one side state at all 25 grid points and both edges,
through ``alter`` of the input's waveform and of the loads, so the models are loaded once for
each run. The two capacitance edges of that input and side state are added to the same run.
oxa_fa18a_1 therefore has 12 arc runs and one leakage run at each corner. Each run has its own
folder under build/char/CORNER/CELL/, with the kit's .spiceinit and the line
``set num_threads=1``; without that line the ngspice on this machine runs two OpenMP threads
even with OMP_NUM_THREADS=1. Runs are given to as many workers as there are cores, one ngspice
thread each, and the results are read back in a fixed order. The characteriser measures the CPU
time of every ngspice process and prints the time of each corner.

A run whose log holds an error line, which stops before one of its points, which exits with an
error, or whose waveform file is missing, cut short or garbled, fails with the cell, corner, run
and point named. Nothing that fails is replaced by a default value.

2. Leakage and static pin current
---------------------------------

State leakage and static pin current must be transient values. They are read 20 ns after entry
in a sequence that enters every input vector from each of the others (57 vectors of 20 ns for
three inputs, with 0.031 ns ramps and 1 fF loads), with a maximum step of 500 ps. For each input
state the greatest value over its predecessors is written with the predecessor that gave it, and
the value at the DC operating point is printed beside it in the report. The leakage of a state is
the power drawn from VDD plus the power that the input drivers deliver into the cell, because an
input of a pass-transistor cell can supply its inner nodes. ``cell_leakage_power`` is the mean of
the eight states.

At the DC operating point a weak node has already crept towards its rail, so the current that it
draws on the way is missed. At A = B = 1, CI = 0 the 9B schematic probe, run on 2026-12-19 with
``benches/probes/run.sh benches/probes/fa9b_leakage.sp tt``, gave 0.0047 uA from VDD at DC but
0.97 uA (1.17 uW, 0.37 uA of it into the CI driver) 20 ns after entry from 100, and still
0.044 uA after 1 us. Entered from 000 or 001, where MID starts high, it drew 0.24 uA or less.

The transient value of state 110 of oxa_fa18a_1 is compared in every run of ``make check`` with
a second, hand-written bench on the extracted netlist, benches/probes/fa18a_leakage.sp, which
holds each predecessor for 20 ns from its operating point with a 10 ps maximum step. The two must
agree within 10%. That bench starts each predecessor from its operating point, where the sequence
entered it 20 ns earlier. When the predecessor itself holds a weak node (111 before 110), the two
histories differ, and when the bench was written (2026-12-19, typical corner) it gave 0.58 uA
from 111 where the sequence gave 0.77 uA, so the comparison
holds only while the worst predecessor of state 110 is a state without a weak node.

signoff's arcs check reads leakage at the DC operating point, so its comparison of three states a
corner fails on every state whose weak nodes creep. Those items are rows of signoff/pending,
each with signoff's value beside the transient and DC values of the project.

3. Views
--------

The Liberty is written by a small writer of the project's own (oxadderdeck/characterise/
liberty.py), because the number format and the order of groups must stay fixed for the rebuilt
comparison. Numbers have six significant digits. The units are the kit's: ns, pF, V, uA, pW
for leakage and pJ for internal energy. Each cell has its area from the LEF, pg_pin groups for
VDD and VSS, one leakage group for each input state, the pin capacitances, and for each output
its function, its maximum capacitance (the largest load index), one timing group and one
internal_power group for each arc.

The Verilog, build/verilog/oxa_cells.v, is written from the typical Liberty, which is read back
with the package liberty-parser. Each module takes its ports in the Liberty's pin order, its
function as a continuous assignment, and one conditional path for each timing group, whose
condition is the group's ``when``. The path delays are ``cell_rise`` and ``cell_fall`` at the
middle point of each table (input slew 0.6408 ns, load 0.0648 pF), printed to 1 ps.

4. Results
----------

The figures of this section are from the CI run of commit 61ba722 on 2026-12-20 (``bash
.ci/run`` in a fresh clone with an empty HOME, held to 2 cores, with no other run on the
machine), with each pass adder at the widths that the sizing probe chose (Sizing). Its Liberty
files equal those of the CI run of commit 5e9a131, from which Results is written.
The worst delays, slews, leakage and internal energies of that run are in Results, which ``make
results`` writes from the same reports. The other figures of each cell are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Capacitance of A, B, CI
     - Largest static pin current (pin, side state, edge)
     - Characterisation time
   * - oxa_fa18a_1
     - typ_1p20V_25C
     - 18.87, 15.10, 9.73 fF
     - -0.428 uA (CI, A = 1, B = 1, falling)
     - 61.0 s of one core
   * - oxa_fa18a_1
     - slow_1p08V_125C
     - 19.75, 16.15, 9.76 fF
     - -0.074 uA (CI, A = 1, B = 1, falling)
     - 73.0 s of one core
   * - oxa_fa28_1
     - typ_1p20V_25C
     - 13.31, 12.61, 10.43 fF
     - 0.010 uA (B, A = 1, CI = 1, rising)
     - 131.2 s of one core
   * - oxa_fa28_1
     - slow_1p08V_125C
     - 12.80, 12.18, 10.10 fF
     - 0.011 uA (B, A = 1, CI = 1, rising)
     - 143.3 s of one core
   * - oxa_fa9b_1
     - typ_1p20V_25C
     - 18.91, 14.45, 10.50 fF
     - -0.161 uA (CI, A = 1, B = 1, falling)
     - 78.9 s of one core
   * - oxa_fa9b_1
     - slow_1p08V_125C
     - 19.32, 15.00, 10.51 fF
     - -0.065 uA (CI, A = 1, B = 1, falling)
     - 74.5 s of one core
   * - oxa_fa13a_1
     - typ_1p20V_25C
     - 17.15, 13.05, 9.60 fF
     - 0.034 uA (A, B = 1, CI = 1, rising)
     - 71.4 s of one core
   * - oxa_fa13a_1
     - slow_1p08V_125C
     - 17.76, 13.81, 9.59 fF
     - 0.049 uA (A, B = 1, CI = 1, rising)
     - 69.7 s of one core

The characterise stage took 365.4 s, 0.51 of its budget. Every cell but oxa_fa18a_1 at the
typical corner and oxa_fa13a_1 at the slow one took longer than the 70 s of one core that the
12-minute stage allows for each cell at each corner, and the times are a row of signoff/pending.
oxa_fa18a_1 took 46.9 and 48.4 s in the CI run of commit 9963896, when the library held two
cells.

In state 110, which the second bench checks (tests/test_leakage_probe.py), the leakage
probe and the characteriser agreed within 10% in the same run.
