# Raven-Gauge

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables convert test pytest signoff clean stress flow layout extract crossings

all: cosim tables extract

include mk/logic.mk

# gm/ID tables from ngspice sweeps
tables:
	$(PYTHON) scripts/gmid_tables.py

# one conversion at tt on the default 6.0 pF sensor
convert: cosim
	signoff sim signoff/raven_gauge.toml conversion --corner tt --samples 0

# drawn rg_core with its array and op-amps, in build/gds
layout:
	$(PYTHON) layout/rg_core.py

# Magic's extraction of rg_core, with each transistor's fingers joined
extract: layout
	signoff extract signoff/core.toml rg_core
	$(PYTHON) scripts/join_fingers.py build/extracted/rg_core.spice build/extracted/rg_core_joined.spice

# logic from RTL to a checked layout, in build/flow
flow:
	$(PYTHON) flow/run.py

pytest: cosim
	$(PYTHON) -m pytest -v tests

# every configuration in signoff/, whole
signoff: cosim extract
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build

# largest VGS, VGD and VDS of every device through four phases, outside CI
stress:
	$(PYTHON) scripts/stress.py --corner ff_hot

# each block's shortest testbench at the crossings of the ranges, outside CI
crossings:
	$(PYTHON) scripts/crossings.py
