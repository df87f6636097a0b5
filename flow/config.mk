# Raven-Gauge logic flow

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = rg_logic
export PLATFORM = ihp-sg13g2

# sources
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,rg_logic.sv rg_sequencer.sv rg_counter.sv rg_results.sv rg_clock_gate.sv)
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.60

# clock tree
# Liberty's fanout limit of 8 holds on the clock nets too: clusters of 8 at the
# leaves, and a buffer every 50 um so that the root does not drive every cluster.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# routing
export MAKE_TRACKS = $(PROJECT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# timing repair
# Repair hold 50 ps past zero to leave room for the 5 % derate of sign-off.
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# fill
# Decap cells break rule M1.b of the kit's deck, so fill with filler cells only.
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export USE_FILL = 1

# run
export OR_SEED = 1
export NUM_CORES ?= 2
