# towlna: build, design runs and checks

PYTHON_BASE ?= $(firstword $(wildcard /root/.pyenv/versions/3.11*/bin/python3 /usr/bin/python3) python3)
BUILD := build
VENV := $(BUILD)/venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)
SIM_BENCHES := sparam noise stability tran power buffer sense bias testmode

.PHONY: all venv test sim tables gainplane crossed plots plots-model layout extract branches model cosim check clean

all: venv

venv: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

test: $(STAMP)
	$(PY) -m pytest -q

# sequencer image for the d_cosim instance of the testmode bench
# The wrapper goes first, so that its timescale also holds for towlna_seq.
cosim: $(BUILD)/towlna_seq.vvp

$(BUILD)/towlna_seq.vvp: rtl/towlna_seq_cosim.sv rtl/towlna_seq.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -s towlna_seq_cosim -o $@ $^

# whole circuit at the typical corner
sim: $(STAMP) cosim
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

# capacitance-only extraction of the drawn stages, build/extracted/CELL.spice
STAGES := lna_stage1 lna_stage2
extract: layout
	signoff extract signoff/towlna_core.toml $(STAGES)

# extracted stages with every npn13G2 on its own base, collector and emitter node, joined through
# twice the drawn pieces' estimated inductance, build/branches/CELL.spice
# It reads build/gds/CELL.branches.json and the placements of Magic's extraction.
branches: $(STAMP) extract
	$(PY) -m towlna.design.branches --factor 2 --out $(BUILD)/branches $(STAGES)

# datasheet plots: S-parameters and noise figure at each corner, and one test-mode reading at tt
# The testmode run takes about half an hour.
CORNERS := tt slow_hot slow_cold fast_cold
RUNS := $(BUILD)/signoff/towlna.sim
plots: $(STAMP) cosim
	@mkdir -p $(BUILD)/plots
	@for corner in $(CORNERS); do \
		signoff sim signoff/towlna.toml sparam --corner $$corner --samples 0 || exit 1; \
		cp $(RUNS).sparam/spec/sparam/$$corner/sparam.raw $(BUILD)/plots/sparam_$$corner.raw || exit 1; \
		signoff sim signoff/towlna.toml noise --corner $$corner --samples 0 || exit 1; \
		cp $(RUNS).noise/spec/noise/$$corner/noise_sweep.raw $(BUILD)/plots/noise_$$corner.raw || exit 1; \
	done
	signoff sim signoff/towlna.toml testmode --corner tt --samples 0
	cp $(RUNS).testmode/spec/testmode/tt/testmode_levels.raw $(BUILD)/plots/testmode_tt.raw
	$(PY) -m towlna.design.plots $(BUILD)/plots

# model against transistors at each corner, from the model bench
plots-model: $(STAMP) model
	@mkdir -p $(BUILD)/plots
	@for corner in $(CORNERS); do \
		signoff sim signoff/towlna.toml model --corner $$corner --samples 0 || exit 1; \
		cp $(RUNS).model/spec/model/$$corner/model.json $(BUILD)/plots/model_$$corner.json || exit 1; \
	done
	$(PY) -m towlna.design.plots model $(BUILD)/plots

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

# behavioural model, compiled for ngspice's OSDI
model: $(BUILD)/models/towlna.osdi

$(BUILD)/models/towlna.osdi: models/towlna.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Every configuration runs even after one fails, so that each verdict is printed.
check: test layout model cosim branches
	@failed=""; \
	for config in $(sort $(filter-out $(LOCKED),$(CONFIGS))); do \
		echo "== signoff run $$config"; \
		signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

clean:
	rm -rf $(BUILD)
