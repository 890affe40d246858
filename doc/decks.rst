Decks
=====

The decks are Python programs on klayout.db that judge a cell of the library from its extracted
netlist or its layout. Each deck runs on one cell or on several, writes a JSON report and a
KLayout marker database for each cell under build/decks/, and exits non-zero when a cell fails
or when an input can't be read. The swing rule is the first deck built
(oxadderdeck/decks/swing.py).

1. Swing rule
-------------

1.1 Levels and drops
~~~~~~~~~~~~~~~~~~~~

The rule reads the netlist that ``make extract`` writes to build/extracted/CELL.spice with
KLayout's SPICE reader, which gives every net and device name in upper case. Each sg13_lv_nmos
and sg13_lv_pmos line becomes a four-terminal MOS device, and the wiring capacitors of the
extraction are ignored. The only statements accepted are .subckt, .ends and .end. The file is
scanned for any other statement before KLayout reads it, because KLayout acts on .global,
.include, .lib, .param, .options and .model by itself (.global adds a port, which would become
an input, and .lib skips the lines up to its .endl). The extraction writes none of them.

The output pins are those of ``outputs`` in the cell's settings (cells/CELL/CELL.toml). Where
the settings also hold a ``function`` table, its pins must be exactly the outputs, because an
output left out of ``outputs`` would be driven as an input. Every other port except VDD and VSS
is an input, and the inputs are taken in port order. The rule evaluates every vector of the
inputs at switch level, so a cell with six inputs has 64 vectors.

Each level carries a count of threshold drops. A level with 0 drops is strong, one with 1 drop
is weak and one with 2 or more is doubly weak. VDD, VSS and the inputs are strong. A device that
is on passes a level from one of its diffusion nets (the source) to the other as given in the
following table.

.. list-table::
   :header-rows: 1

   * - Device
     - Passes
     - Drops at its output
   * - NMOS
     - a 1
     - the larger of the source's drops and the gate's drops plus one
   * - NMOS
     - a 0
     - the source's drops
   * - PMOS
     - a 0
     - the larger of the source's drops and the gate's drops plus one
   * - PMOS
     - a 1
     - the source's drops

A level reaches a net along every path of devices that are on, starting from a supply or an
input, and of parallel paths the one with the fewest drops counts. A transmission gate with
strong gates therefore passes both levels strongly. A net that both levels reach is driven to
both levels, and a net that no level reaches floats (Z).

A device is on when its gate is at the level of its on sense with at most 1 drop. A gate at a
weak level of the off sense (an NMOS gated by a weak 0, a PMOS gated by a weak 1) holds the
device off, and the device is listed as leaking, because it carries static current. A gate that
is doubly weak, undetermined, floating or driven to both levels leaves the device undetermined.
A net that an undetermined device could join to a level that no path of devices that are on
gives it is undetermined (X). A static gate whose input is doubly weak therefore gives an
undetermined output.

A device whose gate is tied to one of its own diffusion nets is diode-connected. Such an NMOS
passes a 1 away from its gate and a 0 towards it, and such a PMOS passes a 0 away from its gate
and a 1 towards it, in each case with one drop more than the level that it starts from. It
passes nothing else, and its gate does not switch it.

1.2 Settling and stored values
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each vector starts with every inner net undetermined. The states of the devices and the levels
of the nets are computed again in rounds until a round changes nothing. The limit is a count of
rounds, 4N + 8 for a cell with N inner nets, because a chain of gates settles in at most one
round a net. A vector that has not settled within the limit is never a pass. Every net that
changed within its last 2N + 4 rounds is undetermined, and the vector is listed in the report.

A gate net lies on a loop when the devices that it gates lead back to it through their channels
and further gates. A loop net that is still undetermined once the vector has settled is given
each value in turn, 0 first. The value is held on the gates that the net drives until the rest of
the cell settles, and then it is let go and the cell settles again. A loop net that a path of
devices that are on joins to a supply or an input is driven. The driven loop nets are given values
before the others, the one with the fewest drops first, so that no stored value is given to a net
that a driven net decides. Nets of equal drops, and the nets that are not driven, are taken in
name order.

Where a loop net is not driven (a latch in hold), each value is a stored value. The net must then
hold both values, and both cases are reported.

Where a loop net is driven and exactly one value holds, the value that does not hold can occur
only if the loop holds it against the driven level. The levels that reach the net while that
value is held on its gates decide the outcome, as given in the following table.

.. list-table::
   :header-rows: 1

   * - Losing value at the net
     - Outcome
   * - does not reach it
     - the value that holds gives the vector's levels
   * - reaches it with more drops than the driven level
     - the value that holds gives the vector's levels, and the net is listed under SW.fight
   * - reaches it with as many drops or fewer, or either level reaches it only through
       undetermined devices
     - the net is driven to both levels, the devices that it gates are undetermined, and no
       further loop net of the vector is given values

MID in 18A at 011 and 101 (A B CI) takes the second row. XN2 or XN1 drives MID to a strong 0,
while MID also gates XN5, whose channel leads back to MID through SUM and XN4. A 1 held on MID's
gates turns XN5 on, which passes the 1 of CI through SUM and XN4 back to MID as a weak 1, and the
weak 1 loses to the strong 0. The comparison counts drops and not widths, so a keeper or restorer
that passes its level with as few drops as the driver fails the cell even where it is sized to
lose.

Where a loop net is driven and both values hold or neither does, the net is treated as storing
both values. Up to six loop nets of one vector are given values in this way. A vector that needs
values for a seventh is not evaluated and fails the cell under SW.loops.

1.3 Clauses
~~~~~~~~~~~

A net that reaches a gate or an output pin is judged in every vector. A net that touches only
sources and drains (the node inside a series stack) may float and may be doubly weak or
undetermined, because no gate reads it, but it is judged under SW.both, because a net driven to
both levels carries static current wherever it lies. A three-state output is not judged in the
vectors where its Liberty ``three_state`` attribute disables it. The attribute is read only from
a Liberty given to the deck, and the library's Liberty files declare no three-state pin. The rules are given in the following table. Each fails the cell.

.. list-table::
   :header-rows: 1

   * - Rule
     - Fails the cell when
   * - SW.pin
     - an output pin is at a weak level (1 drop or more) in some vector
   * - SW.gate
     - a judged net is doubly weak (2 drops or more) or undetermined in some vector
   * - SW.both
     - a net other than the supplies and inputs is driven to both levels in some vector
   * - SW.float
     - a judged net floats in some vector
   * - SW.hold
     - a loop net that no input reaches does not hold a stored value
   * - SW.loops
     - a vector needs values for more than six loop nets, so it is not evaluated

A doubly weak output pin is reported under both SW.pin and SW.gate. Three listings are reported
beside the rules and never fail the cell. SW.weak lists every net other than the supplies and
inputs that is at a weak or doubly weak level, with the level, the drops and the vectors. A net
whose 1 is weak is pulled up only through NMOS, and a net whose 0 is weak is pulled down only
through PMOS. SW.leak lists every device that a weak level of its off sense holds off, with its
gate net and the vectors. SW.fight lists every driven loop net that was given its driven level
over a loop level of more drops (section 1.2), with the vector, the two levels and their drops,
and the devices on the losing level's paths of fewest drops, and of those the paths of fewest
devices.

1.4 Running the deck
~~~~~~~~~~~~~~~~~~~~

The deck is run from the project's root with either of the following commands. Both run the same
code.

.. code-block:: text

   build/venv/bin/python -m oxadderdeck.decks.swing oxa_fa9b_1 oxa_xor2_1
   klayout -b -r oxadderdeck/decks/swing.py -rd cell=oxa_fa9b_1

The options are given in the following table. A relative folder is taken from the current
folder, and the defaults are those of the project's root.

.. list-table::
   :header-rows: 1

   * - Option
     - -rd key
     - Default
     - Meaning
   * - CELL...
     - cell
     - none
     - cells by name (under -rd, several are separated by commas)
   * - --extracted DIR
     - extracted
     - build/extracted
     - folder of the extracted netlists CELL.spice
   * - --cells DIR
     - cells
     - cells
     - folder of the cell folders, each holding CELL.toml
   * - --out DIR
     - out
     - build/decks/swing
     - folder of the reports CELL.json and CELL.lyrdb
   * - --liberty FILE
     - liberty
     - none
     - Liberty whose ``three_state`` attributes are read (needs the project's venv)

Every cell is reported, and the exit code is the worst of the cells. The exit codes are given
in the following table.

.. list-table::
   :header-rows: 1

   * - Exit
     - Meaning
   * - 0
     - every cell passes
   * - 1
     - a cell fails a rule
   * - 2
     - an input can't be read: a missing netlist or settings file, an unparsed line, a statement
       other than .subckt, .ends and .end, a device other than sg13_lv_nmos or sg13_lv_pmos
       (a subcircuit call included), a MOS line without four nets, a missing VDD or VSS port,
       more than six inputs, a missing or wrong ``outputs`` setting, outputs that differ from the
       pins of the settings' ``function`` table, or a Liberty that can't be read. An internal
       error also gives 2.

No report is written for a cell that can't be read, and an earlier report of that cell is
removed. Each cell prints one line on stdout, for example
``swing: oxa_xor2_1 PASS 4 vectors, 0 findings, weak nets XN, leaking X0 X1, fights none``, and
the message of each finding on an indented line below it.

``make decks`` runs the deck on every cell folder under cells/ and is a stage of ``make check``
with a budget of 2 minutes. Every cell must pass.

1.5 Reports
~~~~~~~~~~~

build/decks/swing/CELL.json holds the keys given in the following table. Levels are written as
an object with ``level`` ("1", "0", "X", "Z" or "both") and ``drops`` (a count, or null for X, Z
and both). Vectors are strings of the input bits, the first input leftmost.

.. list-table::
   :header-rows: 1

   * - Key
     - Contents
   * - cell
     - the cell's name
   * - netlist
     - the netlist read, relative to the project's root where it lies inside it
   * - inputs
     - the inputs in the order of the vector bits
   * - outputs
     - the output pins
   * - verdict
     - "pass" or "fail"
   * - judged
     - the nets that reach a gate or a pin, which SW.gate and SW.float judge (SW.both judges
       every net other than the supplies and inputs)
   * - vectors
     - for each vector, the level of every net except the supplies (the case of stored value 0
       where the vector has stored values)
   * - weak
     - the SW.weak listing, as ``net``, ``level``, ``drops`` and ``vectors``
   * - leaking
     - the SW.leak listing, as ``device``, ``gate`` and ``vectors``
   * - fights
     - the SW.fight listing, one entry a net and vector, as ``net``, ``vector``, ``winner`` and
       ``loser`` (each a level), ``devices`` (those of the losing level), and ``stored`` for a
       fight with stored values
   * - findings
     - each finding, as ``rule``, ``net``, ``vector``, ``drops``, ``level`` and ``message``, and
       ``stored`` for a case of stored values (under SW.loops, ``net`` is the loop net that found
       no value, at level X)
   * - stored
     - for each vector with stored values, every case with its ``values``, ``holds``, ``settled``
       and ``levels``
   * - unsettled
     - the vectors that did not settle within the limit
   * - three_state
     - the ``three_state`` expression of each three-state output
   * - rounds
     - the limit of rounds

build/decks/swing/CELL.lyrdb is a KLayout marker database with one category for each rule and
for each listing, and one item for each finding, each weak level of a net, each leaking device
and each fight. Every message gives the rule, the net, the vector and the drops, for example
``SW.gate: SUM (gate) at vector 111 of A B CI is a doubly weak 1 (2 drops); limit a determined
level of 1 drop`` (13B). The limit that each rule's message gives is listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Rule
     - Limit in the message
   * - SW.pin
     - 0 drops
   * - SW.gate
     - a determined level of 1 drop
   * - SW.both
     - one level, or for a driven loop net a loop level of more drops than the driven level,
       with both levels and the losing level's devices
   * - SW.float
     - a level from a supply or an input
   * - SW.hold
     - the stored value, with the level that the net ends at
   * - SW.loops
     - the loop nets given values and the one beyond them, and "not evaluated"

1.6 Tests
~~~~~~~~~

tests/test_swing.py runs the deck on the cases of tests/cases/swing and on the schematics of
oxa_xor2_1 and oxa_fa9b_1 in cells/, whose levels and weak nets are those of their extracted
netlists and whose devices keep their schematic names. The extracted netlists of every library
cell are judged by the decks stage of CI. The cases and their findings are given in the following
table. Each case that fails is just past the passing case above it.

.. list-table::
   :header-rows: 1

   * - Case
     - Contents
     - Findings
   * - weak_inner
     - node N at a weak 1 (A = 1) before an inverter onto the pin
     - none
   * - weak_pin
     - the same node on the pin
     - SW.pin
   * - gate_weak
     - a node of 1 drop at an inverter's gate
     - none
   * - gate_doubly_weak
     - a node of 2 drops at an inverter's gate (NMOS gated by a weak 1)
     - SW.gate on the node and the pin
   * - tgate_mux
     - transmission-gate mux onto the pin
     - none
   * - nmos_mux
     - the mux without its PMOS
     - SW.pin
   * - parallel_fewer_first, parallel_more_first
     - pull-ups of 1 and 2 drops in parallel, in either order in the netlist
     - none (1 drop)
   * - stack_node
     - NAND2 whose series node floats
     - none
   * - floating_gate
     - pass device onto an inverter's gate, open while A = 0
     - SW.float, SW.gate on the pin
   * - no_crowbar
     - series node N pulled up while A = 0 and down while A = 1, joined to the pin while B = 0
     - none
   * - crowbar
     - the same node pulled down while B = 1 instead, a static path from VDD to VSS at 01
     - SW.both on N at 01
   * - one_driver
     - NMOS mux onto an inverter's gate
     - none
   * - two_drivers
     - the same with a third device passing B while S = 1
     - SW.both, SW.gate on the pin
   * - diode_inner
     - diode-connected NMOS giving a weak 1 before an inverter
     - none
   * - diode_pin
     - the same weak 1 on the pin
     - SW.pin
   * - restore_weak_QP, restore_weak_PQ
     - inverter onto Q with an NMOS restorer gated by Q's second inverter, and the same with P and
       Q swapped
     - none, a fight on the restored net at 1
   * - restore_QP, restore_PQ
     - inverter onto Q with a PMOS restorer gated by P = !Q, in both name orders
     - SW.both on the restored net, SW.gate on the other loop net and the pin at 1
   * - write_tgate_weak_keeper
     - latch written through a transmission gate, its keeper an NMOS from VDD and a PMOS from VSS
     - none, fights on Q at 01 and 11
   * - write_nmos_weak_keeper
     - the same written through an NMOS alone
     - SW.both on Q and SW.gate on QN and F at 11 (a weak 1 against a weak 0), a fight at 01
   * - jam
     - latch of two inverters written through one NMOS
     - SW.both on Q and SW.gate on QN at 01 and 11
   * - write_differential_PQ, write_differential_QP
     - latch of two inverters written on both sides through NMOS, in both name orders
     - SW.both on the net written a strong 0 and SW.gate on the other and the pin at 01 and 11
   * - idle_feedback
     - inverter onto N with a feedback PMOS whose gate is a 1 whenever N is determined
     - none, no fight
   * - latch_hold
     - transmission-gate latch in hold, feedback through two inverters
     - none
   * - loop_no_hold
     - the same with one inverter in the feedback
     - SW.hold, SW.gate, vectors not settled
   * - six_inputs, seven_inputs
     - NAND6 and NAND7
     - none (64 vectors), and exit 2
   * - six_latches, seven_latches
     - six and seven latches that no input reaches, beside an inverter
     - none (64 cases of stored values a vector), and SW.loops at both vectors
   * - paper_fa18a
     - the SERF adder of the ten-transistor adder paper, its carry mux gated by MID
     - SW.pin on SUM and COUT, SW.gate on COUT at 110 and 111
   * - fa18a_mid_mux
     - oxa_fa18a_1's schematic with the paper's carry mux gated by MID
     - SW.gate on CARRY and CO_N at 110 and 111
   * - fa18a, fa13a
     - the schematics of oxa_fa18a_1 and oxa_fa13a_1
     - none
   * - fa13b
     - 13A with module 2's inputs swapped
     - SW.gate on SUM (2 drops) and S_N (X) at 111
   * - three_state
     - inverter with an enable, with and without its Liberty
     - none with it, SW.float on Y while EN = 0 without it

The tests also give the deck garbled netlists (an unparsed line, an unknown statement, each of
.param, .global, .include, .lib and .model, a resistor, another model, a subcircuit call, a MOS
with three nets, no VDD port, another subcircuit name), garbled settings (among them outputs that
differ from the pins of the function table, each way round), a missing netlist and a missing
settings file, each of which must exit 2.

Two cases are listed as misses (pytest xfail, strict), because the rule counts drops and not
widths. The 0.3 um restorer of restore_QP is meant to lose against the 1 um NMOS of Q's inverter,
and the two write devices of write_differential_PQ are meant to flip the latch together, yet the
rule drives the written net to both levels in each.

2. Findings on the library
--------------------------

The findings below come from one run on the development machine over commit acb26f3 of branch
swing-fix. The netlists were copied from build/extracted of the main worktree, where main stood
at b0dedaf, and were not made again. The deck was run as ``taskset -c 0,1 make decks``, which
exited 0. The same five cells given to
``klayout -b -r oxadderdeck/decks/swing.py`` with ``-rd cell=`` also exited 0 and wrote JSON
reports equal byte for byte. The deck of main at 6113bf8, whose swing.py equals that of b0dedaf,
run on the same netlists gave the same verdicts, vectors, weak levels and leaking devices, and
the run differs from it only in the fights listed below. The verdicts are given in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Vectors
     - Verdict
     - Findings
     - Judged nets
   * - oxa_fa28_1
     - 8
     - pass
     - 0
     - CO, CO_N, S, S_N
   * - oxa_fa18a_1
     - 8
     - pass
     - 0
     - CARRY, CO_N, MID, MID_N, SUM, S_N
   * - oxa_fa9b_1
     - 8
     - pass
     - 0
     - CARRY, CO_N, MID, MID_N, SUM, S_N
   * - oxa_fa13a_1
     - 8
     - pass
     - 0
     - CARRY, CO_N, MID, MID_N, SUM, S_N
   * - oxa_xor2_1
     - 4
     - pass
     - 0
     - X, XN

No vector of the library has stored values, every vector settled, and no net is driven to both
levels, the stack nodes included. The one listed fight is that of oxa_fa18a_1 at 011 and 101,
where MID is given its driven strong 0 over the loop's weak 1 (1 drop) through X10 and X14 (XN5
and XN4 of the schematic), as section 1.2 describes. The weak levels of the
run are given in the following table (vectors as A B CI, or A B for oxa_xor2_1). All of them
have 1 drop except where stated.

.. list-table::
   :header-rows: 1

   * - Cell
     - Net
     - Weak 1 at
     - Weak 0 at
   * - oxa_fa28_1
     - N1, N2, N5, N6, N7 (stack nodes)
     - none
     - N1 110, N2 101, N5 111, N6 100, N7 010 and 100
   * - oxa_fa28_1
     - N3, N4, N8, N9, N10 (stack nodes)
     - N3 001, N4 010, N8 000, N9 011, N10 011 and 101
     - none
   * - oxa_fa18a_1
     - MID
     - 110, 111
     - none
   * - oxa_fa18a_1
     - SUM
     - 001, 111
     - none
   * - oxa_fa18a_1
     - CARRY
     - 011, 101
     - 000, 001
   * - oxa_fa18a_1
     - N1, N2 (stack nodes)
     - none
     - N1 100 and 101, N2 011 and 101
   * - oxa_fa9b_1
     - MID
     - 110, 111
     - none
   * - oxa_fa9b_1
     - SUM
     - 001, 111
     - 000, 110
   * - oxa_fa9b_1
     - CARRY
     - 011, 101
     - 000, 001
   * - oxa_fa9b_1
     - D
     - 001, and 111 with 2 drops
     - none
   * - oxa_fa9b_1
     - N1 (stack node)
     - none
     - 100, 101
   * - oxa_fa13a_1
     - MID
     - 110, 111
     - none
   * - oxa_fa13a_1
     - SUM
     - 001, 111
     - 000, 110
   * - oxa_fa13a_1
     - CARRY
     - 011, 101
     - 000, 001
   * - oxa_fa13a_1
     - N1 (stack node)
     - none
     - 100, 101
   * - oxa_xor2_1
     - XN
     - 11
     - 01

The leaking devices of the run are given in the following table. The report names the devices
of the extracted netlist, and the schematic name beside each was found by matching the device
kind, gate and diffusion nets with cells/CELL/CELL.spice.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device (schematic)
     - Gate
     - Vectors
   * - oxa_fa18a_1
     - X2 (XP3, MID inverter)
     - MID
     - 110, 111
   * - oxa_fa18a_1
     - X8 (XP5, second SER XNOR)
     - MID
     - 110, 111
   * - oxa_fa18a_1
     - X5 (XP7, Sum restoring inverter)
     - SUM
     - 001, 111
   * - oxa_fa18a_1
     - X6 (XP8) and X4 (XN8), carry restoring inverter
     - CARRY
     - 011 and 101 (XP8), 000 and 001 (XN8)
   * - oxa_fa9b_1
     - X4 (XP3, MID inverter)
     - MID
     - 110, 111
   * - oxa_fa9b_1
     - X2 (XP4, G-XNOR inner inverter)
     - MID
     - 110, 111
   * - oxa_fa9b_1
     - X7 (XP7) and X11 (XN7), Sum restoring inverter
     - SUM
     - 001 and 111 (XP7), 000 and 110 (XN7)
   * - oxa_fa9b_1
     - X5 (XP8) and X12 (XN8), carry restoring inverter
     - CARRY
     - 011 and 101 (XP8), 000 and 001 (XN8)
   * - oxa_fa13a_1
     - X6 (XP3, INV XNOR inner inverter)
     - MID
     - 110, 111
   * - oxa_fa13a_1
     - X9 (XP6) and X0 (XN6), Sum restoring inverter
     - SUM
     - 001 and 111 (XP6), 000 and 110 (XN6)
   * - oxa_fa13a_1
     - X3 (XP7) and X8 (XN7), carry restoring inverter
     - CARRY
     - 011 and 101 (XP7), 000 and 001 (XN7)
   * - oxa_xor2_1
     - X0 (XP3) and X1 (XN3), restoring inverter
     - XN
     - 11 (XP3), 01 (XN3)

oxa_fa28_1 has no leaking device, and its weak levels are all on stack nodes, which no gate or
pin reaches. In oxa_xor2_1, XN is a weak 1 at A = B = 1 through XN2 and a weak 0 at A = 0, B = 1,
where XP2 passes D = 0, so both devices of the restoring inverter appear in the listing.

In oxa_fa9b_1 the inner inverter of module 2 (XP4, XN4) returns its NMOS source to CI. At
A = B = 1 MID is a weak 1, which holds XP4 off as a leaking device and lets XN4 pass CI with
the gate's drop added, so D is a weak 1 of 2 drops at 111. D touches only sources and drains,
and its one path onward, XP5 into SUM, is off while CI = 1, so the doubly weak D reaches no gate
or pin and the cell passes. At 110 XN4 passes CI = 0 to D while XP4 is held off by the weak MID,
which is the static current through CI that the diffusion-input rule is to measure.

2.1 The 9B fault
~~~~~~~~~~~~~~~~

signoff's fault fa9b_no_restorer applies tests/faults/fa9b_no_restorer.patch to a copy of the
project, which removes the Sum restoring inverter of oxa_fa9b_1 so that S_N is the pass
network's Sum node, draws the cell again and extracts it. ``make fault-copy`` builds the same
copy in build/faults/fa9b_no_restorer. Its run over e2c4083 (2026-12-20) gave four findings, all
SW.pin on S_N: a weak 0 (1 drop) at 000 and 110 and a weak 1 (1 drop) at 001 and 111. Its run
over 647b766 of branch swing-fix, whose deck equals that of acb26f3, gave the same four findings
and no fight. signoff's faults check, run with ``--only faults`` over af276ea of branch
swing-deck, passed on all three faults, this one included, and it runs the fault in every CI run
(3 of 3 in the CI run of 45a182c).

