current_design jestra_ctrl

set period 1000.0
set io_delay [expr {0.5 * $period}]

create_clock -name clk -period $period [get_ports clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
# they count from the registers' mean clock arrival once the tree is built, and from the clock
# source before it; rst_n is timed like the other inputs, which is stricter than its synchroniser needs
source $::env(CLOCK_ARRIVAL_TCL)
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max $io_delay $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max $io_delay [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
