# Raven-Gauge

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables convert test pytest signoff clean stress flow crossings

all: cosim tables

include mk/logic.mk

# gm/ID tables from ngspice sweeps
tables:
	$(PYTHON) scripts/gmid_tables.py

# one conversion at tt on the default 6.0 pF sensor
convert: cosim
	signoff sim signoff/raven_gauge.toml conversion --corner tt --samples 0

# logic from RTL to a checked layout, in build/flow
flow:
	$(PYTHON) flow/run.py

pytest: cosim
	$(PYTHON) -m pytest -v tests

# every configuration in signoff/, whole
signoff: cosim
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
