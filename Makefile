# petite-telemetry-adc

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/adc.toml
CROSSINGS := crossings/crossings.toml
JOBS ?= $(shell nproc)
BUILD := build
LAYOUT := $(BUILD)/layout
PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CIRCUITS := $(wildcard circuits/*.spice)

.PHONY: all setup build loop layout extraction layout-png demo test pytest signoff pending results cpu-table crossings datasheet-figures merged-fingers clean

all: build

# build what the sign-off reads
build: loop layout extraction

loop: $(BUILD)/loop/report.txt

$(BUILD)/loop/report.txt: scripts/loop_coefficients.py
	mkdir -p $(BUILD)/loop
	$(PYTHON) scripts/loop_coefficients.py --plot $(BUILD)/loop/states.png | tee $@

# first integrator: devices from the kit's Magic procedures, placed and wired by klayout.db
layout: $(LAYOUT)/integrator1.gds

# netlist that the benches simulate: Magic's extraction without its shorted dummies
extraction: $(LAYOUT)/integrator1.extracted.spice

$(LAYOUT)/devices/devices.tcl: layout/integrator1.py $(CIRCUITS)
	mkdir -p $(LAYOUT)/devices
	$(KLAYOUT_PYTHON) layout/integrator1.py --devices $(LAYOUT)/devices --device-script $@

$(LAYOUT)/devices/done: $(LAYOUT)/devices/devices.tcl
	cd $(LAYOUT)/devices && magic -dnull -noconsole -rcfile $(MAGIC_RC) devices.tcl > devices.log 2>&1
	touch $@

$(LAYOUT)/integrator1.gds: $(LAYOUT)/devices/done layout/integrator1.py $(CIRCUITS)
	$(KLAYOUT_PYTHON) layout/integrator1.py --devices $(LAYOUT)/devices --output $@

# Extract with the configuration's own netlist cleared, since that is the file made here
$(LAYOUT)/integrator1.extracted.spice: $(LAYOUT)/integrator1.gds scripts/prune_extraction.py scripts/model_parameters.py
	$(SIGNOFF) extract -D integrator1_extracted= --out $(BUILD)/extraction --to $(BUILD)/extraction signoff/integrator1.toml integrator1
	$(PYTHON) scripts/prune_extraction.py $(BUILD)/extraction/integrator1.spice --output $@

# picture of the drawn block for the documents
layout-png: $(LAYOUT)/integrator1.gds
	$(KLAYOUT_PYTHON) layout/render.py $< doc/integrator1_layout.png --width 800 --height 940

# install the Python packages the scripts import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy matplotlib pytest

# whole modulator on transistors at the typical corner, then its words from the decimator
DEMO := $(BUILD)/demo
DEMO_X := 0.6

demo: setup extraction
	rm -rf $(DEMO)
	@echo "== modulator_dc at typical, x = $(DEMO_X), on one core, runs in $(DEMO)"
	$(SIGNOFF) sim $(CONFIG) modulator_dc --corner typical --at x=$(DEMO_X) -j 1 --out $(DEMO)
	@echo "== bitstream through rtl/decimator.sv"
	$(PYTHON) scripts/demo.py --out $(DEMO) --corner typical --x $(DEMO_X)

# project tests, then every configuration's sign-off
test: setup build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -v -p no:cacheprovider tests

# The configurations run side by side: one core for each small one, the rest
# for the modulator's, which keeps two even on a two-core machine.
SMALL_CONFIGS = $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
MAIN_JOBS = $(shell echo $$(( $(JOBS) - $(words $(SMALL_CONFIGS)) > 2 ? $(JOBS) - $(words $(SMALL_CONFIGS)) : 2 )))

signoff:
	@mkdir -p $(BUILD)/logs; pids=""; \
	for config in $(SMALL_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== $(SIGNOFF) run -j 1 $$config, log in $(BUILD)/logs/$$name.log"; \
	  $(SIGNOFF) run -j 1 $$config > $(BUILD)/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "== $(SIGNOFF) run -j $(MAIN_JOBS) $(CONFIG)"; \
	status=0; $(SIGNOFF) run -j $(MAIN_JOBS) $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SMALL_CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; cat $(BUILD)/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# README's table of results, from the report of the last whole sign-off run
results:
	$(PYTHON) scripts/results_table.py --table $(BUILD)/signoff/adc/spec/table.md --readme README.md \
	  --config signoff/adc.limits.toml --config signoff/adc.toml \
	  --extracted modulator_dc,modulator_startup,integrator1_settling,integrator1_gain,integrator1_offset \
	  --model model_sndr,model_agreement --logic decimator,decimator_flow --datasheet doc/datasheet.rst

# simulation time of each bench, from the run folders of the last whole sign-off
cpu-table:
	$(PYTHON) scripts/cpu_table.py --run $(BUILD)/signoff --readme README.md

# shortest bench of each block at the crossings of the ranges, outside make test
# The report is written even when a row fails, and the run's exit status is kept.
crossings: extraction
	status=0; \
	$(SIGNOFF) run -j $(JOBS) $(CROSSINGS) --only spec || status=$$?; \
	$(PYTHON) scripts/crossings_report.py --config $(CROSSINGS) --run $(BUILD)/signoff/crossings --output doc/crossings.rst; \
	exit $$status

# datasheet curves and tables from the model at slow_hot and typical, outside make test
FIGURES := $(BUILD)/datasheet
datasheet-figures: setup extraction
	$(SIGNOFF) sim $(CONFIG) model_sndr --corner slow_hot --out $(FIGURES)/slow_hot
	$(SIGNOFF) sim $(CONFIG) model_sndr --corner typical --out $(FIGURES)/typical
	$(SIGNOFF) sim $(CONFIG) integrator1_settling --corner slow_hot --out $(FIGURES)/settling
	$(PYTHON) scripts/datasheet_figures.py --work $(FIGURES)/model --doc doc \
	  --params slow_hot=$(FIGURES)/slow_hot/spec/model_sndr/slow_hot/model.params \
	  --params typical=$(FIGURES)/typical/spec/model_sndr/typical/model.params \
	  --values $(BUILD)/signoff/adc/spec/values.csv \
	  --settling $(FIGURES)/settling/spec/integrator1_settling/slow_hot/settling.dat

# kit mismatch of the first OTA's input-pair half, twelve fingers against the merged device, outside make test
MISMATCH := mismatch/merged_fingers.toml
MERGED := $(BUILD)/merged_fingers
MERGED_SAMPLES ?= 200
merged-fingers:
	$(SIGNOFF) sim $(MISMATCH) merged_fingers --corner typical --samples 0 --out $(MERGED)/typical
	$(SIGNOFF) sim $(MISMATCH) merged_fingers --corner slow_cold --samples 0 --out $(MERGED)/slow_cold
	$(SIGNOFF) sim $(MISMATCH) merged_fingers --corner slow_cold --samples $(MERGED_SAMPLES) -j $(JOBS) --out $(MERGED)/samples
	$(PYTHON) scripts/merged_fingers.py --nominal typical=$(MERGED)/typical --nominal slow_cold=$(MERGED)/slow_cold \
	  --samples $(MERGED)/samples --corner slow_cold --count $(MERGED_SAMPLES) | tee $(MERGED)/report.txt

clean:
	rm -rf $(BUILD)
