# ----------------------------------------------------------------------
# Makefile  build, check and sign off the oxadderdeck library
# ----------------------------------------------------------------------

PYTHON_BASE ?= $(or $(PYTHON_EXE),python3)
VENV        := build/venv
PY          := $(VENV)/bin/python
STAGE       := tools/stage
CONFIG      := signoff/oxadderdeck.toml
export PDK  := ihp-sg13g2

# stage budgets in minutes, from the plan's CI table
BUDGET_INSTALL  := 3
BUDGET_GENERATE := 3
BUDGET_EXTRACT  := 1
BUDGET_PYTEST   := 2
BUDGET_SIGNOFF  := 20

.PHONY: library check install cells views extract test signoff template pending clean

# main job: the library views from source
library: install cells views extract

# every test and the whole sign-off run, each stage under its time guard
check: pending
	$(STAGE) install  $(BUDGET_INSTALL)  $(MAKE) --no-print-directory install
	$(STAGE) generate $(BUDGET_GENERATE) $(MAKE) --no-print-directory cells
	$(STAGE) extract  $(BUDGET_EXTRACT)  $(MAKE) --no-print-directory extract
	$(STAGE) pytest   $(BUDGET_PYTEST)   $(MAKE) --no-print-directory test
	$(STAGE) signoff  $(BUDGET_SIGNOFF)  $(MAKE) --no-print-directory signoff

install: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON_BASE) -c "import klayout.db" || { echo "$(PYTHON_BASE) has no klayout module" >&2; exit 1; }
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

cells: install
	$(PY) -m oxadderdeck.generator

# the committed abstract follows the generated one
views: cells
	cp build/lef/oxa_cells.lef lef/oxa_cells.lef

extract:
	signoff extract $(CONFIG)

test: install
	$(PY) -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run $(CONFIG)

template: install
	$(PY) template/measure.py

pending:
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

clean:
	rm -rf build
