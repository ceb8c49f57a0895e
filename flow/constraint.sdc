current_design cal_engine

# CLOCK
# The bench clock is 100 ns. We close at 20 ns to leave margin at the slow corner.
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# ASYNCHRONOUS INPUTS
# enable clears the reset synchroniser and det enters a two-stage synchroniser, both at any time.
# Their wires keep a bound to the first register instead of a full false path, and hold is void.
set_input_delay 0.0 -clock clk [get_ports {enable det}]
set_max_delay -ignore_clock_latency 2.0 -from [get_ports {enable det}]
set_false_path -hold -from [get_ports {enable det}]
