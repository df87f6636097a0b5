# Raven-Gauge logic targets

LOGIC_RTL := rtl/rg_logic.sv rtl/rg_sequencer.sv rtl/rg_counter.sv rtl/rg_results.sv rtl/rg_clock_gate.sv
COSIM_DIR := build/cosim

.PHONY: cosim logic-test

# Build the d_cosim library. vlnggen names its output after the first .v
# argument and works in the current folder, so it runs in build/cosim.
cosim: $(COSIM_DIR)/rg_cosim.so

$(COSIM_DIR)/rg_cosim.so: rtl/rg_cosim.v $(LOGIC_RTL)
	rm -rf $(COSIM_DIR)/rg_cosim_obj_dir $(COSIM_DIR)/rg_cosim.so
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module rg_cosim -j 2 \
		$(abspath rtl/rg_cosim.v) $(abspath $(LOGIC_RTL))
	test -s $@

# Run the Icarus testbench and the reset test
logic-test:
	python3 -m pytest -v tests/test_logic.py
