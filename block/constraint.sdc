# Ulox block constraints
# The block holds no register, so a virtual clock sets the budget from input ports to output ports.
create_clock -name vclk -period 3.0
set_clock_uncertainty -setup 0.1 [get_clocks vclk]
set_clock_uncertainty -hold 0.05 [get_clocks vclk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port budgets
# The budgets count from the virtual clock's own edge. There is no register whose mean clock arrival
# could move them, and signoff's at_mean_arrival stops on a virtual clock.
set_input_delay -clock vclk -max 0.2 [all_inputs]
set_input_delay -clock vclk -min 0.0 [all_inputs]
set_output_delay -clock vclk -max 0.2 [all_outputs]
set_output_delay -clock vclk -min 0.0 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
