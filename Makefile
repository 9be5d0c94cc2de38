PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed
SIGNOFF ?= signoff
CONFIGS := ota bias_ref

# The package runs from this tree's src, not from the path that the venv was installed from, because
# signoff's faults patch a copy of the project and the copy must run its own code.
DIGGMID := PYTHONPATH=src $(BIN)/python -m diggmid.cli

.PHONY: all tables sized study cells picture check-layout check-prediction check-prediction-ref check-equations check-resistance signoff test clean

all: tables sized signoff

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# one ngspice process for each device, corner and temperature; current tables are kept
tables: $(STAMP)
	$(DIGGMID) tables --design designs/tables.toml --out build/tables

# The search writes into build/; signoff compares that copy with the committed designs/ota.sized.toml,
# which every later step reads, so that a fault patched into it reaches the arrays.
sized: tables
	$(DIGGMID) size --design designs/ota.toml --tables build/tables --out build/ota.sized.toml
	$(DIGGMID) size --design designs/bias_ref.toml --tables build/tables --out build/bias_ref.sized.toml

# The study reads the offset bench's sigma from the last signoff run, and runs the headroom on the schematic itself.
study: tables
	$(DIGGMID) study --design designs/ota.toml --sized designs/ota.sized.toml --tables build/tables --out docs/ota-sizing.md \
		--values build/signoff/ota/spec/values.csv --runs build/study

cells: $(STAMP)
	$(DIGGMID) leaf --design designs/ota.toml --out build
	$(DIGGMID) leaf --design designs/bias_ref.toml --out build
	$(DIGGMID) leaf --design designs/leaf_sizes.toml --out build
	$(DIGGMID) pitch --design designs/leaf_sizes.toml --out build
	$(DIGGMID) resistor --design designs/bias_ref.toml --out build
	$(DIGGMID) schematic --sized designs/bias_ref.sized.toml --design designs/bias_ref.toml --out build
	$(DIGGMID) array --design designs/ota.sized.toml --out build
	$(DIGGMID) array --design designs/bias_ref.sized.toml --out build
	$(DIGGMID) block --design designs/bias_ref.sized.toml --out build
	$(DIGGMID) block --design designs/ota.sized.toml --out build

# the blocks' pictures in docs/arrays.md, drawn from their GDS; not part of CI
picture: cells
	$(DIGGMID) picture --gds build/gds/ota.gds --out docs/arrays/ota.png
	$(DIGGMID) picture --gds build/gds/bias_ref.gds --out docs/arrays/bias_ref.png

# every array alone and as it sits in its block
check-layout: cells
	$(DIGGMID) check-layout --sized designs/ota.sized.toml --gds-folder build/gds
	$(DIGGMID) check-layout --sized designs/bias_ref.sized.toml --gds-folder build/gds --block bias_ref

# the sizing's gm and noise against ngspice on the sized schematic, at every corner
check-prediction: tables
	$(DIGGMID) check-prediction --design designs/ota.toml --sized designs/ota.sized.toml --tables build/tables \
		--out build/prediction

# the reference's predicted output current and noise against ngspice on its sized schematic, at every corner
check-prediction-ref: tables
	$(DIGGMID) check-prediction-ref --design designs/bias_ref.toml --sized designs/bias_ref.sized.toml \
		--tables build/tables --out build/prediction_ref

# the bipolar hand analysis against the OTA notes' worked example and distortion table
check-equations: $(STAMP)
	$(DIGGMID) check-equations tests/fixtures/ota_notes_example.toml

# the bias reference's resistor segments against the hand calculation, at tt and -40, 27 and 125 C; both run
# when the first fails
check-resistance: cells
	status=0; for cell in unit_rxpo unit_rnd unit_rxpo_series unit_rnd_series; do \
		$(DIGGMID) check-resistance --spice build/spice/$$cell.spice --cell $$cell --out build/resistance || status=1; \
	done; exit $$status

# every configuration runs even when an earlier one fails
signoff: cells sized
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run signoff/$$config.toml || status=1; done; exit $$status

test: tables
	mkdir -p build
	PYTHONPATH=src $(BIN)/python -m pytest -q --junitxml=build/pytest.xml
	$(MAKE) --no-print-directory check-layout
	$(MAKE) --no-print-directory check-prediction
	$(MAKE) --no-print-directory check-prediction-ref
	$(MAKE) --no-print-directory check-equations
	$(MAKE) --no-print-directory check-resistance

clean:
	rm -rf build spec
