# Power-on reset macro

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
B ?= power_up
C ?= tt
SWEEP_JOBS ?= 2

.PHONY: all power_up test build chain gds lef views layout-png unit model-test signoff bench crossings mismatch rearm-level supply-dip sweep-ramp sweep-temp brownout-dip low-voltage glitch-jump plots characterise datasheet

# Run the power-up bench at the typical corner
all: power_up

power_up: build
	signoff sim signoff/por.toml power_up --corner tt

# Build the views, run the model bench, the unit tests and the whole sign-off, and print what is still open
test: build model-test unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# Run the model bench in Icarus and Verilator, and check the ramp bench
model-test:
	bash model/tb/run.sh

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Run one bench at one corner, for example make bench B=ramp_1vns C=ff_hot
bench: build
	signoff sim signoff/por.toml $(B) --corner $(C)

# Run the sweeps outside CI and record them in runs/
crossings: build
	$(PYTHON) sweeps/sweep.py crossings --jobs $(SWEEP_JOBS)

mismatch: build
	$(PYTHON) sweeps/sweep.py mismatch --jobs $(SWEEP_JOBS)

rearm-level: build
	$(PYTHON) sweeps/sweep.py rearm-level --jobs $(SWEEP_JOBS)

supply-dip: build
	$(PYTHON) sweeps/sweep.py supply-dip --jobs $(SWEEP_JOBS)

sweep-ramp: build
	$(PYTHON) sweeps/sweep.py sweep-ramp --jobs $(SWEEP_JOBS)

sweep-temp: build
	$(PYTHON) sweeps/sweep.py sweep-temp --jobs $(SWEEP_JOBS)

brownout-dip: build
	$(PYTHON) sweeps/sweep.py brownout-dip --jobs $(SWEEP_JOBS)

glitch-jump: build
	$(PYTHON) sweeps/sweep.py glitch-jump --jobs $(SWEEP_JOBS)

# Run the low-voltage benches on the extracted layout for the datasheet
low-voltage: build
	$(PYTHON) sweeps/sweep.py low-voltage --jobs $(SWEEP_JOBS)

# Run the datasheet's other figures, then plot the records and write the datasheet
characterise: build
	$(PYTHON) sweeps/sweep.py characterise --jobs $(SWEEP_JOBS)

plots:
	$(PYTHON) doc/plots.py

datasheet:
	$(PYTHON) doc/datasheet.py

# Build the generated netlist and the layout
build: chain gds lef

chain:
	$(PYTHON) cells/make_chain.py build/cells/por_chain.spice

gds:
	$(PYTHON) layout/por.py

# Write the LEF view from the GDS with Magic and read it back in OpenROAD
lef: gds
	$(PYTHON) layout/lef.py
	$(PYTHON) layout/lef_check.py

# Run the tests of the LEF view and the schematic symbol
views: gds
	$(PYTHON) -m pytest -q tests/test_views.py

# Plot the layout
layout-png: gds
	$(PYTHON) layout/render.py
