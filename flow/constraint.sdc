current_design dauclockref_trim

# CLOCK
create_clock -name clk_ref -period 62.5 [get_ports clk_ref]
set_clock_uncertainty -setup 0.25 [get_clocks clk_ref]
set_clock_uncertainty -hold 0.05 [get_clocks clk_ref]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# Synchronous ports get a fifth of the period outside the block.
set port_budget 12.5
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -clock clk_ref -max $port_budget [get_ports start]
set_input_delay -clock clk_ref -min 1.0 [get_ports start]
set_output_delay -clock clk_ref -max $port_budget [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# Both inputs reach only the first stage of a two-stage synchroniser. They
# are given an input delay of zero so that the bound below has a start.
set asynchronous_inputs [get_ports {osc_clk rst_n}]
set_input_delay -clock clk_ref 0.0 $asynchronous_inputs
# Bound the wire into the first stage, since the edge itself may come at any time.
set_max_delay -ignore_clock_latency -from $asynchronous_inputs 5.0
# No hold or removal check, since a late change is caught one cycle later.
set_false_path -hold -from $asynchronous_inputs
