# PALET -- cell library for IHP SG13G2.  `make setup && make` builds, `make test` proves.
SHELL := /bin/bash
PY    := .venv/bin/python
NPROC := $(shell nproc)
export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CELLS := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.stick)))))

.PHONY: all setup build build-views views check-views signoff test test-fast bench clean

all: build build-views

setup: .venv/.stamp
.venv/.stamp: requirements.txt tools/check_env.sh
	@bash tools/check_env.sh
	@test -x .venv/bin/python || python3.11 -m venv .venv
	@.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

build: setup
	$(PY) -m palet.harness build

# Views are regenerated into build/views; `make views` copies them over the
# committed ones (then commit); `make check-views` (and the tests) require equality.
build-views: build
	@mkdir -p build/views
	$(PY) -m palet.lef write build/views/palet.lef
	$(PY) -m palet.lef check build/views/palet.lef --gds-dir build/gds

views: build-views
	cp build/views/palet.lef views/palet.lef

check-views: build-views
	diff -u views/palet.lef build/views/palet.lef

signoff: build
	$(PY) -m palet.harness signoff -j $(NPROC)

test: setup
	$(PY) -m pytest -q -rf tests
	@cat build/signoff/summary.txt

test-fast: setup
	$(PY) -m pytest -q -m "not slow" tests

bench: build
	$(PY) -m palet.bench

clean:
	rm -rf build

# Magic RC extraction of every built cell into build/pex/<cell>.spice (palet/extract.py)
.PHONY: pex
pex: build
	$(PY) -m palet.extract -j $(NPROC)

# OpenROAD block flow (palet/block.py, flow/block.tcl): route flow/designs/<name>.v,
# merge, kit DRC + LVS -> build/block/<name>/ (summary.json)
BLOCKS ?= palet_rowcells palet_bank
.PHONY: block
block: build
	@for b in $(BLOCKS); do $(PY) -m palet.block $$b || exit 1; done

# Liberty views (palet.liberty): characterise with ngspice and write views/palet_{typ,slow,fast}_*.lib
.PHONY: lib
lib: build
	$(PY) -m palet.liberty --corner all --out-dir views -j $(NPROC)

# Capture bank (palet/tiler.py, docs/bank.md): 16 words x 8 bits of dual-edge flops with a
# column of up-shifters.  `bank-gds` tiles it (build/bank/), `bank-png` draws the picture,
# `bank-views` refreshes views/palet_bank.lef and flow/designs/palet_bank.v, `bank` proves it
# (kit DRC + LVS, Magic extraction, ngspice at tt and ss against the Verilog twin).
.PHONY: bank bank-gds bank-png bank-views bank-sim
bank-gds: setup
	$(PY) -m palet.tiler

bank-png: bank-gds
	$(PY) -c "import palet.tiler as t; t.png()"

bank-views: bank-gds
	$(PY) -m palet.tiler --views

bank-sim: bank-gds
	$(PY) -m palet.bank_sim --corner all

bank: bank-gds bank-png
	$(PY) -m pytest -q -rf --durations=0 tests/test_08_bank.py
