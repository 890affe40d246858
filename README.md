# oxadderdeck

KLayout Python QA decks for IHP SG13G2 cells, and the library of double-height
pass-transistor full adders that proves them (1.2 V, sg13_lv_nmos and sg13_lv_pmos). The kit's
DRC and LVS pass a cell whenever its layout matches its schematic; the decks of this project
also catch a Sum a threshold below VDD, an XOR powered by its input, and a middle rail on the
wrong net.

## 1. Getting started

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module in
`$PYTHON_EXE` (or `python3`), GNU make, and the sign-off command `signoff`. Two commands do all
the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make library` | the main job: a Python environment in build/venv, every cell under cells/ generated into build/gds and build/lef, lef/oxa_cells.lef renewed, and the extracted netlists in build/extracted |
| `make check` | the tests: each stage (install, generate, extract, pytest, signoff) under a time guard of 1.5 times its budget, ending with `signoff run signoff/oxadderdeck.toml` |

`.ci/run` runs `make check`. The last line of `signoff` is the verdict: only **SIGNOFF PASS**
is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items,
signoff/pending, which `make check` prints first.

## 2. Layout

| folder | contents |
|---|---|
| cells/CELL/ | the hand-written schematic CELL.spice and the generator settings CELL.toml |
| oxadderdeck/ | the generator (placement, wiring, drawing, LEF) |
| template/ | measure.py, rules.toml (generated from sg13g2_stdcell) and site.lef |
| lef/ | oxa_cells.lef, generated and committed |
| signoff/ | the sign-off configuration and signoff/pending |
| benches/probes/ | schematic probes run with `benches/probes/run.sh DECK [tt\|ss]` |
| doc/ | the generator, characterisation and the design review |
| tests/ | pytest tests; cases/ holds the inputs the project writes |

Generated files (GDS, extraction, reports) stay in build/ and are never committed.
