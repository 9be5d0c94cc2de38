PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed
SIGNOFF ?= signoff
CONFIGS := ota bias_ref
# sized designs; signoff/ota.toml's rebuilt check also compares the cascoded amplifier's, which has no layout yet
SIZED := ota bias_ref ota_cascode

# Independent steps run side by side on the cores that this process may use. nproc would follow
# OMP_NUM_THREADS as well, which signoff sets to 1 for the builds of its faults.
CORES := $(shell $(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))')
MAKEFLAGS += --jobs=$(CORES) --output-sync=target

# The package runs from this tree's src, not from the path that the venv was installed from, because
# signoff's faults patch a copy of the project and the copy must run its own code.
DIGGMID := env PYTHONPATH=src $(BIN)/python -m diggmid.cli
TIMED = scripts/timed $@

# what the cells are drawn from
CELL_INPUTS := $(wildcard src/diggmid/*.py src/diggmid/*/*.py designs/*.toml)

.PHONY: all tables sized study study-cascode cascode-figures cells picture check-layout check-prediction check-prediction-ref check-equations \
	check-resistance check-junctions pytest signoff test clean schematic-ota_cascode $(addprefix sized-,$(SIZED)) \
	$(addprefix signoff-,$(CONFIGS)) $(addprefix check-junctions-,$(CONFIGS))

all: tables sized signoff

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# one ngspice process for each device, corner and temperature; current tables are kept
tables: $(STAMP)
	$(TIMED) $(DIGGMID) tables --design designs/tables.toml --out build/tables

# The search writes into build/; signoff compares that copy with the committed designs/NAME.sized.toml,
# which every later step reads, so that a fault patched into it reaches the arrays.
sized: $(addprefix sized-,$(SIZED))

$(addprefix sized-,$(SIZED)): sized-%: tables
	$(TIMED) $(DIGGMID) size --design designs/$*.toml --tables build/tables --out build/$*.sized.toml

# The study reads the offset bench's sigma from the last signoff run, and runs the headroom on the schematic itself.
study: tables
	$(DIGGMID) study --design designs/ota.toml --sized designs/ota.sized.toml --tables build/tables --out docs/ota-sizing.md \
		--values build/signoff/ota/spec/values.csv --runs build/study

# The cascoded amplifier's rows on its schematic: signoff's design-time simulation of the signed-off configuration
# with the cascoded schematic in place of the block's. It signs nothing off, and CI does not run it. The benches
# include the block's netlist, which must exist, so the cells come first.
CASCODE_BENCHES := gm noise gm_sweep offset supply ro psrr cmrr icmr thd

cascode-figures: build/cells.done
	$(SIGNOFF) sim signoff/ota.toml $(CASCODE_BENCHES) --schematic -D ota_schematic=build/schematic/ota_cascode.spice \
		--out build/signoff/ota_cascode

# its study reads the offset samples of that simulation
study-cascode: tables
	$(DIGGMID) study --design designs/ota_cascode.toml --sized designs/ota_cascode.sized.toml --tables build/tables \
		--out docs/ota-cascode-sizing.md --values build/signoff/ota_cascode/spec/values.csv --runs build/study_cascode

# `make cells` always draws, as the faults' builds need; the steps that read the cells depend on the stamp,
# which is older than its inputs only when something has changed since the last drawing
cells: $(STAMP)
	$(TIMED)/leaf-ota $(DIGGMID) leaf --design designs/ota.toml --out build
	$(TIMED)/leaf-bias_ref $(DIGGMID) leaf --design designs/bias_ref.toml --out build
	$(TIMED)/leaf-sizes $(DIGGMID) leaf --design designs/leaf_sizes.toml --out build
	$(TIMED)/pitch $(DIGGMID) pitch --design designs/leaf_sizes.toml --out build
	$(TIMED)/resistor $(DIGGMID) resistor --design designs/bias_ref.toml --out build
	$(TIMED)/schematic-bias_ref $(DIGGMID) schematic --sized designs/bias_ref.sized.toml --design designs/bias_ref.toml --out build
	$(TIMED)/array-ota $(DIGGMID) array --design designs/ota.sized.toml --out build
	$(TIMED)/array-bias_ref $(DIGGMID) array --design designs/bias_ref.sized.toml --out build
	$(TIMED)/block-bias_ref $(DIGGMID) block --design designs/bias_ref.sized.toml --out build
	$(TIMED)/block-ota $(DIGGMID) block --design designs/ota.sized.toml --out build
	$(TIMED)/schematic-ota_cascode $(DIGGMID) schematic --sized designs/ota_cascode.sized.toml --out build
	touch build/cells.done

# the cascoded amplifier's schematic, which signoff/ota_cascode.toml judges until the amplifier is drawn; its
# faults' builds write it alone
schematic-ota_cascode: $(STAMP)
	$(TIMED) $(DIGGMID) schematic --sized designs/ota_cascode.sized.toml --out build

build/cells.done: $(STAMP) $(CELL_INPUTS)
	$(MAKE) --no-print-directory cells

# the blocks' pictures in docs/arrays.md, drawn from their GDS; not part of CI
picture: build/cells.done
	$(DIGGMID) picture --gds build/gds/ota.gds --out docs/arrays/ota.png
	$(DIGGMID) picture --gds build/gds/bias_ref.gds --out docs/arrays/bias_ref.png

# every array alone and as it sits in its block
check-layout: build/cells.done
	$(TIMED)/ota $(DIGGMID) check-layout --sized designs/ota.sized.toml --gds-folder build/gds
	$(TIMED)/bias_ref $(DIGGMID) check-layout --sized designs/bias_ref.sized.toml --gds-folder build/gds --block bias_ref

# the sizing's gm and noise against ngspice on the sized schematic, at every corner
check-prediction: tables
	$(TIMED) $(DIGGMID) check-prediction --design designs/ota.toml --sized designs/ota.sized.toml --tables build/tables \
		--out build/prediction

# the reference's predicted output current and noise against ngspice on its sized schematic, at every corner
check-prediction-ref: tables
	$(TIMED) $(DIGGMID) check-prediction-ref --design designs/bias_ref.toml --sized designs/bias_ref.sized.toml \
		--tables build/tables --out build/prediction_ref

# the bipolar hand analysis against the OTA notes' worked example and distortion table
check-equations: $(STAMP)
	$(TIMED) $(DIGGMID) check-equations tests/fixtures/ota_notes_example.toml

# the bias reference's resistor segments against the hand calculation, at tt and -40, 27 and 125 C; all four
# run when the first fails
check-resistance: build/cells.done
	status=0; for cell in unit_rxpo unit_rnd unit_rxpo_series unit_rnd_series; do \
		$(TIMED)/$$cell $(DIGGMID) check-resistance --spice build/spice/$$cell.spice --cell $$cell \
			--out build/resistance || status=1; \
	done; exit $$status

# The tests are spread over the cores by pytest-xdist.
pytest: tables
	mkdir -p build
	$(TIMED) env PYTHONPATH=src $(BIN)/python -m pytest -q -n $(CORES) --junitxml=build/pytest.xml

test: pytest check-layout check-prediction check-prediction-ref check-equations check-resistance

# Each configuration is a target of its own, so both run side by side. signoff shares the cores among its own
# runs and takes the affinity itself. Its faults run make in a copy of the project, which must not join this
# make's job server.
signoff: $(addprefix signoff-,$(CONFIGS))

$(addprefix signoff-,$(CONFIGS)): signoff-%: sized-% build/cells.done
	$(TIMED) env -u MAKEFLAGS -u MAKELEVEL $(SIGNOFF) run signoff/$*.toml

# the rebuilt check of signoff/ota.toml also reads the cascoded amplifier's sized design
signoff-ota: sized-ota_cascode

# The schematics' drain and source junctions against signoff's extraction, for the arrays and the block of each
# configuration. CI runs it after signoff, so it reads the extracted netlists that are there and never starts signoff.
JUNCTION_CELLS_ota := ota_pair ota_mirror_a ota_mirror_b ota_mirror_c ota_bias ota
JUNCTION_CELLS_bias_ref := bias_ref_core bias_ref_mirror bias_ref_startup bias_ref_pullup bias_ref

check-junctions: $(addprefix check-junctions-,$(CONFIGS))

$(addprefix check-junctions-,$(CONFIGS)): check-junctions-%: $(STAMP)
	$(TIMED) $(DIGGMID) check-junctions --config $* $(JUNCTION_CELLS_$*)

clean:
	rm -rf build spec
