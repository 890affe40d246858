# ----------------------------------------------------------------------
# Makefile  build, check and sign off the oxadderdeck library
# ----------------------------------------------------------------------

PYTHON_BASE ?= $(or $(PYTHON_EXE),python3)
VENV        := build/venv
PY          := $(VENV)/bin/python
STAGE       := tools/stage
CONFIG      := signoff/oxadderdeck.toml
export PDK  := ihp-sg13g2

# stage budgets in minutes on 2 cores, each guard 1.5 times its budget
BUDGET_INSTALL      := 2
BUDGET_GENERATE     := 3
BUDGET_EXTRACT      := 1
BUDGET_CHARACTERISE := 12
BUDGET_BLOCK        := 6
BUDGET_DECKS        := 2
BUDGET_PYTEST       := 2
BUDGET_SIGNOFF      := 12

# whole run
# Its budget is the sum of the stage budgets, and its guard ends inside the hour of the CI job.
BUDGET_WHOLE_RUN    := $(shell echo $$(( $(BUDGET_INSTALL) + $(BUDGET_GENERATE) + $(BUDGET_EXTRACT) \
                         + $(BUDGET_CHARACTERISE) + $(BUDGET_BLOCK) + $(BUDGET_DECKS) + $(BUDGET_PYTEST) \
                         + $(BUDGET_SIGNOFF) )))
GUARD_WHOLE_RUN     := 58

.PHONY: library check stages install cells extract characterise char-step views block decks results drive \
        fault-copy levels test signoff template pending clean

# Targets are built one at a time in the order listed, because every stage uses both cores.
.NOTPARALLEL:

# main job: the library views from source
library: install cells extract characterise views

# every test and the whole sign-off run, each stage under its time guard
check: pending
	$(STAGE) --guard $(GUARD_WHOLE_RUN) whole-run $(BUDGET_WHOLE_RUN) $(MAKE) --no-print-directory stages

stages:
	$(STAGE) install      $(BUDGET_INSTALL)      $(MAKE) --no-print-directory install
	$(STAGE) generate     $(BUDGET_GENERATE)     $(MAKE) --no-print-directory cells
	$(STAGE) extract      $(BUDGET_EXTRACT)      $(MAKE) --no-print-directory extract
	$(STAGE) characterise $(BUDGET_CHARACTERISE) $(MAKE) --no-print-directory characterise
	$(STAGE) block        $(BUDGET_BLOCK)        $(MAKE) --no-print-directory block
	$(STAGE) decks        $(BUDGET_DECKS)        $(MAKE) --no-print-directory decks
	$(STAGE) pytest       $(BUDGET_PYTEST)       $(MAKE) --no-print-directory test
	$(STAGE) signoff      $(BUDGET_SIGNOFF)      $(MAKE) --no-print-directory signoff

install: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON_BASE) -c "import klayout.db" || { echo "$(PYTHON_BASE) has no klayout module" >&2; exit 1; }
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

cells: install
	$(PY) -m oxadderdeck.generator

extract:
	signoff extract $(CONFIG)

# needs the netlists of make extract
characterise: install
	$(PY) -m oxadderdeck.characterise

# time-step comparison, run by hand because it takes minutes
char-step: install
	$(PY) -m oxadderdeck.characterise --step-check

# The committed views follow the built ones. Nothing is rebuilt here, and every file is named,
# so a missing one stops the copy.
views:
	mkdir -p lib verilog
	cp build/lef/oxa_cells.lef             lef/oxa_cells.lef
	cp build/lib/oxa_typ_1p20V_25C.lib     lib/oxa_typ_1p20V_25C.lib
	cp build/lib/oxa_slow_1p08V_125C.lib   lib/oxa_slow_1p08V_125C.lib
	cp build/verilog/oxa_cells.v           verilog/oxa_cells.v

# ----------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------

BLOCK_WORK    := build/block/orfs
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/oxa_block/base
BLOCK_LOGS    := $(BLOCK_WORK)/logs/ihp-sg13g2/oxa_block/base
BLOCK_REPORT  = BLOCK_RESULTS=$(BLOCK_RESULTS) PROJECT_DIR=$(CURDIR)
ORFS          = $(MAKE) --no-print-directory -C $(BLOCK_WORK) -f $(FLOW_HOME)/Makefile \
                DESIGN_CONFIG=$(CURDIR)/block/config.mk NUM_CORES=$$(nproc)
OPENROAD_PY   = PYTHONPATH=$(CURDIR) openroad -python -exit

block:
	@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" -a -d "$(FLOW_HOME)/platforms/ihp-sg13g2" || \
	  { echo "block: OpenROAD-flow-scripts not found; set FLOW_HOME to its flow folder" >&2; exit 1; }
	@command -v openroad >/dev/null || { echo "block: openroad is not installed" >&2; exit 1; }
	@cmp -s build/lef/oxa_cells.lef lef/oxa_cells.lef || \
	  { echo "block: build/lef/oxa_cells.lef is missing or differs from lef/oxa_cells.lef, so the" \
	         "cells' GDS in build/gds does not match the LEF the flow reads (make cells, make views)" >&2; \
	    exit 1; }
	rm -rf build/block
	mkdir -p $(BLOCK_WORK)
	$(ORFS) finish
	$(OPENROAD_PY) oxadderdeck/block/stacks.py check --odb $(BLOCK_RESULTS)/6_final.odb
	$(OPENROAD_PY) oxadderdeck/block/placement.py --odb $(BLOCK_RESULTS)/6_final.odb
	$(OPENROAD_PY) oxadderdeck/block/kept.py --netlist block/top.v --odb $(BLOCK_RESULTS)/6_final.odb
	$(OPENROAD_PY) oxadderdeck/block/offsets.py --odb $(BLOCK_RESULTS)/6_final.odb
	$(BLOCK_REPORT) BLOCK_CORNER=typ_1p20V_25C   openroad -exit -no_init -no_splash block/report.tcl \
	  > build/block/report.txt
	$(BLOCK_REPORT) BLOCK_CORNER=slow_1p08V_125C openroad -exit -no_init -no_splash block/report.tcl \
	  >> build/block/report.txt
	grep -E "^(cells|core_|cell_area|utilisation|corner|clock_period|worst slack|tns|carry_chain|parity_tree)" build/block/report.txt
	$(PY) -m oxadderdeck.block.gate --report build/block/report.txt \
	  --route-log $(BLOCK_LOGS)/5_2_route.log --final-log $(BLOCK_LOGS)/6_report.log
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/block/

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

LIBRARY_CELLS := $(sort $(notdir $(patsubst %/,%,$(wildcard cells/*/))))

# swing rule on every cell's extracted netlist (make extract first)
decks: install
	$(PY) -m oxadderdeck.decks.swing $(LIBRARY_CELLS)

# doc/results.rst from the views and reports in build/, naming the run that made them
results: install
	@test -n "$(RUN)" || { echo "results: name the run that made build/, as RUN=\"...\"" >&2; exit 1; }
	$(PY) -m oxadderdeck.study.results --run "$(RUN)"

# XOR2 behind a kit inverter at the typical corner, one ngspice run for each cell (Results,
# section 5); oxa_xor2_1 needs make library
drive: install
	$(PY) -m oxadderdeck.study.drive

# The 9B fault copy for the claims bench, planted as signoff's fault fa9b_no_restorer is: the
# committed tree with the fault's patch, that cell drawn again and every cell extracted. The
# swing rule must fail it (exit 1); its report is kept under the fault's name.
FAULT_COPY   := build/faults/fa9b_no_restorer

fault-copy: install
	rm -rf $(FAULT_COPY)
	mkdir -p $(FAULT_COPY)/build build/decks/swing
	git archive HEAD | tar -x -C $(FAULT_COPY)
	cd $(FAULT_COPY) && patch -p1 --quiet < tests/faults/fa9b_no_restorer.patch
	cp -r build/gds $(FAULT_COPY)/build/
	cd $(FAULT_COPY) && $(CURDIR)/$(PY) -m oxadderdeck.generator oxa_fa9b_1
	cd $(FAULT_COPY) && signoff extract $(CONFIG)
	$(PY) -m oxadderdeck.decks.swing oxa_fa9b_1 --extracted $(FAULT_COPY)/build/extracted \
	  --cells $(FAULT_COPY)/cells --out $(FAULT_COPY)/decks; test $$? -eq 1
	cp $(FAULT_COPY)/decks/oxa_fa9b_1.json build/decks/swing/fa9b_no_restorer.json

# Static levels and the swing rule's claims, doc/levels.rst (needs make cells, make extract, make
# decks and make fault-copy, or swing reports in CLAIMS with the fault copy's report); run on
# request.
CLAIMS       ?= build/decks/swing
FAULT_CLAIMS ?= $(CLAIMS)/fa9b_no_restorer.json

levels: install
	$(PY) -m oxadderdeck.study.levels --claims $(CLAIMS)
	$(PY) -m oxadderdeck.study.claims --claims $(CLAIMS) --fault $(FAULT_CLAIMS)
	benches/probes/run.sh benches/probes/fa18a_sequence.sp tt
	benches/probes/run.sh benches/probes/fa9b_claims.sp tt
	$(PY) -m oxadderdeck.study.levels_doc \
	  --command "make levels CLAIMS=$(CLAIMS) FAULT_CLAIMS=$(FAULT_CLAIMS)"

# two workers, one a core, because most tests wait on an OpenROAD or ngspice process
# Each worker is given one test at a time, and tests/conftest.py hands out the long ones first,
# so that the two workers end together. The slowest tests are listed to keep that list current.
test: install
	$(PY) -m pytest -q -p no:cacheprovider -n 2 --dist load --maxschedchunk 1 --durations 10 tests

signoff:
	signoff run $(CONFIG)

template: install
	$(PY) template/measure.py

pending:
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

clean:
	rm -rf build
