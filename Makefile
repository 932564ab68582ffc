PYTHON ?= python3

.PHONY: all test tables rtl pending

all: rtl
	signoff run signoff/channel.toml

rtl: build

	iverilog -g2012 -o build/readout_ctrl.vvp rtl/readout_ctrl.sv

tables:
	$(PYTHON) -m goplex.gmid --out goplex/tables

test: build rtl
	$(PYTHON) -m pytest -q tests
	signoff run signoff/channel.toml
	@echo "signoff/pending:"
	@cat signoff/pending

build:
	mkdir -p build
