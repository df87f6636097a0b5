# Raven-Gauge logic constraints

# clock
create_clock -name clk -period 125 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# inputs from pads and level shifters
# Start, fast and trip are asynchronous and meet two synchroniser stages inside;
# they keep the budget of the other inputs so that their paths stay bounded.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 1 $inputs

# outputs into level shifters and pads
# The gated ramp clock leaves through the kit's clock-gating cell, whose enable
# is checked against clk by the cell's own gating arcs, and reaches its port
# within the budget of the other outputs.
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
