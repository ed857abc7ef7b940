# ---------------------------------------------------------------------------
# constraint.sdc  Clocks and port timing of vco_cal
# ---------------------------------------------------------------------------
current_design vco_cal

# Clocks
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]
create_clock -name clk_div -period 5.4  [get_ports clk_div]
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# The two clocks come from unrelated sources, so no path between them is
# timed. Every crossing is a two-flop synchroniser, except the count, which
# is read only after a synchronised flag shows that it has stopped.
set_clock_groups -asynchronous -group clk_ref -group clk_div

# Port drive and load
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port budgets
set_input_delay  -clock clk_ref -max 2.0 $data_inputs
set_input_delay  -clock clk_ref -min 0.5 $data_inputs
set_output_delay -clock clk_ref -max 2.0 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
