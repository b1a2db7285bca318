# towlna: build, design runs and checks

PYTHON_BASE ?= $(firstword $(wildcard /root/.pyenv/versions/3.11*/bin/python3 /usr/bin/python3) python3)
BUILD := build
VENV := $(BUILD)/venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)
SIM_BENCHES := sparam noise stability tran power buffer sense bias testmode

.PHONY: all venv test sim tables gainplane crossed plots layout check clean

all: venv

venv: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

test: $(STAMP)
	$(PY) -m pytest -q

# whole circuit at the typical corner
sim: $(STAMP)
	@for bench in $(SIM_BENCHES); do \
		signoff sim signoff/towlna.toml $$bench --corner tt --samples 0 || exit 1; \
	done

tables: $(STAMP)
	$(PY) -m towlna.design.tables

gainplane: $(STAMP)
	$(PY) -m towlna.design.gainplane

# drawn stages, build/gds/CELL.gds and doc/plots/CELL.png
layout: $(STAMP)
	$(PY) layout/stages.py $(BUILD)/gds doc/plots

# datasheet plot of the S-parameters at each corner
CORNERS := tt slow_hot slow_cold fast_cold
plots: $(STAMP)
	@mkdir -p $(BUILD)/plots
	@for corner in $(CORNERS); do \
		signoff sim signoff/towlna.toml sparam --corner $$corner --samples 0 || exit 1; \
		cp $(BUILD)/signoff/towlna.sim.sparam/spec/sparam/$$corner/sparam.raw $(BUILD)/plots/sparam_$$corner.raw || exit 1; \
	done
	$(PY) -m towlna.design.plots $(BUILD)/plots

# each block's shortest bench at the crossed corners of design/crossed.toml, outside CI
# Every run goes on after a failure, so that the table shows all of them. CROSSED_FLAGS=--schematic
# runs the drawn stages from their schematics.
CROSSED_FLAGS ?=
crossed: $(STAMP)
	@mkdir -p $(BUILD)/crossed
	@rm -f $(BUILD)/crossed/*.log $(BUILD)/crossed/table.md
	@$(PY) -m towlna.design.crossed plan | while read corner bench; do \
		echo "== $$bench at $$corner"; \
		signoff sim design/crossed.toml $$bench --corner $$corner --samples 0 $(CROSSED_FLAGS) < /dev/null > $(BUILD)/crossed/$$corner.$$bench.log 2>&1; \
		head -n 1 $(BUILD)/crossed/$$corner.$$bench.log; \
	done
	$(PY) -m towlna.design.crossed table $(BUILD)/crossed $(CROSSED_FLAGS)

check: test layout
	@for config in $(filter-out $(LOCKED),$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
