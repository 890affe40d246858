# oxadderdeck

KLayout Python QA decks for IHP SG13G2 cells, and the library of pass-transistor cells that
proves them, double-height full adders and a single-height XOR2 (1.2 V, sg13_lv_nmos and
sg13_lv_pmos). The kit's
DRC and LVS pass a cell whenever its layout matches its schematic. The swing rule of this
project also catches a Sum a threshold below VDD; the decks that are to catch an XOR powered by
its input and a middle rail on the wrong net (the diffusion-input rule and the template deck)
are not built yet.

## 1. Getting started

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models,
KLayout's Python module in `$PYTHON_EXE` (or `python3`), GNU make, the sign-off command
`signoff`, and OpenROAD with OpenROAD-flow-scripts, whose flow folder (with the ihp-sg13g2
platform) `$FLOW_HOME` must name. The block and the pin-access test need the flow, and both
fail with a message where `$FLOW_HOME` or `openroad` is missing. The commands are given in the
following table. The first two do all the set-up on a fresh machine.

| command | what it does |
|---|---|
| `make library` | the main job: a Python environment in build/venv, every cell under cells/ generated into build/gds and build/lef, the extracted netlists in build/extracted, the characterisation runs in build/char with their Liberty in build/lib and Verilog in build/verilog, and then the views copied as `make views` does |
| `make check` | the tests: each stage (install, generate, extract, characterise, block, decks, pytest, signoff) under a time guard of 1.5 times its budget and the whole run under a guard of 58 minutes, ending with `signoff run signoff/oxadderdeck.toml` |
| `make block` | the routed block of block/ through OpenROAD-flow-scripts into build/block/orfs, with 6_final.odb and 6_final.gds copied to build/block for signoff's routed check (needs `make cells`, and lef/ equal to the built LEF, as `make views` leaves it) |
| `make decks` | the swing rule on the extracted netlist of every cell under cells/, with a JSON report and a KLayout marker database for each cell in build/decks/swing (needs `make extract`); every cell must pass |
| `make fault-copy` | the 9B fault copy of the claims bench in build/faults/fa9b_no_restorer: the committed tree with tests/faults/fa9b_no_restorer.patch applied, oxa_fa9b_1 drawn again and every cell extracted, and the swing rule's report on it, which must fail (needs `make cells`) |
| `make views` | the copy step alone: build/lef/oxa_cells.lef into lef/, both Liberty files of build/lib into lib/ and build/verilog/oxa_cells.v into verilog/, with nothing rebuilt, so a missing file stops it |
| `make results RUN="..."` | doc/results.rst from the reports and Liberty files in build/ (area, worst delay and slew, leakage and internal energy of every adder, the ratios against oxa_fa28_1 and the kit's own cells, the ten-transistor adder paper's claims as stretch rows, and oxa_xor2_1 against sg13g2_xor2_1 once it is characterised, which needs the logs of `make drive`), naming the run given |
| `make drive` | the XOR2 driver bench, benches/drive/xor2_drive.sp, on sg13g2_xor2_1 and oxa_xor2_1 at the typical corner into build/drive, each beside the sum of the Liberty delays of the kit's inverter and the cell (Results, section 5); it fails where the two differ by more than 10% |
| `make levels` | the level bench (every output and flagged inner net through the 57-vector sequence at both corners) and the claims bench (the swing rule's claims held static at the typical corner) on the extracted netlists and the swing reports of `make decks` and `make fault-copy` (or those in CLAIMS=...), with the two probes that check them, written to doc/levels.rst; run by hand, not part of `make check` |
| `make char-step` | the time-step comparison of the characteriser (Characterisation, section 1.3), run by hand because it takes minutes and is not part of `make check` |

The stage budgets are set in the Makefile. A stage that runs past its guard is stopped with its
whole process tree, nested makes and ngspice included, and fails with its name.

`.ci/run` runs `make check`. The last line of `signoff` is the verdict: only **SIGNOFF PASS**
is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items,
signoff/pending, which `make check` prints first.

## 2. Layout

| folder | contents |
|---|---|
| cells/CELL/ | the hand-written schematic CELL.spice and the settings CELL.toml (generator, outputs and their functions) |
| cells/characterise.toml | the characterisation settings of the library (indices, thresholds, simulator options, windows) |
| oxadderdeck/ | the generator (placement, wiring, drawing, LEF) |
| oxadderdeck/characterise/ | the characteriser (ngspice runs, Liberty and Verilog) |
| template/ | measure.py, rules.toml (generated from sg13g2_stdcell) and site.lef |
| lef/ | oxa_cells.lef, committed and copied from build/lef by `make views` |
| lib/ | oxa_typ_1p20V_25C.lib and oxa_slow_1p08V_125C.lib, committed and copied from build/lib by `make views` |
| verilog/ | oxa_cells.v, committed and copied from build/verilog by `make views` |
| signoff/ | the sign-off configuration and signoff/pending |
| block/ | the block: its netlist top.v and generator make_top.py, the flow configuration config.mk, constraints and the floorplan, grid and stack scripts |
| oxadderdeck/decks/ | the decks on klayout.db, so far the swing rule, run as `build/venv/bin/python -m oxadderdeck.decks.swing CELL...` (Decks document) |
| oxadderdeck/block/ | the block's checks: supply stacks clear of cell metal, double- and single-height cells on their rails, kept cells, offset cells |
| benches/probes/ | probes of the schematic and of the extracted netlist, run with `benches/probes/run.sh DECK [tt\|ss]` |
| benches/drive/ | the XOR2 driver bench of `make drive` |
| benches/levels/ | the settings of the level and claims benches of `make levels` |
| doc/ | the generator, characterisation, the decks, the static levels and the design review |
| tests/ | pytest tests; cases/ holds the inputs the project writes |

Generated files (GDS, extraction, characterisation runs, reports) stay in build/ and are never
committed. Only the views that `make views` copies are committed.
