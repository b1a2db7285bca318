# towlna: build, design runs and checks

PYTHON_BASE ?= $(firstword $(wildcard /root/.pyenv/versions/3.11*/bin/python3 /usr/bin/python3) python3)
BUILD := build
VENV := $(BUILD)/venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)
SIM_BENCHES := sparam noise stability tran power buffer sense testmode

.PHONY: all venv test sim tables gainplane crossed plots check clean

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

# datasheet plot of the S-parameters at each corner
CORNERS := tt slow_hot slow_cold fast_cold
plots: $(STAMP)
	@mkdir -p $(BUILD)/plots
	@for corner in $(CORNERS); do \
		signoff sim signoff/towlna.toml sparam --corner $$corner --samples 0 || exit 1; \
		cp $(BUILD)/signoff/towlna.sim.sparam/spec/sparam/$$corner/sparam.raw $(BUILD)/plots/sparam_$$corner.raw || exit 1; \
	done
	$(PY) -m towlna.design.plots $(BUILD)/plots

# stability at the crossed corners, MIM capacitors against HBTs
CROSSED := cap_wcs_hbt_bcs cap_bcs_hbt_wcs
crossed: $(STAMP)
	@for corner in $(CROSSED); do \
		signoff sim design/crossed.toml stability --corner $$corner --samples 0 || exit 1; \
	done

check: test
	@for config in $(filter-out $(LOCKED),$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
