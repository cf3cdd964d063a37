SHELL := bash
PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

SIZING := design/vco.sizing.toml
REPORT := build/signoff/vco/report.json
CELLS := gm_unit node_load loss_trim integrator
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: run test setup netlists tables size layout signoff wiring mim cases pending clean

# MAIN COMMANDS
run: setup tables size netlists layout signoff wiring mim

# The acceptance tests simulate the rendered integrator and read the drawn one from the sign-off run
test: setup tables size netlists layout $(REPORT)
	python3 -m pytest -q

# SET-UP
setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	mkdir -p $(HOME)/.xschem
	touch $@

# BUILD
netlists: setup
	python3 -m nanoquad.cli render --sizing $(SIZING)

# Sweeps only the tables that are missing or stale; they live in build/tables
tables: setup
	python3 -m nanoquad.cli tables

# Writes $(SIZING) and the predictions from the packaged specification (specs/vco.toml)
PREDICTIONS := build/predictions/vco.json

size: $(PREDICTIONS)

$(PREDICTIONS): nanoquad/*.py nanoquad/data/*.toml signoff/vco.limits.toml cells/*.spice.j2 | tables
	python3 -m nanoquad.cli size --sizing $(SIZING) --predictions $@

layout: setup $(LAYOUTS)

build/gds/node_load.gds build/gds/loss_trim.gds: layout/gm_unit.py

build/gds/loss_trim.gds: layout/node_load.py

build/gds/integrator.gds: layout/gm_unit.py layout/node_load.py layout/loss_trim.py

build/gds/%.gds: layout/%.py layout/primitives.py $(SIZING)
	mkdir -p build/gds
	python3 -m layout.$* --sizing $(SIZING) --out $@

# SIGN-OFF
signoff: netlists layout
	signoff run signoff/vco.toml

# The run that the acceptance tests read, made again when what it simulated has changed
$(REPORT): $(PREDICTIONS) $(LAYOUTS) cells/*.spice benches/*.py nanoquad/*.py signoff/*.toml tests/faults/*.patch | netlists layout
	signoff run signoff/vco.toml

# The fresh extraction's wiring against the figure that the sizing assumed
wiring:
	python3 -m nanoquad.cli wiring build/signoff/vco/netlists/integrator.spice build/signoff/vco/netlists/gm_unit.spice \
		build/signoff/vco/netlists/loss_trim.spice --check

# What Magic counts between the plates over each capm, and the node and f_int without it
mim:
	python3 -m nanoquad.cli mim build/gds/integrator.gds build/signoff/vco/netlists/integrator.spice --cell integrator

# Records the integrator benches that the fast acceptance test and the tool faults compare with
cases: size layout
	python3 tests/cases/make_acceptance_cases.py

pending:
	@cat signoff/pending

clean:
	rm -rf build
