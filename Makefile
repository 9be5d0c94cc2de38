PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed
SIGNOFF ?= signoff
CONFIGS := ota bias_ref

# The package runs from this tree's src, not from the path that the venv was installed from, because
# signoff's faults patch a copy of the project and the copy must run its own code.
DIGGMID := PYTHONPATH=src $(BIN)/python -m diggmid.cli

.PHONY: all tables cells check-layout signoff test clean

all: tables signoff

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# one ngspice process for each device, corner and temperature; current tables are kept
tables: $(STAMP)
	$(DIGGMID) tables --design designs/tables.toml --out build/tables

cells: $(STAMP)
	$(DIGGMID) leaf --design designs/ota.toml --out build
	$(DIGGMID) leaf --design designs/leaf_sizes.toml --out build
	$(DIGGMID) array --design designs/ota.toml --out build

check-layout: cells
	$(DIGGMID) check-layout build/gds/ota_pair.gds

# every configuration runs even when an earlier one fails
signoff: cells
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run signoff/$$config.toml || status=1; done; exit $$status

test: tables
	mkdir -p build
	PYTHONPATH=src $(BIN)/python -m pytest -q --junitxml=build/pytest.xml
	$(MAKE) --no-print-directory check-layout

clean:
	rm -rf build spec
