PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed
SIGNOFF ?= signoff
CONFIGS := ota bias_ref

.PHONY: all cells signoff test clean

all: signoff

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

cells: $(STAMP)
	$(BIN)/diggmid leaf --design designs/ota.toml --out build
	$(BIN)/diggmid leaf --design designs/leaf_sizes.toml --out build

# every configuration runs even when an earlier one fails
signoff: cells
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run signoff/$$config.toml || status=1; done; exit $$status

test: $(STAMP)
	mkdir -p build
	$(BIN)/python -m pytest -q --junitxml=build/pytest.xml

clean:
	rm -rf build spec
