Sizing
======

The device widths of the SERF adder oxa_fa18a_1 and of the 28-transistor mirror adder
oxa_fa28_1 are chosen by schematic probe. The probe, benches/probes/sizing.py, simulates the
hand-written schematic with the kit's models at both corners of the library. For each case it
gives the worst delay and the energy of six input patterns, and the output levels and supply
current after every input transition. The SERF adder keeps its topology and the widths of its
pass devices, and only its three inverters are swept: the MID inverter (XN3, XP3), the Sum
restoring inverter (XN7, XP7) and the Cout restoring inverter (XN8, XP8). The figures come from
the schematic without wiring, so they are starting points for the layout and not results of the
library.

The chosen SERF widths are NMOS 0.55 um and PMOS 0.74 um in the MID inverter, 1.12 and 0.74 um
in the Sum inverter and 0.74 and 0.74 um in the Cout inverter (section 2.3). They nearly halve
the energy-delay product of the uniform widths (all NMOS 0.74 um, all PMOS 1.12 um). The mirror
adder, at the widths that the template draws, is 2.2 times faster than the SERF adder at the
widths of its cell at the typical corner and 2.8 times at the slow corner, and it draws 12% more
energy at the typical corner (section 3.2).

1. Probe
--------

1.1 Benches
~~~~~~~~~~~

Each case is run in two benches at each corner. The corners are those of Characterisation, section 1.1,
typ_1p20V_25C (tt models, 1.2 V, 25 C) and slow_1p08V_125C (ss models, 1.08 V, 125 C). Both
benches drive A, B and CI through the kit's sg13g2_inv_1, whose supply is separate from the
cell's VDD and set to the same voltage, and each driver's input is an ideal ramp of 50 ps. The
settings of the two benches are given in the following table.

.. list-table::
   :header-rows: 1

   * - Item
     - Patterns bench
     - Levels bench
   * - Input sequence
     - the six patterns of section 1.2, each played four times
     - 57 vectors that enter every vector from each of the other seven
   * - Time per vector
     - 4 ns (250 MHz)
     - 20 ns
   * - Load on each output
     - 10 fF
     - 10 fF
   * - Maximum time step
     - 10 ps
     - 50 ps
   * - Integration
     - Gear
     - Gear
   * - Copies of the cell
     - six, one for each pattern, each with its own VDD and driver supply
     - one, with a 0 V source in each input to read the pin current

The 57-vector sequence is the one of the levels probe benches/probes/fa18a_levels.sp.

1.2 Patterns
~~~~~~~~~~~~

The six patterns are fixed sequences of the eight input vectors (A B CI). Each pattern contains
every vector and is played as a loop, so its last vector is followed by its first. Together the
six make each of the 56 transitions between two different vectors exactly once in every cycle.
The worst delay is therefore the worst over all transitions, and the cycle energy weighs every
transition alike. The probe refuses a pattern set that loses this property. The patterns are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Pattern
     - Vectors (A B CI)
     - Length
   * - 1
     - 000 110 100 010 011 001 111 000 101
     - 9
   * - 2
     - 000 100 011 101 111 110 010 101 001
     - 9
   * - 3
     - 000 111 001 110 111 100 101 011 010
     - 9
   * - 4
     - 000 010 100 111 101 100 001 011 110
     - 9
   * - 5
     - 000 001 101 010 110 001 010 111 011 100
     - 10
   * - 6
     - 000 011 111 010 001 100 110 101 110 011
     - 10

One cycle of the six patterns is 56 vectors, or 224 ns.

1.3 Delay and energy
~~~~~~~~~~~~~~~~~~~~

Delays are taken in the second cycle of each pattern. The reference of a transition is the 50%
point of the last input pin that switches, read at the cell's pin after its driver. Each output
whose logic value changes is timed to its last crossing of 50% in the direction of the change
within the vector. An output that does not cross, or that ends the vector on the wrong side of
50%, is a miss and fails the case. The worst delay is the largest over both outputs and the six
patterns. An output that crosses 50% on a transition that leaves its value unchanged is counted
as a glitch and reported, but it does not fail the case.

The cycle energy is the energy of one cycle of all six patterns. For each pattern the energy
drawn from the cell's VDD and from the drivers' supply between the start of the second and the
end of the fourth cycle is divided by three, and the six results are added. The charge of each
source is integrated by the simulator with an XSPICE integrator on its current, as in the
characteriser.

1.4 Levels and static current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The levels bench reads every output and the inner nets 20 ns after each vector is entered,
just before the next input edge. The inner nets are MID, SUM and CARRY of the SERF adder and the
stage outputs S_N and CO_N of the mirror adder. For each net the probe gives the lowest level of
a one and the highest level of a zero over the 56 transitions, each with its transition. Every
output must lie within 5% of its rail on every transition at both corners, at least 0.95 VDD for
a one and at most 0.05 VDD for a zero. The inner nets are reported and not gated, because MID,
SUM and CARRY of the SERF adder are weak by design. The VDD current and the sum of the currents
that the drivers deliver into the three input pins are read at the same point. A negative VDD
current flows back into the supply.

1.5 Figure of merit
~~~~~~~~~~~~~~~~~~~

Cases are compared by their energy-delay product (EDP), the worst delay at the slow corner times
the cycle energy at the typical corner, with the energy of the cell and of the drivers together.
It is given in fJ ns. A case can be chosen only if it has no miss and no level failure at either
corner.

1.6 Integration and time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Gear integration is used because the trapezoidal rule rang. In a run of the uniform widths
(all NMOS 0.74 um, all PMOS 1.12 um) at the typical corner with the trapezoidal rule, the cell's
VDD current changed sign at every time point over 1.5 ns without an input edge, with a spread of
2.2 uA against 44 pA with Gear. The worst delay (833.7 ps against 832.2 ps) and the cycle energy
(2286 fJ against 2283 fJ) moved little. The same case in the levels bench with a maximum step of
10 ps gave every level within 0.1 mV of the 50 ps run, and the largest VDD current 1.4846 uA
against 1.4828 uA. These comparisons were run on 2026-12-20 in scratch folders and not kept.

1.7 Running the probe
~~~~~~~~~~~~~~~~~~~~~

The probe is run as ``benches/probes/sizing.py CASE ... [--corners tt,ss] [--jobs 2]``. A case is
``fa28``, ``fa18a:WN/WP`` for three equal inverters, or ``fa18a:WN/WP,WN/WP,WN/WP`` for the MID,
Sum and Cout inverters in that order, with widths in um. ``sweep`` stands for the SERF cases of
section 2.2. Widths must lie between 0.42 and 1.12 um for NMOS and between 0.74 and 1.50 um for
PMOS. This range reaches past the widths that the template draws (0.96 um NMOS and 1.24 um
PMOS, Cell generator, section 1.2), so that the probe can show what a wider template would gain.
Every device has one finger.

Each run has its own folder, build/probes/sizing/CASE/CORNER/BENCH, with the kit's .spiceinit and
``set num_threads=1``, and ngspice runs with PDK=ihp-sg13g2. The probe prints ``name = value``
lines for each case and corner and a summary table, and it writes result.json in each run folder.
It exits with 1 when a case has a miss or a level failure and with 2 on a wrong case or corner.
An ngspice error line, a run that does not finish, a missing or garbled waveform file and an
input that does not switch stop it with an error. tests/test_sizing.py tests the measurements
on made-up waveforms (limits, worst picks in both orders, broken tables).

2. SERF adder
-------------

2.1 Check of the bench
~~~~~~~~~~~~~~~~~~~~~~

The earlier probe of the architecture's Cells section gave a worst delay of 834 ps at the
typical corner with all NMOS at 0.74 um and all PMOS at 1.12 um, and 554 ps with the three
inverters at NMOS 1.12 um and PMOS 0.74 um. This bench gives 832.2 ps (0.2% less) and 552.1 ps
(0.3% less) on the same arc, S_N falling on 011 to 111. In the skewed case that arc is no longer
the worst. CO_N rising on 101 to 001 takes 683.7 ps there, because the Cout inverter with the
narrow PMOS resolves the weak zero of CARRY (0.35 V, passed by the mux's PMOS) slowly. The earlier
figure matches the S_N arc, so that probe did not contain or did not report the CO_N arc.

2.2 Sweep
~~~~~~~~~

The sweep first sized the three inverters alike with NMOS and PMOS at 0.74, 0.90 and 1.12 um.
A search then changed one inverter at a time, trying for each the widths 0.42 to 1.12 um (NMOS)
and 0.74 to 1.50 um (PMOS) listed in the probe, until no single change lowered the EDP. That
search used the patterns bench alone and was not kept. Its steps, and two cases within the widths
that the template draws today, were run again with both benches by the command below. The
results are given in the following table, where MID, Sum and Cout give WN/WP in um, the delay
column names the output and transition of the worst delay, the levels give the lowest output
one and the highest output zero over both outputs, and the last column counts misses and level
failures at both corners.

The table is from ``taskset -c 4,5 benches/probes/sizing.py sweep fa28``, run on 2026-12-20 from
03:34 UTC in the working tree over commit 2696a07 (19 minutes on two cores).

.. list-table::
   :header-rows: 1

   * - MID
     - Sum
     - Cout
     - Delay typ (ps)
     - Delay slow (ps)
     - Energy typ (fJ)
     - Energy slow (fJ)
     - EDP (fJ ns)
     - Levels typ
     - Levels slow
     - I(VDD) typ (uA)
     - I(VDD) slow (uA)
     - Fails
   * - 0.74/0.74
     - 0.74/0.74
     - 0.74/0.74
     - 666 (S_N, 011 to 111)
     - 1336 (S_N, 011 to 111)
     - 2033
     - 1555
     - 2716
     - 1.199 V, 1.3 mV
     - 1.079 V, 1.5 mV
     - -0.012 to 0.836
     - -0.013 to 0.535
     - 0
   * - 0.74/0.90
     - 0.74/0.90
     - 0.74/0.90
     - 732 (S_N, 011 to 111)
     - 1475 (S_N, 011 to 111)
     - 2137
     - 1623
     - 3152
     - 1.199 V, 1.7 mV
     - 1.079 V, 2.1 mV
     - -0.012 to 1.096
     - -0.012 to 0.705
     - 0
   * - 0.74/1.12
     - 0.74/1.12
     - 0.74/1.12
     - 832 (S_N, 011 to 111)
     - 1686 (S_N, 011 to 111)
     - 2283
     - 1716
     - 3849
     - 1.199 V, 2.4 mV
     - 1.079 V, 2.9 mV
     - -0.012 to 1.483
     - -0.012 to 0.960
     - 0
   * - 0.90/0.74
     - 0.90/0.74
     - 0.90/0.74
     - 605 (S_N, 011 to 111)
     - 1198 (S_N, 011 to 111)
     - 2113
     - 1611
     - 2532
     - 1.199 V, 1.1 mV
     - 1.079 V, 1.3 mV
     - -0.012 to 0.875
     - -0.013 to 0.557
     - 0
   * - 0.90/0.90
     - 0.90/0.90
     - 0.90/0.90
     - 662 (S_N, 011 to 111)
     - 1316 (S_N, 011 to 111)
     - 2221
     - 1682
     - 2923
     - 1.199 V, 1.5 mV
     - 1.079 V, 1.7 mV
     - -0.012 to 1.143
     - -0.013 to 0.731
     - 0
   * - 0.90/1.12
     - 0.90/1.12
     - 0.90/1.12
     - 748 (S_N, 011 to 111)
     - 1494 (S_N, 011 to 111)
     - 2373
     - 1780
     - 3544
     - 1.199 V, 2.0 mV
     - 1.079 V, 2.4 mV
     - -0.012 to 1.540
     - -0.012 to 0.988
     - 0
   * - 1.12/0.74
     - 1.12/0.74
     - 1.12/0.74
     - 684 (CO_N, 101 to 001)
     - 1247 (CO_N, 111 to 001)
     - 2228
     - 1688
     - 2779
     - 1.198 V, 0.9 mV
     - 1.078 V, 1.1 mV
     - -0.013 to 0.928
     - -0.014 to 0.588
     - 0
   * - 1.12/0.90
     - 1.12/0.90
     - 1.12/0.90
     - 646 (S_N, 010 to 110)
     - 1189 (S_N, 010 to 110)
     - 2341
     - 1764
     - 2784
     - 1.198 V, 1.2 mV
     - 1.078 V, 1.4 mV
     - -0.013 to 1.209
     - -0.014 to 0.768
     - 0
   * - 1.12/1.12
     - 1.12/1.12
     - 1.12/1.12
     - 674 (S_N, 011 to 111)
     - 1325 (S_N, 011 to 111)
     - 2499
     - 1868
     - 3311
     - 1.199 V, 1.7 mV
     - 1.079 V, 1.9 mV
     - -0.013 to 1.621
     - -0.013 to 1.033
     - 0
   * - 0.90/0.74
     - 1.12/0.74
     - 0.90/0.74
     - 616 (S_N, 010 to 110)
     - 1135 (S_N, 010 to 110)
     - 2135
     - 1628
     - 2424
     - 1.199 V, 0.9 mV
     - 1.079 V, 1.1 mV
     - -0.012 to 0.915
     - -0.013 to 0.579
     - 0
   * - 0.90/0.74
     - 1.12/0.74
     - 0.55/0.74
     - 611 (S_N, 010 to 110)
     - 1129 (S_N, 010 to 110)
     - 2036
     - 1562
     - 2297
     - 1.199 V, 0.9 mV
     - 1.079 V, 1.1 mV
     - -0.012 to 0.915
     - -0.013 to 0.579
     - 0
   * - 0.55/0.74
     - 1.12/0.74
     - 0.55/0.74
     - 559 (CO_N, 000 to 011)
     - 1061 (CO_N, 000 to 011)
     - 1997
     - 1534
     - 2120
     - 1.199 V, 0.9 mV
     - 1.079 V, 1.0 mV
     - -0.011 to 0.895
     - -0.012 to 0.566
     - 0
   * - 0.55/0.74
     - 1.12/0.90
     - 0.55/0.74
     - 559 (CO_N, 000 to 011)
     - 1102 (S_N, 011 to 111)
     - 2030
     - 1555
     - 2237
     - 1.199 V, 1.2 mV
     - 1.079 V, 1.4 mV
     - -0.011 to 1.088
     - -0.011 to 0.688
     - 0
   * - 0.55/0.74
     - 1.12/0.74
     - 0.74/0.74
     - 546 (S_N, 010 to 110)
     - 1013 (S_N, 011 to 111)
     - 2051
     - 1571
     - 2078
     - 1.199 V, 0.9 mV
     - 1.079 V, 1.0 mV
     - -0.011 to 0.894
     - -0.012 to 0.566
     - 0
   * - 0.55/0.74
     - 1.12/0.74
     - 0.74/0.90
     - 546 (S_N, 010 to 110)
     - 1013 (S_N, 011 to 111)
     - 2088
     - 1595
     - 2115
     - 1.199 V, 0.9 mV
     - 1.079 V, 1.0 mV
     - -0.011 to 0.894
     - -0.012 to 0.566
     - 0
   * - 0.42/0.74
     - 1.12/0.74
     - 0.74/0.74
     - 581 (CO_N, 010 to 110)
     - 1120 (CO_N, 010 to 110)
     - 2038
     - 1561
     - 2282
     - 1.199 V, 0.9 mV
     - 1.079 V, 1.0 mV
     - -0.011 to 0.887
     - -0.011 to 0.561
     - 0
   * - 0.74/0.74
     - 1.12/0.74
     - 0.74/0.74
     - 586 (S_N, 010 to 110)
     - 1080 (S_N, 010 to 110)
     - 2071
     - 1585
     - 2238
     - 1.199 V, 0.9 mV
     - 1.079 V, 1.1 mV
     - -0.012 to 0.906
     - -0.013 to 0.573
     - 0
   * - 0.55/0.74
     - 0.96/0.74
     - 0.74/0.74
     - 558 (S_N, 011 to 111)
     - 1111 (S_N, 011 to 111)
     - 2035
     - 1558
     - 2261
     - 1.199 V, 1.0 mV
     - 1.079 V, 1.2 mV
     - -0.011 to 0.865
     - -0.012 to 0.550
     - 0
   * - 0.55/0.74
     - 0.96/0.74
     - 0.55/0.74
     - 559 (CO_N, 000 to 011)
     - 1110 (S_N, 011 to 111)
     - 1981
     - 1522
     - 2200
     - 1.199 V, 1.0 mV
     - 1.079 V, 1.2 mV
     - -0.011 to 0.865
     - -0.012 to 0.550
     - 0

Every case holds every output level at both corners, and no case misses an edge. The output
levels hardly depend on the inverter widths, since each restoring inverter pulls its output
to the rail as long as its input is clear of the switching point. The largest VDD current
grows with the PMOS width of the inverters that take a weak one. It flows at 111 entered from
101, where MID and SUM sit a threshold below VDD and the PMOS of their inverters conducts.

The three worst arcs pull in different directions. S_N falling on 011 or 101 to 111 needs a
strong NMOS in the Sum inverter, because SUM rises to a weak one. S_N rising on 010 or 100 to
110 waits for MID to rise to its weak one and is slowed by the load on MID, so the MID inverter
is best small. CO_N rising into 000 or 001 needs a Cout inverter whose switching point lies well
above the weak zero of CARRY, so its NMOS must not be wide. A PMOS wider than 0.74 um paid in no
inverter. It raises the switching point against the weak ones, loads the pass network and adds
static current, while the rising outputs that it speeds are not the worst arcs.

2.3 Chosen widths
~~~~~~~~~~~~~~~~~

The case with the least EDP that holds every level is MID 0.55/0.74, Sum 1.12/0.74 and
Cout 0.74/0.74, with 2078 fJ ns against 3849 fJ ns for the uniform widths. Its device widths
are given in the following table. The pass devices keep their widths (NMOS 0.74 um, PMOS
1.12 um).

.. list-table::
   :header-rows: 1

   * - Inverter
     - Device
     - Uniform W (um)
     - Chosen W (um)
   * - MID
     - XN3
     - 0.74
     - 0.55
   * - MID
     - XP3
     - 1.12
     - 0.74
   * - Sum
     - XN7
     - 0.74
     - 1.12
   * - Sum
     - XP7
     - 1.12
     - 0.74
   * - Cout
     - XN8
     - 0.74
     - 0.74
   * - Cout
     - XP8
     - 1.12
     - 0.74

XN7 at 1.12 um is wider than the 0.96 um NMOS that the template draws today (Cell generator,
section 1.2). Of the two cases with XN7 at 0.96 um, the one with the Cout inverter at 0.55/0.74
has the lower EDP, 2200 fJ ns against 2261 fJ ns, and holds every level (last row of the table
in section 2.2). It is the sizing of the schematic cells/oxa_fa18a_1/oxa_fa18a_1.spice since
commit 2696a07.

The figures of the chosen case at both corners are given in the following table, with the
transition of each worst value.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - Worst delay of S_N
     - 545.7 ps (rise, 010 to 110)
     - 1012.9 ps (fall, 011 to 111)
   * - Worst delay of CO_N
     - 540.0 ps (rise, 101 to 001)
     - 1001.9 ps (rise, 111 to 001)
   * - Cycle energy, cell
     - 1375 fJ
     - 1028 fJ
   * - Cycle energy, drivers
     - 677 fJ
     - 543 fJ
   * - Cycle energy, total
     - 2051 fJ
     - 1571 fJ
   * - Glitches
     - 4
     - 4
   * - S_N, lowest one
     - 1.200 V (101 to 110)
     - 1.080 V (010 to 110)
   * - S_N, highest zero
     - 0.9 mV (101 to 111)
     - 1.0 mV (101 to 111)
   * - CO_N, lowest one
     - 1.199 V (101 to 001)
     - 1.079 V (101 to 001)
   * - CO_N, highest zero
     - 0.4 mV (000 to 011)
     - 0.5 mV (000 to 011)
   * - MID, lowest one
     - 0.846 V (101 to 111)
     - 0.759 V (101 to 111)
   * - MID, highest zero
     - 0.0 mV (001 to 101)
     - 0.0 mV (001 to 101)
   * - SUM, lowest one
     - 0.810 V (101 to 111)
     - 0.720 V (101 to 111)
   * - SUM, highest zero
     - 1.0 mV (100 to 110)
     - 1.1 mV (100 to 110)
   * - CARRY, lowest one
     - 0.856 V (000 to 011)
     - 0.771 V (000 to 011)
   * - CARRY, highest zero
     - 346.3 mV (101 to 001)
     - 302.8 mV (101 to 001)
   * - I(VDD), largest
     - 0.894 uA (101 to 111)
     - 0.566 uA (101 to 111)
   * - I(VDD), least
     - -0.011 uA (000 to 111)
     - -0.012 uA (000 to 111)
   * - Input pin current, largest
     - -0.326 uA (100 to 110)
     - -0.213 uA (100 to 110)

The CO_N glitches are full swings. On 000 to 100, 001 to 100, 011 to 110 and 101 to 110 the
carry mux passes the new A before MID_N has changed, and CO_N falls to within 0.04 V of VSS
and rises again within the vector, at both corners. The glitch is a property of the carry mux
and was found in every case of the sweep. It costs energy in every bench and reaches the next
bit of a ripple chain.

3. Mirror adder
---------------

3.1 Schematic
~~~~~~~~~~~~~

cells/oxa_fa28_1/oxa_fa28_1.spice is the usual mirror adder with two output inverters, 28 devices
with one finger each and L 0.13 um. The carry stage gives CO_N, the sum stage gives S_N from A,
B, CI and CO_N, and the inverters give true S and CO. The carry stage and the three-device stacks
of the sum stage are the widest devices, at the widest NMOS (0.96 um) and PMOS (1.24 um) that the
template draws (Cell generator, section 1.2). The two-device branch of the sum stage and the
inverters are NMOS 0.74 um and PMOS 0.96 um. The widths are given in the following table.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - NMOS W (um)
     - PMOS W (um)
   * - Carry stage, CO_N
     - XN1 to XN5, XP1 to XP5
     - 0.96
     - 1.24
   * - Sum stage, A, B, CI in parallel and CO_N
     - XN6 to XN9, XP6 to XP9
     - 0.74
     - 0.96
   * - Sum stage, A, B and CI in series
     - XN10 to XN12, XP10 to XP12
     - 0.96
     - 1.24
   * - Output inverters, S and CO
     - XN13, XP13, XN14, XP14
     - 0.74
     - 0.96

The widths were narrowed to the template's limits so that the generator can draw the cell. The
wider schematic probed in section 2.2, with NMOS 1.12 um and PMOS 1.50 um in the carry stage and
the stacks and 0.74 and 1.12 um in the branch and the inverters, gave worst delays of 250.7 ps
(typical) and 400.1 ps (slow). A scratch probe of that schematic on 2026-12-20 (not kept) widened
the two-device branch to 1.12/1.50 um. The worst delay fell to 237 ps (typical) and 376 ps
(slow), but the EDP rose from 983 to 992 fJ ns, so the branch was kept narrower than the stacks.

3.2 Results
~~~~~~~~~~~

The mirror adder was run together with the SERF adder at the widths of its cell (MID 0.55/0.74,
Sum 0.96/0.74 and Cout 0.55/0.74, section 2.3). The figures below are from
``benches/probes/sizing.py fa28 fa18a:0.55/0.74,0.96/0.74,0.55/0.74 --corners tt,ss --jobs 2``,
run on 2026-12-20 from 08:00 UTC on the development machine in the working tree over commit
027434b (2 minutes, two ngspice runs at a time). The SERF adder's figures repeat the last row of
the table in section 2.2 to the precision given there.

The mirror adder has no miss and no level failure at either corner, and no output glitches. Its
figures are given in the following table beside those of the SERF adder.

.. list-table::
   :header-rows: 1

   * - Figure
     - oxa_fa28_1 typ
     - oxa_fa28_1 slow
     - oxa_fa18a_1 typ
     - oxa_fa18a_1 slow
   * - Worst delay
     - 250.0 ps (S rise, 110 to 010)
     - 397.5 ps (S rise, 110 to 010)
     - 559.2 ps (CO_N fall, 000 to 011)
     - 1110.3 ps (S_N fall, 011 to 111)
   * - Cycle energy, cell
     - 1250 fJ
     - 1008 fJ
     - 1318 fJ
     - 989 fJ
   * - Cycle energy, drivers
     - 975 fJ
     - 760 fJ
     - 663 fJ
     - 532 fJ
   * - Cycle energy, total
     - 2225 fJ
     - 1769 fJ
     - 1981 fJ
     - 1522 fJ
   * - Output lowest one
     - 1.200 V
     - 1.080 V
     - 1.199 V
     - 1.079 V
   * - Output highest zero
     - 0.0 mV
     - 0.0 mV
     - 1.0 mV
     - 1.2 mV
   * - I(VDD), largest
     - 0.013 uA (111 to 000)
     - 0.017 uA (111 to 000)
     - 0.865 uA (101 to 111)
     - 0.550 uA (101 to 111)
   * - Input pin current, largest
     - 0.011 uA (000 to 111)
     - 0.012 uA (000 to 111)
     - -0.326 uA (100 to 110)
     - -0.213 uA (100 to 110)
   * - Glitches
     - 0
     - 0
     - 4
     - 4
   * - EDP
     - 885 fJ ns
     - 
     - 2200 fJ ns
     - 

The mirror adder is 2.2 times faster than the SERF adder at the typical corner and 2.8 times at
the slow corner, and its EDP is 40% of the SERF adder's. Its cell draws about as much energy as
the SERF adder's, whose inverters conduct while MID, SUM or CARRY is weak (1250 against 1318 fJ
typical, 1008 against 989 fJ slow). Its drivers deliver 47% more at the typical corner, because
each input drives six to eight gates of up to 1.24 um. Its static current stays below 0.02 uA,
where the SERF adder draws up to 0.87 uA.

Against the wider schematic of section 3.1, the worst delay is 0.3% shorter at the typical corner
and 0.6% shorter at the slow corner, and the worst transition is now 110 to 010 (110 to 100
before). The cycle energy is 9% lower at both corners (2458 and 1950 fJ before), so the EDP falls
from 983 to 885 fJ ns.

4. Open points
--------------

- The chosen Sum inverter NMOS of the SERF adder (1.12 um) lies past the 0.96 um NMOS that the
  template draws today, so the schematic of oxa_fa18a_1 has the case with 0.96 um (section 2.3).
- The CO_N glitch of section 2.3 is not bounded by any rule.
- The figures are schematic figures. Diffusion areas are not given in the schematics, so the
  junction capacitance of the drawn cell is missing. Both adders now have a layout, but the probe
  has not been run on their extracted netlists.
