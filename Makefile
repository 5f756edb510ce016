# elpix: top-level entry points. `make setup` then `make test` (README, .ci/run).
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
# gcc 12.2 miscompiles under -march=native on some hosts: never let it in.
export CFLAGS := $(filter-out -march=native,$(CFLAGS))

.PHONY: setup test test-all size gain mc mc-long netlist layout drc lvs clean

setup: $(BIN)/elpix

$(BIN)/elpix: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e .
	@touch $@

test: setup
	$(BIN)/pytest -q

# long tier: full sweeps and the 400-run Monte Carlo (outside CI)
test-all: setup
	$(BIN)/pytest -q -m "slow or not slow"

size: setup
	$(BIN)/elpix size

gain: setup
	$(BIN)/elpix sim gain --corner mos_ss,mos_tt,mos_ff --temp -20,27,85

mc: setup
	$(BIN)/elpix mc --runs 40 --seed 11

mc-long: setup
	$(BIN)/elpix mc --runs 400 --seed 11

# LVS netlist of each block, written headlessly from its xschem schematic
netlist: setup
	$(BIN)/elpix netlist

# layout: GDS + pictures under build/; drc / lvs on one cell: CELL=pixel (default) or
# CELL=array (ARRAY=3x3). Verdicts are read from the kit's reports (its exit code lies).
ARRAY ?= 3x3
CELL ?= pixel
layout: setup
	$(BIN)/elpix layout --array $(ARRAY)

drc lvs: layout
	$(BIN)/python -m elpix.layoutrun $@ $(CELL) $(ARRAY)

clean:
	rm -rf build
