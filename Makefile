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

# The core's sign-off is short and runs beside the channel's; its log is printed once it ends.
test: rtl extract
	$(PYTHON) -m pytest -q tests
	mkdir -p build/logs
	signoff run signoff/core.toml > build/logs/core.log 2>&1 & core=$$!; \
	signoff run signoff/channel.toml; channel=$$?; \
	wait $$core; status=$$?; \
	cat build/logs/core.log; \
	[ $$channel -eq 0 ] && [ $$status -eq 0 ]
	@echo "signoff/pending:"
	@cat signoff/pending

build:
	mkdir -p build

.PHONY: layout extract crossings plots results

layout:
	$(PYTHON) layout/csa_pair.py build/layout/csa_pair.gds

extract: layout
	signoff extract layout/extract.toml csa_pair
	$(PYTHON) layout/merge_fingers.py build/extracted/csa_pair.spice build/extracted/csa_pair_merged.spice

crossings: rtl
	$(PYTHON) -m goplex.crossings --out doc/crossings_table.rst

CORNERS = tt ss_hot ff_cold ss_cold

plots: rtl extract model-runs
	for corner in $(CORNERS); do \
		signoff sim benches/datasheet.toml trim_codes --corner $$corner --samples 0 --out build/plots/trim_codes/$$corner || exit 1; \
	done
	for bench in pulses supply_pair supply_single; do \
		signoff sim benches/datasheet.toml $$bench --corner tt --samples 0 --out build/plots/$$bench/tt || exit 1; \
	done
	$(PYTHON) -m goplex.plots --runs build/plots --model-runs build/model --out doc

# the results table of the datasheet and the README, from the last signoff run of both configurations
RUN ?= the last signoff run in this tree
results:
	$(PYTHON) -m goplex.results_table --run "$(RUN)" --out doc/results_table.rst --readme README.md \
		signoff/channel.toml=build/signoff/channel/spec/values.csv signoff/core.toml=build/signoff/core/spec/values.csv

# long records from the model alone, with parameters from a model bench run at each corner
MODEL_RUNS = $(foreach corner,$(CORNERS),$(corner)=build/model/$(corner))

.PHONY: model-runs spectra linearity-long
model-runs:
	# signoff sim exits non-zero for a row missed at the corner; a run without its parameter
	# file stops the scripts that read it
	for corner in $(CORNERS); do \
		signoff sim signoff/channel.toml model --corner $$corner --samples 0 --out build/model/$$corner; \
		test -f build/model/$$corner/spec/model/$$corner/model_parameters.json || exit 1; \
	done

spectra: model-runs
	$(PYTHON) -m goplex.spectra spectra $(MODEL_RUNS) --plot doc/model_spectra.png

linearity-long: model-runs
	$(PYTHON) -m goplex.spectra linearity $(MODEL_RUNS)
