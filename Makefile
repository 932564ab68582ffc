PYTHON ?= python3

.PHONY: all chain test tables rtl

all: chain

chain: rtl
	signoff sim signoff/channel.toml chain --corner tt

rtl: build
	iverilog -g2012 -o build/readout_ctrl.vvp rtl/readout_ctrl.sv
	iverilog -g2012 -o build/readout_ctrl_cosim.vvp tb/readout_ctrl_cosim.sv rtl/readout_ctrl.sv

tables:
	$(PYTHON) -m goplex.gmid --out goplex/tables
	$(PYTHON) -m goplex.delay --out goplex/tables

test: rtl extract
	$(PYTHON) -m pytest -q tests
	signoff run signoff/core.toml
	signoff run signoff/channel.toml
	@echo "signoff/pending:"
	@cat signoff/pending

build:
	mkdir -p build

.PHONY: layout extract crossings

layout:
	$(PYTHON) layout/csa_pair.py build/layout/csa_pair.gds

extract: layout
	signoff extract layout/extract.toml csa_pair
	$(PYTHON) layout/merge_fingers.py build/extracted/csa_pair.spice build/extracted/csa_pair_merged.spice

crossings: rtl
	$(PYTHON) -m goplex.crossings --out doc/crossings_table.rst
