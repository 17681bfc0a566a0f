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
	$(PY) -m pytest -q -rf --durations=25 tests
	@cat build/ci_summary.txt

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
# merge, kit DRC + LVS -> build/block/<name>/ (summary.json); then OpenSTA at tt
# and ss with both clock edges on the routed netlist + OpenRCX SPEF (palet/sta.py)
BLOCKS ?= palet_allcells palet_bank
.PHONY: block sta
block: build
	@for b in $(BLOCKS); do $(PY) -m palet.block $$b || exit 1; $(PY) -m palet.sta $$b || exit 1; done
sta:
	@for b in $(BLOCKS); do $(PY) -m palet.sta $$b || exit 1; done

# Liberty views (palet.liberty): characterise with ngspice and write views/palet_{typ,slow,fast}_*.lib
.PHONY: lib
lib: build
	$(PY) -m palet.liberty --corner all --out-dir views -j $(NPROC)
	$(PY) -m palet.hvliberty --corner all --out-dir views -j $(NPROC)

# Liberty views of the double-height 3.3 V cells (palet.hvliberty): views/palet_hv_{typ,slow,fast}_*.lib
.PHONY: hvlib
hvlib: build
	$(PY) -m palet.hvliberty --corner all --out-dir views -j $(NPROC)

# Capture bank (palet/tiler.py, docs/bank.md): 16 words x 8 bits of dual-edge flops with a
# column of up-shifters.  `bank-gds` tiles it (build/bank/), `bank-png` draws the picture,
# `bank-views` refreshes views/palet_bank.lef and flow/designs/palet_bank.v, `bank` proves it
# (kit DRC + LVS, Magic extraction, ngspice at tt and ss against the Verilog twin).
.PHONY: bank bank-gds bank-png bank-views bank-sim bank-sim-full
bank-gds: setup
	$(PY) -m palet.tiler

bank-png: bank-gds
	$(PY) -c "import palet.tiler as t; t.png()"

bank-views: bank-gds
	$(PY) -m palet.tiler --views

bank-sim: bank-gds
	$(PY) -m palet.bank_sim --corner all

# the whole 16 x 8 bank after extraction (lumped C: with wire R it does not finish);
# hours of ngspice, so not in `make test`, which simulates the 4 x 2 slice with RC
bank-sim-full: bank-gds
	$(PY) -m palet.bank_sim --corner all --lumped-c --timeout 14400

bank: bank-gds bank-png
	$(PY) -m pytest -q -rf --durations=0 tests/test_08_bank.py

# XOR of Activ/GatPoly/Metal1 of every built palet cell against every kit cell, 8 orientations
# (palet/xor.py); fails if any palet cell equals a kit cell.
.PHONY: xor
xor: build
	$(PY) -m palet.xor

# PNG of every built cell (and of the bank when build/bank/palet_bank.gds exists), kit layer
# colours (sg13g2.lyp) -> build/pictures/ (palet/pictures.py).  `make docs` regenerates the
# datasheet docs/cells.md (palet/datasheet.py); `make check-docs` fails if it is stale.
.PHONY: pictures docs check-docs
pictures: build
	$(PY) -m palet.pictures

docs: build
	$(PY) -m palet.datasheet

check-docs: build
	$(PY) -m palet.datasheet --check

# OpenROAD-flow-scripts example (examples/orfs/, palet/orfs_example.py): route a small design
# with PALET + kit cells on platform ihp-sg13g2 into build/orfs/, then the kit DRC on the
# merged GDS.  Needs $FLOW_HOME; takes a few minutes.
.PHONY: flow-example
flow-example: build
	$(PY) -m palet.orfs_example

# Measured report of the 3.3 V cells after extraction (palet/shifters_report.py, palet/hvbench.py):
# reports/shifters.md; `make check-reports` regenerates it into a temporary file and compares.
.PHONY: shifters-report check-reports
shifters-report: build
	$(PY) -m palet.shifters_report --out reports/shifters.md -j $(NPROC)

check-reports: build
	$(PY) -m palet.shifters_report --out reports/shifters.md -j $(NPROC) --check

# reports/det_flops.md (palet/detreport.py): the six DET flops and the kit's sg13g2_dfrbp_1,
# Magic-RC extracted, every charz bench at tt and ss; at most J ngspice processes at once.
J ?= $(NPROC)
.PHONY: det-report reports
det-report: setup
	$(PY) -m palet.detreport -j $(J)

reports: det-report shifters-report
