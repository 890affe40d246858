Sizing
======

The device widths of the SERF adder oxa_fa18a_1, of the pass-transistor adders oxa_fa9b_1 and
oxa_fa13a_1 and of the 28-transistor mirror adder oxa_fa28_1 are chosen by schematic probe. The probe, benches/probes/sizing.py, simulates the
hand-written schematic with the kit's models at both corners of the library. For each case it
gives the worst delay and the energy of six input patterns, and the output levels and supply
current after every input transition. The SERF, 9B and 13A adders keep their topology and the
widths of their pass devices, and only their inverters are swept: the MID inverter, the Sum and
Cout restoring inverters and, in 9B, the inner inverter of the G-XNOR. The single-height
XOR2 oxa_xor2_1 is sized by the same probe, and at its chosen widths it is 3.5 to 4.2 times
slower than the kit's sg13g2_xor2_1 for 20% less energy (section 7). The figures come from the
schematic without wiring, so they are starting points for the layout and not results of the
library.

The chosen SERF widths are NMOS 0.55 um and PMOS 0.74 um in the MID inverter, 1.12 and 0.74 um
in the Sum inverter and 0.74 and 0.74 um in the Cout inverter (section 2.3). They nearly halve
the energy-delay product of the uniform widths (all NMOS 0.74 um, all PMOS 1.12 um). The mirror
adder, at the widths that the template draws, is 2.2 times faster than the SERF adder at the
widths of its cell at the typical corner and 2.8 times at the slow corner, and it draws 12% more
energy at the typical corner (section 3.2).

The chosen inverters of 9B and 13A are narrow, NMOS 0.42 or 0.55 um and PMOS 0.74 um
(sections 4.3 and 5.3). Both adders are about 1.5 times slower than the SERF adder in its cell,
because their Sum node is weak at both levels, and 13A draws 9% less energy (section 5.4).
Section 6 gives the levels of the swapped 13A netlist of the lvs fault, whose SUM stops at
0.56 V in 111.

1. Probe
--------

1.1 Benches
~~~~~~~~~~~

Each case is run in two benches at each corner. The corners are those of Characterisation, section 1.1,
typ_1p20V_25C (tt models, 1.2 V, 25 C) and slow_1p08V_125C (ss models, 1.08 V, 125 C). Both
benches drive every input (A, B and CI of an adder, A and B of the XOR2) through the kit's
sg13g2_inv_1, whose supply is separate from the cell's VDD and set to the same voltage, and each
driver's input is an ideal ramp of 50 ps. The settings of the two benches are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Item
     - Patterns bench
     - Levels bench
   * - Input sequence
     - the patterns of section 1.2 (six for an adder, two for the XOR2), each played four times
     - 57 vectors (13 for the XOR2) that enter every vector from each of the others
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
     - one for each pattern, each with its own VDD and driver supply
     - one, with a 0 V source in each input to read the pin current

The 57-vector sequence is the one of the levels probe benches/probes/fa18a_levels.sp. The
13-vector sequence of the XOR2 is 00 01 00 10 00 11 01 10 01 11 10 11 00 (A B).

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

The XOR2 has four input vectors (A B) and 12 transitions. Its two patterns are built in the same
way and make each transition exactly once in every cycle of 12 vectors, or 48 ns. They are given
in the following table.

.. list-table::
   :header-rows: 1

   * - Pattern
     - Vectors (A B)
     - Length
   * - 1
     - 00 01 11 10 00 11
     - 6
   * - 2
     - 00 10 01 10 11 01
     - 6

1.3 Delay and energy
~~~~~~~~~~~~~~~~~~~~

Delays are taken in the second cycle of each pattern. The reference of a transition is the 50%
point of the last input pin that switches, read at the cell's pin after its driver. Each output
whose logic value changes is timed to its last crossing of 50% in the direction of the change
within the vector. An output that does not cross, or that ends the vector on the wrong side of
50%, is a miss and fails the case. The worst delay is the largest over the outputs and the
patterns. An output that crosses 50% on a transition that leaves its value unchanged is counted
as a glitch and reported, but it does not fail the case.

The cycle energy is the energy of one cycle of all the patterns. For each pattern the energy
drawn from the cell's VDD and from the drivers' supply between the start of the second and the
end of the fourth cycle is divided by three, and the results of all the patterns are added. The
charge of each source is integrated by the simulator with an XSPICE integrator on its current,
as in the characteriser.

1.4 Levels and static current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The levels bench reads every output and the inner nets 20 ns after each vector is entered,
just before the next input edge. The inner nets are MID, SUM and CARRY of the SERF, 9B and 13A
adders, D of the 9B adder (the output of its G-XNOR's inner inverter), the stage outputs S_N
and CO_N of the mirror adder, and XN and D of the XOR2. For each net the probe gives the lowest
level of a one and the highest level of a zero over the 56 transitions (12 for the XOR2), each
with its transition. Every
output must lie within 5% of its rail on every transition at both corners, at least 0.95 VDD for
a one and at most 0.05 VDD for a zero. The inner nets are reported and not gated, because MID,
SUM and CARRY of the pass-transistor adders and XN of the XOR2 are weak by design. The VDD
current and the sum of the currents that the drivers deliver into the input pins are read at
the same point. A negative VDD
current flows back into the supply.

1.5 Figure of merit
~~~~~~~~~~~~~~~~~~~

Cases are compared by their energy-delay product (EDP), the worst delay at the slow corner times
the cycle energy at the typical corner, with the energy of the cell and of the drivers together.
It is given in fJ ns. A case can be chosen only if it has no miss and no level failure at either
corner. The cycle of the XOR2 holds 12 transitions against 56 for an adder, so its EDP is
compared only with that of other two-input cells.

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

The probe is run as ``benches/probes/sizing.py CASE ... [--corners tt,ss] [--jobs 2]``. The
case forms are given in the following table, with widths in um.

.. list-table::
   :header-rows: 1

   * - Case
     - Cell
     - Meaning
   * - ``fa28``
     - oxa_fa28_1
     - the schematic as it is
   * - ``CELL:WN/WP``
     - ``fa18a``, ``fa9b`` or ``fa13a``
     - the MID, Sum and Cout inverters alike
   * - ``CELL:WN/WP,WN/WP,WN/WP``
     - ``fa18a``, ``fa9b`` or ``fa13a``
     - the MID, Sum and Cout inverters in that order
   * - ``fa9b:WN/WP,WN/WP,WN/WP,WN/WP``
     - oxa_fa9b_1
     - the MID, Sum and Cout inverters and the G-XNOR's inner inverter
   * - ``fa13a-swapped``
     - the swapped 13A netlist of the lvs fault
     - the netlist as it is, levels bench only (section 6)
   * - ``xor2:WN/WP,WN/WP,WN/WP``
     - oxa_xor2_1
     - the inner inverter, the pass devices and the restoring inverter in that order (one pair
       sizes all three alike)
   * - ``sg13g2_xor2_1``
     - the kit's sg13g2_xor2_1
     - the kit's netlist as it is
   * - ``sweep``, ``sweep9b``, ``sweep13a``, ``sweepxor2``
     - oxa_fa18a_1, oxa_fa9b_1, oxa_fa13a_1, oxa_xor2_1
     - the cases of sections 2.2, 4.2, 5.2 and 7.2 (``sweepxor2`` with ``sg13g2_xor2_1``)

A 9B case with one or three pairs leaves the G-XNOR's inner inverter at NMOS 0.74 um and PMOS
1.12 um, whatever the schematic holds, so that every case names all of its widths. The devices
of each inverter are given in the following table. The probe refuses a schematic in which one of
them is missing or has no single width.

.. list-table::
   :header-rows: 1

   * - Cell
     - MID inverter
     - Sum inverter
     - Cout inverter
     - G-XNOR inverter
   * - oxa_fa18a_1
     - XN3, XP3
     - XN7, XP7
     - XN8, XP8
     - 
   * - oxa_fa9b_1
     - XN3, XP3
     - XN7, XP7
     - XN8, XP8
     - XN4, XP4
   * - oxa_fa13a_1
     - XN3, XP3 (module 2's inner inverter)
     - XN6, XP6
     - XN7, XP7
     - 

The six devices of the XOR2 are sized as three pairs, the inner inverter (XN1, XP1), the pass
devices (XN2, XP2) and the restoring inverter (XN3, XP3), so every XOR2 case names all six
widths. Its schematic is the cell's, cells/oxa_xor2_1/oxa_xor2_1.spice (section 7.1), and
the kit's cell is read from the kit's cell netlist with its own port order.

Adder widths must lie between 0.42 and 1.12 um for NMOS and between 0.74 and 1.50 um for PMOS.
This range reaches past the widths that the template draws (0.96 um NMOS and 1.24 um PMOS, Cell
generator, section 1.2), so that the probe can show what a wider template would gain. XOR2
widths must lie between 0.15 and 0.96 um for NMOS and between 0.15 and 1.24 um for PMOS, the
widths that the generator draws in single height. Every width must lie on the 5 nm grid. Every
device has one finger, and the other devices keep the widths of the schematic.

Each run has its own folder, build/probes/sizing/CASE/CORNER/BENCH, with the kit's .spiceinit and
``set num_threads=1``, and ngspice runs with PDK=ihp-sg13g2. The probe prints ``name = value``
lines for each case and corner and a summary table, and it writes result.json in each run folder.
It exits with 1 when a case has a miss or a level failure and with 2 on a wrong case or corner.
The levels of ``fa13a-swapped`` do not count towards the exit code. An ngspice error line, a run
that does not finish, a missing or garbled waveform file and an input that does not switch stop
it with an error. tests/test_sizing.py tests the measurements on made-up waveforms (limits, worst
picks in both orders, broken tables) and the case forms and inverter maps of every cell,
including the XOR2's patterns, width limits, grid, ports and figure of merit.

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

4. 9B adder
-----------

4.1 Schematic
~~~~~~~~~~~~~

cells/oxa_fa9b_1/oxa_fa9b_1.spice is adder 9B of the ten-transistor adder paper ("Design and
Analysis of Low-Power 10-Transistor Full Adders Using Novel XOR-XNOR Gates", section III.B and
Table I), with an inverter on MID whose output MID_N gates the carry mux and with a restoring
inverter on each output, 16 devices with one finger each and L 0.13 um. A SER XNOR gives
MID = A xnor B. Module 2 is a G-XNOR with IN1 = CI and IN2 = MID. Its inner inverter (XN4, XP4)
drives D from MID and returns its NMOS source to CI, XN5 passes MID to SUM while CI is 1, and XP5
passes D to SUM while CI is 0. The carry mux passes CI (XN6) or A (XP6) to CARRY, and the
restoring inverters give S_N and CO_N. The widths are given in the following table.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - NMOS W (um)
     - PMOS W (um)
   * - SER XNOR, MID
     - XN1, XN2, XP1, XP2
     - 0.74
     - 1.12
   * - MID inverter, MID_N
     - XN3, XP3
     - 0.42
     - 0.74
   * - G-XNOR inner inverter, D
     - XN4, XP4
     - 0.55
     - 0.74
   * - G-XNOR pass devices, SUM
     - XN5, XP5
     - 0.74
     - 1.12
   * - Carry mux, CARRY
     - XN6, XP6
     - 0.74
     - 1.12
   * - Sum inverter, S_N
     - XN7, XP7
     - 0.55
     - 0.74
   * - Cout inverter, CO_N
     - XN8, XP8
     - 0.42
     - 0.74

The pass devices keep NMOS 0.74 um and PMOS 1.12 um and were not probed. The G-XNOR's inner
inverter is sized as a fourth inverter because it is a driver and not a pass device. It drives
SUM through XP5 on every vector with CI = 0, and its NMOS draws static current through CI while
MID is weak (Design review, R6), so its width sets both Sum arcs and the input pin current.

4.2 Sweep
~~~~~~~~~

The sweep followed section 2.2. Round 1 sized the MID, Sum and Cout inverters alike, with NMOS
at 0.55, 0.74 and 0.96 um and PMOS at 0.74, 0.96 and 1.24 um and the G-XNOR's inner inverter at
0.74/1.12 um, and then ran the widths of oxa_fa18a_1. Each later round moved one device of one
inverter by one step of 0.42, 0.55, 0.74 and 0.96 um (NMOS) or 0.74, 0.96 and 1.24 um (PMOS),
starting from the case of least EDP so far. The search ended at round 7, where no case lowered
the EDP. Every step lies within the widths that the template draws. The rounds were run one at
a time with the probe of commit 6f8b469, and every case was then run again with both benches by
the command below. One case of round 2 (Sum 0.55/0.96) did not finish in the round run, because
its waveform table repeated the time of its last step at 8 digits. It was first measured by the
command below, after the probe was changed to write 15 digits. Its EDP (4145 fJ ns) lies above
the least of round 2, so the search would have taken the same steps with it.

The table is from ``taskset -c 2-5 benches/probes/sizing.py sweep9b sweep13a fa13a-swapped
--jobs 4``, run on 2026-12-20 from 12:20 UTC in the working tree over commit 2ee8875 (46 minutes
on four cores of a machine shared with other jobs). The 13A cases of section 5.2 and the swapped
case of section 6 come from the same run. The results are given in the following table, where
MID, Sum, Cout and G-XNOR give WN/WP in um, delays are in ps, energies in fJ and the EDP in
fJ ns. The worst arcs name the output and transition of the worst delay at each corner, and the
last column counts misses and level failures at both corners.

=====  =========  =========  =========  =========  =========  ==========  ==========  ===========  ====  ==============================  =====
Round  MID        Sum        Cout       G-XNOR     Delay typ  Delay slow  Energy typ  Energy slow  EDP   Worst arcs, typ and slow        Fails
=====  =========  =========  =========  =========  =========  ==========  ==========  ===========  ====  ==============================  =====
1      0.55/0.74  0.55/0.74  0.55/0.74  0.74/1.12  903        1682        2119        1595         3563  S_N 010 to 110, S_N 010 to 110  0
1      0.55/0.96  0.55/0.96  0.55/0.96  0.74/1.12  941        1937        2269        1689         4395  S_N 011 to 111, S_N 011 to 111  0
1      0.55/1.24  0.55/1.24  0.55/1.24  0.74/1.12  1121       2323        2469        1809         5734  S_N 011 to 111, S_N 011 to 111  0
1      0.74/0.74  0.74/0.74  0.74/0.74  0.74/1.12  1014       1879        2277        1701         4277  S_N 010 to 110, S_N 010 to 110  0
1      0.74/0.96  0.74/0.96  0.74/0.96  0.74/1.12  943        1752        2437        1804         4270  S_N 010 to 110, S_N 010 to 110  0
1      0.74/1.24  0.74/1.24  0.74/1.24  0.74/1.12  928        1880        2648        1937         4979  S_N 011 to 111, S_N 011 to 111  0
1      0.96/0.74  0.96/0.74  0.96/0.74  0.74/1.12  1148       2119        2473        1826         5239  S_N 010 to 110, S_N 010 to 110  0
1      0.96/0.96  0.96/0.96  0.96/0.96  0.74/1.12  1067       1977        2644        1940         5226  S_N 010 to 110, S_N 010 to 110  0
1      0.96/1.24  0.96/1.24  0.96/1.24  0.74/1.12  1013       1882        2869        2085         5398  S_N 010 to 110, S_N 010 to 110  0
1      0.55/0.74  0.96/0.74  0.55/0.74  0.74/1.12  1072       1985        2302        1710         4570  S_N 010 to 110, S_N 010 to 110  0
2      0.42/0.74  0.55/0.74  0.55/0.74  0.74/1.12  880        1649        2104        1584         3470  S_N 010 to 110, S_N 011 to 111  0
2      0.74/0.74  0.55/0.74  0.55/0.74  0.74/1.12  939        1743        2141        1611         3733  S_N 010 to 110, S_N 010 to 110  0
2      0.55/0.96  0.55/0.74  0.55/0.74  0.74/1.12  909        1694        2171        1628         3676  S_N 010 to 110, S_N 011 to 111  0
2      0.55/0.74  0.42/0.74  0.55/0.74  0.74/1.12  972        2032        2067        1559         4200  S_N 011 to 111, S_N 011 to 111  0
2      0.55/0.74  0.74/0.74  0.55/0.74  0.74/1.12  977        1814        2200        1648         3990  S_N 010 to 110, S_N 010 to 110  0
2      0.55/0.74  0.55/0.96  0.55/0.74  0.74/1.12  928        1910        2170        1625         4145  S_N 011 to 111, S_N 011 to 111  0
2      0.55/0.74  0.55/0.74  0.42/0.74  0.74/1.12  903        1681        2083        1569         3501  S_N 010 to 110, S_N 010 to 110  0
2      0.55/0.74  0.55/0.74  0.74/0.74  0.74/1.12  904        1682        2173        1631         3656  S_N 010 to 110, S_N 010 to 110  0
2      0.55/0.74  0.55/0.74  0.55/0.96  0.74/1.12  904        1682        2166        1626         3644  S_N 010 to 110, S_N 010 to 110  0
2      0.55/0.74  0.55/0.74  0.55/0.74  0.55/1.12  1000       1879        2097        1578         3940  S_N 010 to 110, S_N 010 to 110  0
2      0.55/0.74  0.55/0.74  0.55/0.74  0.96/1.12  843        1681        2145        1615         3606  S_N 010 to 110, S_N 011 to 111  0
2      0.55/0.74  0.55/0.74  0.55/0.74  0.74/0.96  864        1668        2082        1569         3473  S_N 010 to 110, S_N 011 to 111  0
2      0.55/0.74  0.55/0.74  0.55/0.74  0.74/1.24  934        1734        2147        1614         3723  S_N 010 to 110, S_N 010 to 110  0
3      0.42/0.96  0.55/0.74  0.55/0.74  0.74/1.12  887        1662        2156        1616         3583  S_N 010 to 110, S_N 011 to 111  0
3      0.42/0.74  0.42/0.74  0.55/0.74  0.74/1.12  959        2009        2053        1548         4125  S_N 011 to 111, S_N 011 to 111  0
3      0.42/0.74  0.74/0.74  0.55/0.74  0.74/1.12  954        1773        2186        1637         3874  S_N 010 to 110, S_N 010 to 110  0
3      0.42/0.74  0.55/0.96  0.55/0.74  0.74/1.12  915        1888        2156        1615         4070  S_N 011 to 111, S_N 011 to 111  0
3      0.42/0.74  0.55/0.74  0.42/0.74  0.74/1.12  880        1649        2068        1559         3409  S_N 010 to 110, S_N 011 to 111  0
3      0.42/0.74  0.55/0.74  0.74/0.74  0.74/1.12  880        1650        2159        1621         3561  S_N 010 to 110, S_N 011 to 111  0
3      0.42/0.74  0.55/0.74  0.55/0.96  0.74/1.12  880        1649        2151        1616         3549  S_N 010 to 110, S_N 011 to 111  0
3      0.42/0.74  0.55/0.74  0.55/0.74  0.55/1.12  968        1820        2082        1567         3790  S_N 010 to 110, S_N 010 to 110  0
3      0.42/0.74  0.55/0.74  0.55/0.74  0.96/1.12  828        1656        2131        1604         3528  S_N 010 to 110, S_N 011 to 111  0
3      0.42/0.74  0.55/0.74  0.55/0.74  0.74/0.96  845        1643        2068        1559         3397  S_N 010 to 110, S_N 011 to 111  0
3      0.42/0.74  0.55/0.74  0.55/0.74  0.74/1.24  909        1690        2132        1603         3602  S_N 010 to 110, S_N 010 to 110  0
4      0.42/0.96  0.55/0.74  0.55/0.74  0.74/0.96  851        1656        2117        1590         3507  S_N 010 to 110, S_N 011 to 111  0
4      0.42/0.74  0.42/0.74  0.55/0.74  0.74/0.96  955        2002        2018        1524         4041  S_N 011 to 111, S_N 011 to 111  0
4      0.42/0.74  0.74/0.74  0.55/0.74  0.74/0.96  916        1708        2146        1609         3665  S_N 010 to 110, S_N 010 to 110  0
4      0.42/0.74  0.55/0.96  0.55/0.74  0.74/0.96  911        1881        2120        1589         3987  S_N 011 to 111, S_N 011 to 111  0
4      0.42/0.74  0.55/0.74  0.42/0.74  0.74/0.96  845        1643        2031        1533         3337  S_N 010 to 110, S_N 011 to 111  0
4      0.42/0.74  0.55/0.74  0.74/0.74  0.74/0.96  845        1644        2122        1595         3489  S_N 010 to 110, S_N 011 to 111  0
4      0.42/0.74  0.55/0.74  0.55/0.96  0.74/0.96  845        1644        2114        1590         3475  S_N 010 to 110, S_N 011 to 111  0
4      0.42/0.74  0.55/0.74  0.55/0.74  0.55/0.96  922        1739        2044        1541         3556  S_N 010 to 110, S_N 010 to 110  0
4      0.42/0.74  0.55/0.74  0.55/0.74  0.96/0.96  805        1650        2094        1578         3455  S_N 011 to 111, S_N 011 to 111  0
4      0.42/0.74  0.55/0.74  0.55/0.74  0.74/0.74  800        1635        2018        1524         3300  S_N 010 to 110, S_N 011 to 111  0
5      0.55/0.74  0.55/0.74  0.55/0.74  0.74/0.74  815        1660        2032        1534         3373  S_N 010 to 110, S_N 011 to 111  0
5      0.42/0.96  0.55/0.74  0.55/0.74  0.74/0.74  806        1649        2065        1554         3405  S_N 010 to 110, S_N 011 to 111  0
5      0.42/0.74  0.42/0.74  0.55/0.74  0.74/0.74  950        1993        1971        1492         3928  S_N 011 to 111, S_N 011 to 111  0
5      0.42/0.74  0.74/0.74  0.55/0.74  0.74/0.74  869        1626        2091        1571         3399  S_N 010 to 110, S_N 010 to 110  0
5      0.42/0.74  0.55/0.96  0.55/0.74  0.74/0.74  906        1872        2070        1555         3876  S_N 011 to 111, S_N 011 to 111  0
5      0.42/0.74  0.55/0.74  0.42/0.74  0.74/0.74  800        1635        1981        1498         3240  S_N 010 to 110, S_N 011 to 111  0
5      0.42/0.74  0.55/0.74  0.74/0.74  0.74/0.74  800        1636        2072        1561         3391  S_N 010 to 110, S_N 011 to 111  0
5      0.42/0.74  0.55/0.74  0.55/0.96  0.74/0.74  800        1636        2064        1555         3377  S_N 010 to 110, S_N 011 to 111  0
5      0.42/0.74  0.55/0.74  0.55/0.74  0.55/0.74  864        1636        1995        1506         3263  S_N 010 to 110, S_N 010 to 110  0
5      0.42/0.74  0.55/0.74  0.55/0.74  0.96/0.74  800        1642        2044        1543         3356  S_N 011 to 111, S_N 011 to 111  0
6      0.55/0.74  0.55/0.74  0.42/0.74  0.74/0.74  815        1660        1995        1509         3312  S_N 010 to 110, S_N 011 to 111  0
6      0.42/0.96  0.55/0.74  0.42/0.74  0.74/0.74  806        1648        2029        1528         3344  S_N 010 to 110, S_N 011 to 111  0
6      0.42/0.74  0.42/0.74  0.42/0.74  0.74/0.74  949        1992        1935        1467         3855  S_N 011 to 111, S_N 011 to 111  0
6      0.42/0.74  0.74/0.74  0.42/0.74  0.74/0.74  869        1626        2055        1545         3341  S_N 010 to 110, S_N 010 to 110  0
6      0.42/0.74  0.55/0.96  0.42/0.74  0.74/0.74  906        1872        2034        1529         3807  S_N 011 to 111, S_N 011 to 111  0
6      0.42/0.74  0.55/0.74  0.42/0.96  0.74/0.74  800        1636        2026        1527         3313  S_N 010 to 110, S_N 011 to 111  0
6      0.42/0.74  0.55/0.74  0.42/0.74  0.55/0.74  864        1636        1958        1481         3203  S_N 010 to 110, S_N 010 to 110  0
6      0.42/0.74  0.55/0.74  0.42/0.74  0.96/0.74  800        1642        2007        1518         3296  S_N 011 to 111, S_N 011 to 111  0
7      0.55/0.74  0.55/0.74  0.42/0.74  0.55/0.74  886        1677        1972        1491         3308  S_N 010 to 110, S_N 010 to 110  0
7      0.42/0.96  0.55/0.74  0.42/0.74  0.55/0.74  871        1648        2006        1511         3306  S_N 010 to 110, S_N 010 to 110  0
7      0.42/0.74  0.42/0.74  0.42/0.74  0.55/0.74  946        1985        1913        1450         3796  S_N 011 to 111, S_N 011 to 111  0
7      0.42/0.74  0.74/0.74  0.42/0.74  0.55/0.74  936        1766        2030        1527         3586  S_N 010 to 110, S_N 010 to 110  0
7      0.42/0.74  0.55/0.96  0.42/0.74  0.55/0.74  903        1865        2010        1511         3750  S_N 011 to 111, S_N 011 to 111  0
7      0.42/0.74  0.55/0.74  0.42/0.96  0.55/0.74  864        1636        2003        1510         3275  S_N 010 to 110, S_N 010 to 110  0
7      0.42/0.74  0.55/0.74  0.42/0.74  0.42/0.74  942        1804        1942        1468         3504  S_N 010 to 110, S_N 010 to 110  0
7      0.42/0.74  0.55/0.74  0.42/0.74  0.55/0.96  922        1739        2008        1516         3492  S_N 010 to 110, S_N 010 to 110  0
=====  =========  =========  =========  =========  =========  ==========  ==========  ===========  ====  ==============================  =====

Every case holds every output level at both corners, and no case misses an edge. The worst
delay is always an S_N arc, S_N rising on 010 to 110 or falling on 011 to 111, because SUM is
weak at both levels. On 010 to 110 SUM falls to 0.35 V through XP5 after MID has risen to its
weak one, and on 011 to 111 it rises behind MID to about 0.82 V through XN5. The switching point
of the Sum inverter must lie between these two levels. NMOS 0.55 um with PMOS 0.74 um balances
the two arcs. A wider NMOS or PMOS slows one of them, and a narrower NMOS (0.42 um) slows S_N
falling on 011 to 111 to 2.0 ns at the slow corner.

The MID inverter only gates the carry mux, and CO_N is never the worst arc, so the MID and Cout
inverters go to the least NMOS width of the probe. The narrower MID inverter also loads MID
less, which shortened both S_N arcs (880 against 903 ps typical). Three of the six steps of the
search were made on the G-XNOR's inner inverter. Narrowing its PMOS from 1.12 to 0.74 um in two
steps, which loads MID less, shortened the worst delay from 880 to 800 ps (typical) and from
1649 to 1635 ps (slow) and lowered the typical energy from 2104 to 2018 fJ. After the Cout step,
its NMOS at 0.55 um lowered the energy from 1981 to 1958 fJ, while the typical worst delay grew
from 800 to 864 ps. The EDP takes the slow delay alone, so this step counts as a gain. As for
the SERF adder, a PMOS wider than 0.74 um paid in no inverter.

4.3 Chosen widths
~~~~~~~~~~~~~~~~~

The case with the least EDP is MID 0.42/0.74, Sum 0.55/0.74, Cout 0.42/0.74 and G-XNOR
0.55/0.74, with 3203 fJ ns against 3563 fJ ns for the three inverters alike at 0.55/0.74 and
4570 fJ ns for the widths of oxa_fa18a_1. It holds every level at both corners and lies within
the widths that the template draws. These are the widths of the schematic in section 4.1. The
figures of the chosen case at both corners are given in the following table, with the
transition of each worst value.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - Worst delay of S_N
     - 863.8 ps (rise, 010 to 110)
     - 1635.7 ps (rise, 010 to 110)
   * - Worst delay of CO_N
     - 647.2 ps (fall, 000 to 011)
     - 1254.2 ps (fall, 000 to 011)
   * - Cycle energy, cell
     - 1340 fJ
     - 982 fJ
   * - Cycle energy, drivers
     - 619 fJ
     - 499 fJ
   * - Cycle energy, total
     - 1958 fJ
     - 1481 fJ
   * - Glitches
     - 4
     - 4
   * - S_N, lowest one
     - 1.199 V (010 to 110)
     - 1.079 V (010 to 110)
   * - S_N, highest zero
     - 1.8 mV (101 to 111)
     - 2.1 mV (101 to 111)
   * - CO_N, lowest one
     - 1.200 V (101 to 001)
     - 1.080 V (101 to 001)
   * - CO_N, highest zero
     - 0.7 mV (000 to 011)
     - 0.8 mV (000 to 011)
   * - MID, lowest one
     - 0.847 V (101 to 111)
     - 0.760 V (101 to 111)
   * - MID, highest zero
     - 0.0 mV (001 to 101)
     - 0.0 mV (001 to 101)
   * - SUM, lowest one
     - 0.815 V (101 to 111)
     - 0.725 V (101 to 111)
   * - SUM, highest zero
     - 0.345 V (010 to 110)
     - 0.301 V (010 to 110)
   * - CARRY, lowest one
     - 0.860 V (000 to 011)
     - 0.775 V (000 to 011)
   * - CARRY, highest zero
     - 0.342 V (101 to 001)
     - 0.297 V (101 to 001)
   * - D, lowest one
     - 0.864 V (110 to 001)
     - 0.779 V (110 to 001)
   * - D, highest zero
     - 0.7 mV (100 to 110)
     - 0.8 mV (100 to 110)
   * - I(VDD), largest
     - 0.824 uA (101 to 111)
     - 0.526 uA (101 to 111)
   * - I(VDD), least
     - 0.000 uA (001 to 010)
     - 0.001 uA (111 to 010)
   * - Input pin current, largest
     - -0.187 uA (100 to 110)
     - -0.124 uA (100 to 110)

The four CO_N glitches are those of the SERF adder (section 2.3), on 000 to 100, 001 to 100,
011 to 110 and 101 to 110. The input pin current is the current that the G-XNOR's inner inverter
draws through CI while MID is weak (Design review, R6). It flows at 110 through XP4 and XN4, and
it is 0.19 uA at the typical corner against 0.33 uA with XP4 at 1.12 um and the other inverters
as chosen (round 3).

5. 13A adder
------------

5.1 Schematic
~~~~~~~~~~~~~

cells/oxa_fa13a_1/oxa_fa13a_1.spice is adder 13A of the same paper, with MID_N for the carry mux
taken from module 2's inner inverter and with a restoring inverter on each output, 14 devices
with one finger each and L 0.13 um. A SER XNOR gives MID = A xnor B. Module 2 is an INV XNOR
with IN1 = CI and IN2 = MID. Its inner inverter (XN3, XP3) gives MID_N, XN4 passes MID to SUM
while CI is 1, and XP4 passes MID_N to SUM while CI is 0. The carry mux passes CI (XN5) or A
(XP5) to CARRY, and the restoring inverters give S_N and CO_N. The widths are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - NMOS W (um)
     - PMOS W (um)
   * - SER XNOR, MID
     - XN1, XN2, XP1, XP2
     - 0.74
     - 1.12
   * - INV XNOR inner inverter, MID_N
     - XN3, XP3
     - 0.55
     - 0.74
   * - INV XNOR pass devices, SUM
     - XN4, XP4
     - 0.74
     - 1.12
   * - Carry mux, CARRY
     - XN5, XP5
     - 0.74
     - 1.12
   * - Sum inverter, S_N
     - XN6, XP6
     - 0.55
     - 0.74
   * - Cout inverter, CO_N
     - XN7, XP7
     - 0.42
     - 0.74

The pass devices keep NMOS 0.74 um and PMOS 1.12 um and were not probed. The inner inverter
plays the part of the MID inverter of the other adders, and it also drives SUM through XP4.

5.2 Sweep
~~~~~~~~~

The sweep of the 13A adder took the steps of section 4.2 with three inverters. The search ended
at round 3, where no case lowered the EDP. The table is from the run of section 4.2, with the
same columns.

=====  =========  =========  =========  =========  ==========  ==========  ===========  ====  ==============================  =====
Round  MID        Sum        Cout       Delay typ  Delay slow  Energy typ  Energy slow  EDP   Worst arcs, typ and slow        Fails
=====  =========  =========  =========  =========  ==========  ==========  ===========  ====  ==============================  =====
1      0.55/0.74  0.55/0.74  0.55/0.74  841        1616        1835        1395         2966  S_N 010 to 110, S_N 011 to 111  0
1      0.55/0.96  0.55/0.96  0.55/0.96  906        1875        1993        1497         3735  S_N 011 to 111, S_N 011 to 111  0
1      0.55/1.24  0.55/1.24  0.55/1.24  1084       2254        2204        1628         4967  S_N 011 to 111, S_N 011 to 111  0
1      0.74/0.74  0.74/0.74  0.74/0.74  836        1585        1974        1488         3128  S_N 010 to 110, S_N 010 to 110  0
1      0.74/0.96  0.74/0.96  0.74/0.96  785        1539        2144        1600         3300  S_N 010 to 110, S_N 011 to 111  0
1      0.74/1.24  0.74/1.24  0.74/1.24  897        1825        2368        1745         4322  S_N 011 to 111, S_N 011 to 111  0
1      0.96/0.74  0.96/0.74  0.96/0.74  867        1638        2147        1598         3517  S_N 010 to 110, S_N 010 to 110  0
1      0.96/0.96  0.96/0.96  0.96/0.96  799        1517        2331        1723         3537  S_N 010 to 110, S_N 010 to 110  0
1      0.96/1.24  0.96/1.24  0.96/1.24  776        1548        2571        1882         3981  S_N 011 to 111, S_N 011 to 111  0
1      0.55/0.74  0.96/0.74  0.55/0.74  988        1878        1984        1488         3727  S_N 010 to 110, S_N 010 to 110  0
2      0.42/0.74  0.55/0.74  0.55/0.74  915        1760        1822        1385         3207  S_N 010 to 110, S_N 010 to 110  0
2      0.74/0.74  0.55/0.74  0.55/0.74  802        1642        1855        1410         3046  S_N 011 to 111, S_N 011 to 111  0
2      0.55/0.96  0.55/0.74  0.55/0.74  875        1669        1893        1434         3158  S_N 010 to 110, S_N 010 to 110  0
2      0.55/0.74  0.42/0.74  0.55/0.74  934        1962        1794        1367         3518  S_N 011 to 111, S_N 011 to 111  0
2      0.55/0.74  0.74/0.74  0.55/0.74  905        1723        1901        1438         3276  S_N 010 to 110, S_N 010 to 110  0
2      0.55/0.74  0.55/0.96  0.55/0.74  894        1848        1889        1427         3491  S_N 011 to 111, S_N 011 to 111  0
2      0.55/0.74  0.55/0.74  0.42/0.74  841        1616        1800        1370         2908  S_N 010 to 110, S_N 011 to 111  0
2      0.55/0.74  0.55/0.74  0.74/0.74  840        1617        1889        1431         3054  S_N 010 to 110, S_N 011 to 111  0
2      0.55/0.74  0.55/0.74  0.55/0.96  840        1617        1881        1426         3042  S_N 010 to 110, S_N 011 to 111  0
3      0.42/0.74  0.55/0.74  0.42/0.74  915        1761        1787        1361         3146  S_N 010 to 110, S_N 010 to 110  0
3      0.74/0.74  0.55/0.74  0.42/0.74  801        1642        1820        1385         2987  S_N 011 to 111, S_N 011 to 111  0
3      0.55/0.96  0.55/0.74  0.42/0.74  875        1669        1857        1410         3101  S_N 010 to 110, S_N 010 to 110  0
3      0.55/0.74  0.42/0.74  0.42/0.74  934        1961        1758        1342         3448  S_N 011 to 111, S_N 011 to 111  0
3      0.55/0.74  0.74/0.74  0.42/0.74  905        1724        1866        1413         3216  S_N 010 to 110, S_N 010 to 110  0
3      0.55/0.74  0.55/0.96  0.42/0.74  893        1847        1854        1403         3425  S_N 011 to 111, S_N 011 to 111  0
3      0.55/0.74  0.55/0.74  0.42/0.96  840        1617        1844        1399         2980  S_N 010 to 110, S_N 011 to 111  0
=====  =========  =========  =========  =========  ==========  ==========  ===========  ====  ==============================  =====

Every case holds every output level at both corners, and no case misses an edge. The worst arcs
are those of the 9B adder, with XP4 passing MID_N to SUM on 010 to 110 and XN4 passing MID to
SUM on 011 to 111. The inner inverter is on both arcs. A wider NMOS speeds S_N rising on 010 to
110, where it pulls MID_N down for SUM, but loads MID, which slows S_N falling on 011 to 111 at
the slow corner. NMOS 0.55 um balances the two. The Sum inverter is best at 0.55/0.74 um for the
reason given in section 4.2, and the Cout inverter goes to the least width of the probe because
CO_N is never the worst arc.

5.3 Chosen widths
~~~~~~~~~~~~~~~~~

The case with the least EDP is MID 0.55/0.74, Sum 0.55/0.74 and Cout 0.42/0.74, with 2908 fJ ns
against 2966 fJ ns for the three inverters alike at 0.55/0.74 and 3727 fJ ns for the widths of
oxa_fa18a_1. It holds every level at both corners and lies within the widths that the template
draws. These are the widths of the schematic in section 5.1 and of the swapped netlist of
section 6. The figures of the chosen case at both corners are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - Worst delay of S_N
     - 840.9 ps (rise, 010 to 110)
     - 1616.0 ps (fall, 011 to 111)
   * - Worst delay of CO_N
     - 642.5 ps (fall, 000 to 011)
     - 1245.1 ps (fall, 000 to 011)
   * - Cycle energy, cell
     - 1219 fJ
     - 902 fJ
   * - Cycle energy, drivers
     - 580 fJ
     - 468 fJ
   * - Cycle energy, total
     - 1800 fJ
     - 1370 fJ
   * - Glitches
     - 3
     - 3
   * - S_N, lowest one
     - 1.199 V (010 to 110)
     - 1.079 V (010 to 110)
   * - S_N, highest zero
     - 1.7 mV (101 to 111)
     - 2.1 mV (101 to 111)
   * - CO_N, lowest one
     - 1.200 V (101 to 001)
     - 1.080 V (101 to 001)
   * - CO_N, highest zero
     - 0.7 mV (000 to 011)
     - 0.8 mV (000 to 011)
   * - MID, lowest one
     - 0.851 V (101 to 111)
     - 0.764 V (101 to 111)
   * - MID, highest zero
     - 0.0 mV (001 to 101)
     - 0.0 mV (001 to 101)
   * - SUM, lowest one
     - 0.816 V (101 to 111)
     - 0.726 V (101 to 111)
   * - SUM, highest zero
     - 0.344 V (010 to 110)
     - 0.301 V (010 to 110)
   * - CARRY, lowest one
     - 0.860 V (000 to 011)
     - 0.775 V (000 to 011)
   * - CARRY, highest zero
     - 0.342 V (101 to 001)
     - 0.297 V (101 to 001)
   * - I(VDD), largest
     - 0.782 uA (101 to 111)
     - 0.503 uA (101 to 111)
   * - I(VDD), least
     - 0.000 uA (000 to 010)
     - 0.001 uA (110 to 010)
   * - Input pin current, largest
     - 0.009 uA (011 to 111)
     - 0.012 uA (011 to 111)

The three CO_N glitches are those of the SERF adder except 101 to 110. The inner inverter
returns its NMOS to VSS, so the largest input pin current is 0.009 uA, against 0.19 uA in 9B.

5.4 Comparison
~~~~~~~~~~~~~~

The ten-transistor adder paper reports 9B and 13A faster than the SERF adder at every load (up
to 93%), and 9B with up to 12% and 13A with up to 10% less power, 13A except at the lightest
load (section IV). The schematics
probed here add an inverter on MID and two restoring inverters to each adder. The figures of the
chosen cases and of the SERF adder at the widths of its cell (section 2.3) are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Delay typ (ps)
     - Delay slow (ps)
     - Energy typ (fJ)
     - EDP (fJ ns)
   * - oxa_fa18a_1
     - 18
     - 559
     - 1110
     - 1981
     - 2200
   * - oxa_fa9b_1
     - 16
     - 864
     - 1636
     - 1958
     - 3203
   * - oxa_fa13a_1
     - 14
     - 841
     - 1616
     - 1800
     - 2908

Both adders are about 1.5 times slower than the SERF adder at both corners. 13A draws 9% less
energy at the typical corner and 9B 1% less. The SERF adder's SUM comes from a second SER XNOR
and has a strong zero (1.0 mV), while the SUM of 9B and 13A is weak at both levels, so S_N
waits for SUM to cross the switching point of the Sum inverter from a weak level in both
directions.

6. Swapped 13A
--------------

tests/faults/oxa_fa13a_1_swapped.spice is the 13A schematic with the inputs of module 2
exchanged (IN1 = MID, IN2 = CI), the swap that turns 13A into 13B. It is a deliberate test bug
for the lvs fault and has the widths of section 5.1. Its inner inverter takes CI, so the carry
mux is gated by CI_N and the cell gives CO = A & CI. The case ``fa13a-swapped`` runs it in the
levels bench alone at both corners. Its levels are judged against its own function
(S_N = !(A ^ B ^ CI), CO_N = !(A & CI)) and reported, but not gated, and the probe also reports
SUM at every entry into 111. The figures come from the run of section 4.2 and are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - S_N, lowest one
     - 1.199 V (001 to 101)
     - 1.079 V (001 to 101)
   * - S_N, highest zero
     - 1.077 V (101 to 111)
     - 0.950 V (101 to 111)
   * - S_N off its rail
     - 011 to 111 (1.056 V), 101 to 111 (1.077 V)
     - 011 to 111 (0.914 V), 101 to 111 (0.950 V)
   * - CO_N, lowest one
     - 1.200 V (111 to 011)
     - 1.080 V (111 to 011)
   * - CO_N, highest zero
     - 0.0 mV (010 to 111)
     - 0.0 mV (010 to 111)
   * - SUM in 111 from 000
     - 1.075 V
     - 0.964 V
   * - SUM in 111 from 001
     - 1.075 V
     - 0.964 V
   * - SUM in 111 from 010
     - 1.058 V
     - 0.934 V
   * - SUM in 111 from 011
     - 0.568 V
     - 0.519 V
   * - SUM in 111 from 100
     - 1.056 V
     - 0.931 V
   * - SUM in 111 from 101
     - 0.563 V
     - 0.513 V
   * - SUM in 111 from 110
     - 0.709 V
     - 0.622 V
   * - I(VDD), largest
     - 7.881 uA (011 to 111)
     - 3.761 uA (011 to 111)
   * - Input pin current, largest
     - -0.236 uA (100 to 110)
     - -0.156 uA (100 to 110)

In 111 SUM is passed from CI by XN4, whose gate is MID, so its level depends on the vector
before. Entered from 011 or 101, MID rises to its weak one and SUM rises from a weak zero, and
SUM stops at 0.563 V (typical), near the 0.58 V that the architecture's Cells section expects.
The Sum inverter reads this as a zero, so S_N is a wrong one of 1.06 to 1.08 V, and the cell
draws 7.9 uA from VDD. Entered from 000 or 001, A and B rise together and couple the floating
MID above VDD (1.43 V at the typical corner, read from the levels table of the same run), so
SUM reaches 1.07 V. Entered from 010 or 100, SUM keeps the one that XP4 gave it. Entered from
110, MID has stayed weak but reads 1.05 V, and SUM reaches 0.71 V, which the Sum inverter
still reads as a one. These two S_N levels are the only output levels off their rails, and
CO_N follows the swapped function within 5% of its rails on every transition.

7. XOR2 cell
------------

7.1 Schematic
~~~~~~~~~~~~~

oxa_xor2_1 is a single-height cell (3.78 um, the kit's CoreSite) that gives X = A ^ B from six
devices with one finger each and L 0.13 um. An INV XNOR module with IN1 = A and IN2 = B gives
XN = A xnor B. Its inner inverter (XN1, XP1) gives D from B, XN2 passes B to XN while A is 1, and
XP2 passes D to XN while A is 0. A restoring inverter (XN3, XP3) gives X from XN. The sweep of
section 7.2 ran on a copy of this schematic in the probe's folder, made before the cell was added
to the library; the cell's schematic, cells/oxa_xor2_1/oxa_xor2_1.spice, has the same devices,
nets and ports (A, B, X, VDD and VSS), and the probe now reads it. Its widths are the chosen ones
of section 7.3 and are given in the following table.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - NMOS W (um)
     - PMOS W (um)
   * - INV XNOR inner inverter, D
     - XN1, XP1
     - 0.15
     - 0.15
   * - INV XNOR pass devices, XN
     - XN2, XP2
     - 0.96
     - 1.24
   * - Restoring inverter, X
     - XN3, XP3
     - 0.46
     - 0.77

XN is weak in two of the four vectors. In 11 XN2 passes the one of B, and XN stops a threshold
below VDD (0.87 V at the typical corner). In 01 XP2 passes the zero of D, and XN stops a
threshold above VSS (0.34 V). A drives only the gates of the pass devices. B drives the gates of
the inner inverter and the source of XN2, so while A is 1 its driver also charges XN and the
gates of the restoring inverter.

7.2 Sweep
~~~~~~~~~

Round 1 took each of the three pairs at NMOS and PMOS widths of 0.30/0.42, 0.55/0.74 or
0.96/1.24 um, 27 cases. Rounds 2 to 8 moved one device by one step of 0.15, 0.22, 0.30, 0.42,
0.55, 0.74 and 0.96 um (and 1.24 um for PMOS), starting from the case of least EDP so far, and
the search on these steps ended at round 8. Round 9 took half steps (0.18, 0.48, 0.64, 0.85 and
1.10 um) of one device or of both devices of a pair, and lowered no EDP. The worst delay changes
from one arc to another where the restoring inverter balances them, and a step of one device
leaves that balance. Round 10 therefore ran the restoring inverter on a grid of NMOS 0.44 to
0.52 um in steps of 0.02 um and PMOS 0.74 to 0.89 um in steps of 0.03 um, and round 11 moved
the other four devices from the least case of round 10. No width past the limits of section 1.7
was probed.

The rounds were run one at a time by a scratch script that called the probe, and every case was
then run again with both benches by the command below. Sixteen further restoring inverters,
tried by hand during the search and not in the sweep, gave 158.7 fJ ns or more.

The table is from ``taskset -c 2-5 benches/probes/sizing.py sweepxor2 --jobs 4``, run on
2026-12-20 from 14:40 UTC over commit 0952d3f with a clean working tree (6 minutes on four cores
of a machine shared with other jobs). The kit's cell of section 7.3 comes from the same run. The
results are given in the following table, where Inner, Pass and Restore give WN/WP in um,
delays are in ps, energies in fJ and the EDP in fJ ns. The worst arcs name the edge of X and the
transition (A B) of the worst delay at each corner, and the last column counts misses and level
failures at both corners.

=====  =========  =========  =========  =========  ==========  ==========  ===========  =====  ================================  =====
Round  Inner      Pass       Restore    Delay typ  Delay slow  Energy typ  Energy slow  EDP    Worst arcs, typ and slow          Fails
=====  =========  =========  =========  =========  ==========  ==========  ===========  =====  ================================  =====
1      0.30/0.42  0.30/0.42  0.30/0.42  852        1678        141.3       107.1        237.0  X rise 00 to 01, X fall 10 to 11  0
1      0.30/0.42  0.30/0.42  0.55/0.74  745        1471        187.8       136.8        276.1  X rise 00 to 01, X fall 10 to 11  0
1      0.30/0.42  0.30/0.42  0.96/1.24  822        1629        291.1       198.6        474.3  X rise 00 to 01, X rise 00 to 01  0
1      0.30/0.42  0.55/0.74  0.30/0.42  718        1354        144.7       112.6        195.9  X rise 00 to 01, X rise 00 to 01  0
1      0.30/0.42  0.55/0.74  0.55/0.74  582        1108        179.0       134.9        198.3  X rise 00 to 01, X rise 00 to 01  0
1      0.30/0.42  0.55/0.74  0.96/1.24  576        1114        253.1       182.7        282.0  X rise 00 to 01, X rise 00 to 01  0
1      0.30/0.42  0.96/1.24  0.30/0.42  651        1219        156.7       124.0        191.1  X rise 00 to 01, X rise 00 to 01  0
1      0.30/0.42  0.96/1.24  0.55/0.74  503        950         183.9       141.6        174.6  X rise 00 to 01, X rise 00 to 01  0
1      0.30/0.42  0.96/1.24  0.96/1.24  463        886         239.9       178.3        212.5  X rise 00 to 01, X rise 00 to 01  0
1      0.55/0.74  0.30/0.42  0.30/0.42  851        1678        151.9       115.5        254.9  X rise 00 to 01, X fall 10 to 11  0
1      0.55/0.74  0.30/0.42  0.55/0.74  744        1471        198.4       145.2        291.8  X rise 00 to 01, X fall 10 to 11  0
1      0.55/0.74  0.30/0.42  0.96/1.24  820        1625        301.7       207.0        490.3  X rise 00 to 01, X rise 00 to 01  0
1      0.55/0.74  0.55/0.74  0.30/0.42  715        1348        155.2       121.1        209.2  X rise 00 to 01, X rise 00 to 01  0
1      0.55/0.74  0.55/0.74  0.55/0.74  579        1101        189.6       143.3        208.8  X rise 00 to 01, X rise 00 to 01  0
1      0.55/0.74  0.55/0.74  0.96/1.24  572        1106        263.7       191.2        291.6  X rise 00 to 01, X rise 00 to 01  0
1      0.55/0.74  0.96/1.24  0.30/0.42  644        1207        167.2       132.5        201.8  X rise 00 to 01, X rise 00 to 01  0
1      0.55/0.74  0.96/1.24  0.55/0.74  496        936         194.4       150.1        182.0  X rise 00 to 01, X rise 00 to 01  0
1      0.55/0.74  0.96/1.24  0.96/1.24  454        870         250.5       186.7        217.9  X rise 00 to 01, X rise 00 to 01  0
1      0.96/1.24  0.30/0.42  0.30/0.42  851        1679        170.1       129.0        285.7  X rise 00 to 01, X fall 10 to 11  0
1      0.96/1.24  0.30/0.42  0.55/0.74  744        1471        215.0       158.5        316.2  X rise 00 to 01, X fall 10 to 11  0
1      0.96/1.24  0.30/0.42  0.96/1.24  819        1624        318.2       220.3        516.8  X rise 00 to 01, X rise 00 to 01  0
1      0.96/1.24  0.55/0.74  0.30/0.42  714        1346        172.5       134.5        232.2  X rise 00 to 01, X rise 00 to 01  0
1      0.96/1.24  0.55/0.74  0.55/0.74  577        1099        206.2       156.7        226.7  X rise 00 to 01, X rise 00 to 01  0
1      0.96/1.24  0.55/0.74  0.96/1.24  570        1103        280.3       204.5        309.1  X rise 00 to 01, X rise 00 to 01  0
1      0.96/1.24  0.96/1.24  0.30/0.42  641        1202        184.0       145.8        221.3  X rise 00 to 01, X rise 00 to 01  0
1      0.96/1.24  0.96/1.24  0.55/0.74  492        931         211.1       163.4        196.6  X rise 00 to 01, X rise 00 to 01  0
1      0.96/1.24  0.96/1.24  0.96/1.24  450        864         267.1       200.0        230.8  X rise 00 to 01, X rise 00 to 01  0
2      0.22/0.42  0.96/1.24  0.55/0.74  510        961         182.2       140.3        175.0  X rise 00 to 01, X rise 00 to 01  0
2      0.42/0.42  0.96/1.24  0.55/0.74  497        938         186.4       143.6        174.9  X rise 00 to 01, X rise 00 to 01  0
2      0.30/0.30  0.96/1.24  0.55/0.74  501        947         181.8       139.9        172.2  X rise 00 to 01, X rise 00 to 01  0
2      0.30/0.55  0.96/1.24  0.55/0.74  505        952         186.1       143.4        177.3  X rise 00 to 01, X rise 00 to 01  0
2      0.30/0.42  0.74/1.24  0.55/0.74  498        938         182.3       139.7        171.0  X rise 00 to 01, X rise 00 to 01  0
2      0.30/0.42  0.96/0.96  0.55/0.74  543        1031        181.5       139.1        187.0  X rise 00 to 01, X rise 00 to 01  0
2      0.30/0.42  0.96/1.24  0.42/0.74  474        948         176.2       136.6        167.0  X rise 00 to 01, X fall 10 to 11  0
2      0.30/0.42  0.96/1.24  0.74/0.74  551        1040        196.3       149.5        204.1  X rise 00 to 01, X rise 00 to 01  0
2      0.30/0.42  0.96/1.24  0.55/0.55  608        1140        175.2       135.8        199.7  X rise 00 to 01, X rise 00 to 01  0
2      0.30/0.42  0.96/1.24  0.55/0.96  436        850         194.2       148.4        165.1  X rise 00 to 01, X fall 10 to 11  0
3      0.22/0.42  0.96/1.24  0.55/0.96  442        850         192.6       147.1        163.6  X rise 00 to 01, X fall 10 to 11  0
3      0.42/0.42  0.96/1.24  0.55/0.96  432        850         196.8       150.4        167.3  X fall 10 to 11, X fall 10 to 11  0
3      0.30/0.30  0.96/1.24  0.55/0.96  434        849         192.2       146.7        163.2  X rise 00 to 01, X fall 10 to 11  0
3      0.30/0.55  0.96/1.24  0.55/0.96  437        850         196.6       150.2        167.1  X rise 00 to 01, X fall 10 to 11  0
3      0.30/0.42  0.74/1.24  0.55/0.96  493        979         194.0       147.2        190.0  X fall 10 to 11, X fall 10 to 11  0
3      0.30/0.42  0.96/0.96  0.55/0.96  472        901         191.9       146.0        172.9  X rise 00 to 01, X rise 00 to 01  0
3      0.30/0.42  0.96/1.24  0.42/0.96  517        1034        186.1       142.8        192.4  X fall 10 to 11, X fall 10 to 11  0
3      0.30/0.42  0.96/1.24  0.74/0.96  475        902         207.4       157.0        187.1  X rise 00 to 01, X rise 00 to 01  0
3      0.30/0.42  0.96/1.24  0.55/1.24  479        942         208.0       157.1        196.0  X fall 10 to 11, X fall 10 to 11  0
4      0.22/0.30  0.96/1.24  0.55/0.96  440        849         190.5       145.4        161.8  X rise 00 to 01, X fall 10 to 11  0
4      0.42/0.30  0.96/1.24  0.55/0.96  432        850         194.7       148.7        165.4  X fall 10 to 11, X fall 10 to 11  0
4      0.30/0.22  0.96/1.24  0.55/0.96  433        849         190.8       145.6        162.0  X rise 00 to 01, X fall 10 to 11  0
4      0.30/0.30  0.74/1.24  0.55/0.96  493        979         191.9       145.5        187.9  X fall 10 to 11, X fall 10 to 11  0
4      0.30/0.30  0.96/0.96  0.55/0.96  470        898         189.8       144.3        170.5  X rise 00 to 01, X rise 00 to 01  0
4      0.30/0.30  0.96/1.24  0.42/0.96  516        1034        184.1       141.2        190.3  X fall 10 to 11, X fall 10 to 11  0
4      0.30/0.30  0.96/1.24  0.74/0.96  473        899         205.3       155.3        184.7  X rise 00 to 01, X rise 00 to 01  0
4      0.30/0.30  0.96/1.24  0.55/1.24  480        942         206.0       155.5        194.0  X fall 10 to 11, X fall 10 to 11  0
5      0.15/0.30  0.96/1.24  0.55/0.96  441        849         188.9       144.1        160.4  X rise 00 to 01, X fall 10 to 11  0
5      0.22/0.22  0.96/1.24  0.55/0.96  439        849         189.0       144.2        160.5  X rise 00 to 01, X fall 10 to 11  0
5      0.22/0.30  0.74/1.24  0.55/0.96  493        979         190.1       144.1        186.2  X fall 10 to 11, X fall 10 to 11  0
5      0.22/0.30  0.96/0.96  0.55/0.96  475        907         188.2       143.0        170.7  X rise 00 to 01, X rise 00 to 01  0
5      0.22/0.30  0.96/1.24  0.42/0.96  516        1034        182.3       139.8        188.5  X fall 10 to 11, X fall 10 to 11  0
5      0.22/0.30  0.96/1.24  0.74/0.96  480        911         203.6       154.0        185.5  X rise 00 to 01, X rise 00 to 01  0
5      0.22/0.30  0.96/1.24  0.55/0.74  507        957         180.1       138.6        172.4  X rise 00 to 01, X rise 00 to 01  0
5      0.22/0.30  0.96/1.24  0.55/1.24  479        942         204.2       154.1        192.4  X fall 10 to 11, X fall 10 to 11  0
6      0.15/0.22  0.96/1.24  0.55/0.96  440        849         187.5       143.0        159.1  X rise 00 to 01, X fall 10 to 11  0
6      0.15/0.42  0.96/1.24  0.55/0.96  444        849         191.1       145.8        162.3  X rise 00 to 01, X fall 10 to 11  0
6      0.15/0.30  0.74/1.24  0.55/0.96  493        979         188.6       142.9        184.6  X fall 10 to 11, X fall 10 to 11  0
6      0.15/0.30  0.96/0.96  0.55/0.96  476        907         186.6       141.8        169.2  X rise 00 to 01, X rise 00 to 01  0
6      0.15/0.30  0.96/1.24  0.42/0.96  516        1033        180.7       138.6        186.7  X fall 10 to 11, X fall 10 to 11  0
6      0.15/0.30  0.96/1.24  0.74/0.96  481        912         202.0       152.7        184.2  X rise 00 to 01, X rise 00 to 01  0
6      0.15/0.30  0.96/1.24  0.55/0.74  509        958         178.5       137.4        171.0  X rise 00 to 01, X rise 00 to 01  0
6      0.15/0.30  0.96/1.24  0.55/1.24  479        941         202.6       152.9        190.8  X fall 10 to 11, X fall 10 to 11  0
7      0.15/0.15  0.96/1.24  0.55/0.96  439        848         186.2       142.0        158.0  X rise 00 to 01, X fall 10 to 11  0
7      0.15/0.22  0.74/1.24  0.55/0.96  493        979         187.2       141.7        183.2  X fall 10 to 11, X fall 10 to 11  0
7      0.15/0.22  0.96/0.96  0.55/0.96  474        905         185.2       140.6        167.5  X rise 00 to 01, X rise 00 to 01  0
7      0.15/0.22  0.96/1.24  0.42/0.96  516        1033        179.3       137.4        185.2  X fall 10 to 11, X fall 10 to 11  0
7      0.15/0.22  0.96/1.24  0.74/0.96  480        909         200.6       151.6        182.4  X rise 00 to 01, X rise 00 to 01  0
7      0.15/0.22  0.96/1.24  0.55/0.74  507        955         177.1       136.2        169.2  X rise 00 to 01, X rise 00 to 01  0
7      0.15/0.22  0.96/1.24  0.55/1.24  479        941         201.2       151.7        189.4  X fall 10 to 11, X fall 10 to 11  0
8      0.22/0.15  0.96/1.24  0.55/0.96  437        849         187.8       143.2        159.4  X rise 00 to 01, X fall 10 to 11  0
8      0.15/0.15  0.74/1.24  0.55/0.96  493        978         185.8       140.7        181.8  X fall 10 to 11, X fall 10 to 11  0
8      0.15/0.15  0.96/0.96  0.55/0.96  473        902         183.9       139.6        165.9  X rise 00 to 01, X rise 00 to 01  0
8      0.15/0.15  0.96/1.24  0.42/0.96  516        1033        178.0       136.4        183.8  X fall 10 to 11, X fall 10 to 11  0
8      0.15/0.15  0.96/1.24  0.74/0.96  478        907         199.3       150.6        180.8  X rise 00 to 01, X rise 00 to 01  0
8      0.15/0.15  0.96/1.24  0.55/0.74  506        953         175.8       135.2        167.6  X rise 00 to 01, X rise 00 to 01  0
8      0.15/0.15  0.96/1.24  0.55/1.24  479        941         199.9       150.7        188.1  X fall 10 to 11, X fall 10 to 11  0
9      0.18/0.15  0.96/1.24  0.55/0.96  440        849         186.9       142.5        158.6  X rise 00 to 01, X fall 10 to 11  0
9      0.15/0.18  0.96/1.24  0.55/0.96  439        849         186.7       142.4        158.5  X rise 00 to 01, X fall 10 to 11  0
9      0.18/0.18  0.96/1.24  0.55/0.96  440        849         187.5       143.0        159.2  X rise 00 to 01, X fall 10 to 11  0
9      0.15/0.15  0.85/1.24  0.55/0.96  458        905         185.8       141.2        168.2  X fall 10 to 11, X fall 10 to 11  0
9      0.15/0.15  0.96/1.10  0.55/0.96  453        862         184.9       140.7        159.4  X rise 00 to 01, X rise 00 to 01  0
9      0.15/0.15  0.85/1.10  0.55/0.96  456        899         184.5       140.0        165.9  X fall 10 to 11, X fall 10 to 11  0
9      0.15/0.15  0.96/1.24  0.48/0.96  472        937         181.7       139.0        170.2  X fall 10 to 11, X fall 10 to 11  0
9      0.15/0.15  0.96/1.24  0.64/0.96  457        866         192.2       146.0        166.5  X rise 00 to 01, X rise 00 to 01  0
9      0.15/0.15  0.96/1.24  0.55/0.85  468        884         180.9       138.6        160.0  X rise 00 to 01, X rise 00 to 01  0
9      0.15/0.15  0.96/1.24  0.55/1.10  455        894         193.0       146.3        172.5  X fall 10 to 11, X fall 10 to 11  0
9      0.15/0.15  0.96/1.24  0.48/0.85  453        898         176.6       135.7        158.6  X rise 00 to 01, X fall 10 to 11  0
9      0.15/0.15  0.96/1.24  0.48/1.10  498        988         188.3       143.1        186.1  X fall 10 to 11, X fall 10 to 11  0
9      0.15/0.15  0.96/1.24  0.64/0.85  487        922         186.8       142.4        172.2  X rise 00 to 01, X rise 00 to 01  0
9      0.15/0.15  0.96/1.24  0.64/1.10  427        812         199.2       150.6        161.9  X rise 00 to 01, X rise 00 to 01  0
10     0.15/0.15  0.96/1.24  0.44/0.74  481        915         169.3       130.9        154.9  X rise 00 to 01, X fall 10 to 11  0
10     0.15/0.15  0.96/1.24  0.44/0.77  470        926         170.6       131.8        158.0  X rise 00 to 01, X fall 10 to 11  0
10     0.15/0.15  0.96/1.24  0.44/0.80  469        937         171.9       132.7        161.2  X fall 10 to 11, X fall 10 to 11  0
10     0.15/0.15  0.96/1.24  0.44/0.83  475        949         173.3       133.5        164.4  X fall 10 to 11, X fall 10 to 11  0
10     0.15/0.15  0.96/1.24  0.44/0.86  481        960         174.7       134.4        167.7  X fall 10 to 11, X fall 10 to 11  0
10     0.15/0.15  0.96/1.24  0.44/0.89  487        971         176.0       135.2        171.0  X fall 10 to 11, X fall 10 to 11  0
10     0.15/0.15  0.96/1.24  0.46/0.74  485        915         170.4       131.7        155.9  X rise 00 to 01, X rise 00 to 01  0
10     0.15/0.15  0.96/1.24  0.46/0.77  474        897         171.8       132.6        154.1  X rise 00 to 01, X fall 10 to 11  0
10     0.15/0.15  0.96/1.24  0.46/0.80  464        908         173.1       133.4        157.2  X rise 00 to 01, X fall 10 to 11  0
10     0.15/0.15  0.96/1.24  0.46/0.83  462        919         174.5       134.3        160.3  X fall 10 to 11, X fall 10 to 11  0
10     0.15/0.15  0.96/1.24  0.46/0.86  467        930         175.8       135.2        163.5  X fall 10 to 11, X fall 10 to 11  0
10     0.15/0.15  0.96/1.24  0.46/0.89  472        940         177.2       136.1        166.7  X fall 10 to 11, X fall 10 to 11  0
10     0.15/0.15  0.96/1.24  0.48/0.74  490        923         171.6       132.5        158.4  X rise 00 to 01, X rise 00 to 01  0
10     0.15/0.15  0.96/1.24  0.48/0.77  479        903         172.9       133.4        156.2  X rise 00 to 01, X rise 00 to 01  0
10     0.15/0.15  0.96/1.24  0.48/0.80  468        884         174.3       134.2        154.2  X rise 00 to 01, X rise 00 to 01  0
10     0.15/0.15  0.96/1.24  0.48/0.83  459        891         175.7       135.1        156.5  X rise 00 to 01, X fall 10 to 11  0
10     0.15/0.15  0.96/1.24  0.48/0.86  454        901         177.0       136.0        159.6  X fall 10 to 11, X fall 10 to 11  0
10     0.15/0.15  0.96/1.24  0.48/0.89  459        912         178.4       136.9        162.7  X fall 10 to 11, X fall 10 to 11  0
10     0.15/0.15  0.96/1.24  0.50/0.74  494        932         172.8       133.3        160.9  X rise 00 to 01, X rise 00 to 01  0
10     0.15/0.15  0.96/1.24  0.50/0.77  483        911         174.1       134.1        158.7  X rise 00 to 01, X rise 00 to 01  0
10     0.15/0.15  0.96/1.24  0.50/0.80  473        892         175.5       135.0        156.6  X rise 00 to 01, X rise 00 to 01  0
10     0.15/0.15  0.96/1.24  0.50/0.83  463        875         176.9       135.9        154.8  X rise 00 to 01, X rise 00 to 01  0
10     0.15/0.15  0.96/1.24  0.50/0.86  454        875         178.3       136.8        156.0  X rise 00 to 01, X fall 10 to 11  0
10     0.15/0.15  0.96/1.24  0.50/0.89  447        885         179.7       137.7        159.1  X fall 10 to 11, X fall 10 to 11  0
10     0.15/0.15  0.96/1.24  0.52/0.74  499        940         174.0       134.0        163.6  X rise 00 to 01, X rise 00 to 01  0
10     0.15/0.15  0.96/1.24  0.52/0.77  487        920         175.4       134.9        161.2  X rise 00 to 01, X rise 00 to 01  0
10     0.15/0.15  0.96/1.24  0.52/0.80  477        901         176.7       135.8        159.2  X rise 00 to 01, X rise 00 to 01  0
10     0.15/0.15  0.96/1.24  0.52/0.83  467        883         178.1       136.7        157.3  X rise 00 to 01, X rise 00 to 01  0
10     0.15/0.15  0.96/1.24  0.52/0.86  458        867         179.5       137.7        155.6  X rise 00 to 01, X rise 00 to 01  0
10     0.15/0.15  0.96/1.24  0.52/0.89  450        861         180.9       138.6        155.7  X rise 00 to 01, X fall 10 to 11  0
11     0.18/0.15  0.96/1.24  0.46/0.77  475        898         172.5       133.1        154.9  X rise 00 to 01, X rise 00 to 01  0
11     0.15/0.18  0.96/1.24  0.46/0.77  475        897         172.3       133.0        154.7  X rise 00 to 01, X fall 10 to 11  0
11     0.18/0.18  0.96/1.24  0.46/0.77  476        899         173.0       133.6        155.6  X rise 00 to 01, X rise 00 to 01  0
11     0.22/0.22  0.96/1.24  0.46/0.77  474        898         174.6       134.8        156.8  X rise 00 to 01, X fall 10 to 11  0
11     0.15/0.15  0.85/1.24  0.46/0.77  476        952         170.8       131.5        162.6  X fall 10 to 11, X fall 10 to 11  0
11     0.15/0.15  0.96/1.10  0.46/0.77  488        925         170.2       131.1        157.4  X rise 00 to 01, X rise 00 to 01  0
11     0.15/0.15  0.85/1.10  0.46/0.77  485        945         169.2       130.0        160.0  X rise 00 to 01, X fall 10 to 11  0
11     0.15/0.15  0.96/0.96  0.46/0.77  507        964         168.8       129.8        162.7  X rise 00 to 01, X rise 00 to 01  0
=====  =========  =========  =========  =========  ==========  ==========  ===========  =====  ================================  =====

Every case holds every output level at both corners, no case misses an edge and no case has a
glitch. The worst delay is always X rising on 00 to 01 or X falling on 10 to 11, and both arcs
end on a weak level of XN. On 00 to 01 D falls and XP2 pulls XN down towards its weak zero. XP2
conducts less and less as XN nears its threshold, so X rises late unless the switching point of
the restoring inverter is high. On 10 to 11 XN2 passes the rising B to XN towards its weak one,
and X falls late unless the switching point is low. The restoring inverter balances the two
arcs, which differ by 2.4 ps at the slow corner in the chosen case (894.9 against 897.3 ps).
Along the balance, from 0.44/0.74 to 0.52/0.86, the EDP lies within 1% of the least.

The pass devices go to the widest widths that single height allows, because both worst arcs pass
through them. Narrowing XN2 to 0.85 um slows X falling on 10 to 11 from 897 to 952 ps at the slow
corner (round 11). The inner inverter goes to the least width of both devices. D reaches XN only
through XP2, whose weak end sets the arc, so the narrower inverter costs 3 ps at the typical
corner and gains 2 ps at the slow one (0.30/0.42 against 0.15/0.15 with the other pairs at
0.96/1.24 and 0.55/0.96), while it loads B less and lowers the typical energy from 194.2 to
186.2 fJ.

7.3 Chosen widths
~~~~~~~~~~~~~~~~~

The case with the least EDP is inner inverter 0.15/0.15, pass devices 0.96/1.24 and restoring
inverter 0.46/0.77, with 154.1 fJ ns against 208.8 fJ ns for all three pairs at 0.55/0.74. The
restoring inverter at 0.48/0.80 follows with 154.2 fJ ns. The bench does not resolve this
difference. With a maximum step of 1 ps in place of 10 ps (scratch run on 2026-12-20, not kept)
the order is reversed, 153.9 fJ ns for 0.48/0.80 against 154.5 fJ ns for the chosen case, whose
worst delays become 475.5 ps (typical) and 901.8 ps (slow). The chosen case holds every level at both corners, and its widths lie within the
limits that the generator draws in single height. Four of them sit on a limit, the inner
inverter at the least width and the pass devices at the widest. These are the widths of the
schematic in section 7.1.

The figures of the chosen case and of the kit's sg13g2_xor2_1 at both corners, from the run of
section 7.2, are given in the following table with the transition (A B) of each worst value.

.. list-table::
   :header-rows: 1

   * - Figure
     - oxa_xor2_1 typ
     - oxa_xor2_1 slow
     - sg13g2_xor2_1 typ
     - sg13g2_xor2_1 slow
   * - Worst delay of X rising
     - 474.2 ps (00 to 01)
     - 894.9 ps (00 to 01)
     - 136.2 ps (00 to 01)
     - 215.4 ps (00 to 01)
   * - Worst delay of X falling
     - 450.6 ps (10 to 11)
     - 897.3 ps (10 to 11)
     - 120.7 ps (10 to 00)
     - 191.3 ps (10 to 00)
   * - Cycle energy, cell
     - 113.5 fJ
     - 84.9 fJ
     - 124.1 fJ
     - 100.9 fJ
   * - Cycle energy, drivers
     - 58.3 fJ
     - 47.7 fJ
     - 89.3 fJ
     - 71.0 fJ
   * - Cycle energy, total
     - 171.8 fJ
     - 132.6 fJ
     - 213.5 fJ
     - 171.8 fJ
   * - EDP
     - 154.1 fJ ns
     - 
     - 46.0 fJ ns
     - 
   * - Glitches
     - 0
     - 0
     - 0
     - 0
   * - X, lowest one
     - 1.200 V (00 to 01)
     - 1.080 V (00 to 01)
     - 1.200 V (00 to 01)
     - 1.080 V (00 to 01)
   * - X, highest zero
     - 0.5 mV (10 to 11)
     - 0.6 mV (01 to 11)
     - 0.0 mV (01 to 11)
     - 0.0 mV (01 to 11)
   * - XN, lowest one
     - 0.869 V (10 to 11)
     - 0.786 V (01 to 11)
     - 
     - 
   * - XN, highest zero
     - 0.342 V (00 to 01)
     - 0.297 V (00 to 01)
     - 
     - 
   * - D, lowest one
     - 1.200 V (01 to 00)
     - 1.080 V (11 to 10)
     - 
     - 
   * - D, highest zero
     - 0.0 mV (00 to 01)
     - 0.0 mV (00 to 01)
     - 
     - 
   * - I(VDD), largest
     - 0.161 uA (10 to 11)
     - 0.107 uA (01 to 11)
     - 0.002 uA (00 to 11)
     - 0.004 uA (00 to 11)
   * - I(VDD), least
     - -0.001 uA (10 to 01)
     - -0.001 uA (10 to 01)
     - 0.000 uA (01 to 00)
     - 0.001 uA (01 to 00)
   * - Input pin current, largest
     - 0.004 uA (10 to 11)
     - 0.005 uA (01 to 11)
     - 0.003 uA (00 to 11)
     - 0.003 uA (00 to 11)

The kit's cell is 3.5 times faster at the typical corner and 4.2 times at the slow corner, and
its EDP is 30% of that of oxa_xor2_1. oxa_xor2_1 draws 20% less energy at the typical corner,
9% less in the cell and 35% less in the drivers. The kit's cell has ten devices and loads A with
5.7 fF and B with 5.1 fF (its Liberty), while A of oxa_xor2_1 drives two gates and B drives a
minimum inverter and the source of XN2. In 11 the restoring inverter takes the weak one of XN,
its PMOS conducts, and the cell draws 0.161 uA from VDD at the typical corner, against at most
0.002 uA for the kit's cell.

7.4 Check against the kit's Liberty
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench's figures of sg13g2_xor2_1 were compared with the kit's Liberty at the same load. The
input slews (20 to 80%) in the patterns tables of the run of section 7.2 are about 30 ps for a
rising pin and 21 ps for a falling one at the typical corner, and 42 and 31 ps at the slow
corner. The worst arc, X rising on 00 to 01, is B rising with A low (pin X, related_pin B, when
!A, cell_rise). Interpolated by hand between the table points at 0.0186 and 0.0966 ns and at
0.001 and 0.0234 pF, it gives 131.2 ps at 30 ps and 10 fF at the typical corner and 206.4 ps at
42 ps and 10 fF at the slow corner. The bench gives 136.2 and 215.4 ps, 3.8% and 4.4% more. A
scratch script with the project's Liberty reader, run on 2026-12-20 and not kept, did the same
for all eight arcs at both corners. Every arc of the bench lies 1.4% to 6.9% above the Liberty
on the same edge.

The cycle energy of the cell was compared in the same way by that script. The eight transitions
on which X changes take 48.8 fJ of internal energy (rise_power and fall_power of the same groups
at the same slews and 10 fF), and the four rising edges of X draw 57.6 fJ for the load, 106.4 fJ
in all against 124.1 fJ in the bench. The bench is 17% higher because the Liberty has no entry
for the four transitions on which both inputs switch and X holds. At the slow corner the sum is
86.0 fJ against 100.9 fJ.

A second bench, benches/probes/xor2_check.sp, runs sg13g2_xor2_1 and the schematic of section
7.1 side by side, each with its own supplies and drivers, over one loop of the 12 transitions
(00 01 11 10 00 11 00 10 01 10 11 01, A B) with a maximum step of 1 ps, and measures with the
simulator's own meas statements. The loop enters 00 from 01 before 00 to 01 and from 11 before
00 to 10, the other way round from the patterns of section 1.2. The figures below are from
``taskset -c 2-5 benches/probes/run.sh benches/probes/xor2_check.sp tt`` and with ``ss``, run
on 2026-12-20 from 15:03 UTC over commit 55eb4ed (1 minute). An earlier version of the bench
with the kit's cell alone, run at about 14:57 UTC over commit 122ebb1, gave the same figures of
that cell. They are given in the following table beside those of the probe (section 7.3) and of
the probe with a maximum step of 1 ps (scratch run above).

.. list-table::
   :header-rows: 1

   * - Figure
     - Second bench typ
     - Probe typ (1 ps)
     - Probe typ
     - Second bench slow
     - Probe slow (1 ps)
     - Probe slow
   * - oxa_xor2_1, X rising on 00 to 01
     - 475.5 ps
     - 475.5 ps
     - 474.2 ps
     - 895.9 ps
     - 895.9 ps
     - 894.9 ps
   * - oxa_xor2_1, X falling on 10 to 11
     - 457.2 ps
     - 457.2 ps
     - 450.6 ps
     - 901.8 ps
     - 901.8 ps
     - 897.3 ps
   * - oxa_xor2_1, cycle energy
     - 171.3 fJ
     - 171.3 fJ
     - 171.8 fJ
     - 132.2 fJ
     - 132.3 fJ
     - 132.6 fJ
   * - sg13g2_xor2_1, X rising on 00 to 01
     - 133.6 ps
     - 135.6 ps
     - 136.2 ps
     - 211.4 ps
     - 215.2 ps
     - 215.4 ps
   * - sg13g2_xor2_1, cycle energy
     - 213.1 fJ
     - 213.6 fJ
     - 213.5 fJ
     - 171.4 fJ
     - 171.8 fJ
     - 171.8 fJ

For oxa_xor2_1 the second bench gives all eight delays of the probe with a step of 1 ps to
0.1 ps and its cycle energy to 0.03% at both corners, although it enters 00 from another vector.
For the kit's cell six of its eight delays lie within 0.1 ps of the probe with a step of 1 ps,
and X rising on 00 to 01 and on 00 to 10 is 1.3 to 3.8 ps shorter, because the vector before 00
sets the internal nodes of the kit's cell. The probe's step of 10 ps accounts for the other
differences, up to 6.6 ps (1.5%) on X falling on 10 to 11 of oxa_xor2_1, and for the 0.3% higher
energy of oxa_xor2_1.

The kit's netlist gives the diffusion areas and perimeters of each device. For a device without
them, as in every schematic of this project, the kit's device model takes its own defaults
(W times 0.34 um for each area), which are the same values. A scratch run of the chosen case with
those diffusion terms written into the schematic, on 2026-12-20 and not kept, gave the same
delays and energies to the precision of the table in section 7.3.

8. Open points
--------------

- The chosen Sum inverter NMOS of the SERF adder (1.12 um) lies past the 0.96 um NMOS that the
  template draws today, so the schematic of oxa_fa18a_1 has the case with 0.96 um (section 2.3).
- The CO_N glitches of sections 2.3, 4.3 and 5.3 are not bounded by any rule.
- In the chosen cases of 9B and 13A every inverter PMOS and the NMOS of the 9B MID inverter and
  of both Cout inverters sit at the least widths that the probe takes (0.74 and 0.42 um). The
  template draws down to 0.15 um, and narrower inverters have not been probed.
- The pass devices of 9B and 13A keep NMOS 0.74 um and PMOS 1.12 um and have not been probed.
- The figures are schematic figures. Diffusion areas are not given in the schematics, so the
  kit's device model takes its defaults (section 7.4) and not the shared diffusions and wiring of
  the drawn cell. All four adders have a layout, but the probe has not been run on their
  extracted netlists. At the middle point of the characterisation
  grid (64.8 fF) the drawn 9B and 13A are about 1.14 times slower than the drawn SERF at the
  typical corner and 1.28 times at the slow one (Results).
- Four of the six chosen XOR2 widths sit on the single-height limits, the inner inverter at
  0.15 um and the pass devices at 0.96 and 1.24 um (section 7.3), and widths past them have not
  been probed.
- oxa_xor2_1 is 3.5 to 4.2 times slower than sg13g2_xor2_1 and draws 0.161 uA from VDD in 11,
  because both of its worst arcs end on a weak level of XN. No width within the limits removes
  this (section 7.2).
- Each transition of the XOR2 is timed after one preceding vector in the probe, and the second
  bench of section 7.4 times X rising from 00 after one other. The vector before 00 moves that
  arc by up to 3.8 ps in the kit's cell and by less than 0.1 ps in oxa_xor2_1. Other preceding
  vectors have not been run.
- The probe reads its own XOR2 schematic. When cells/oxa_xor2_1 is added, the probe must read
  that schematic instead, and its ports and device names must match those of section 7.1.
