current_design skewring_ctrl

set period 4.0

# clocks
create_clock -name clk_ref -period $period [get_ports clk_ref]
create_clock -name ring_clk -period $period [get_ports ring_clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set data_inputs [all_inputs -no_clocks]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk_ref]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports ring_clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.01 [all_outputs]

# Pins come from registers on the same clk_ref tree and go to registers on it or into the
# analog block's buffers, so their delays count from the mean clock arrival at this block's
# registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max 1.0 $data_inputs
set_input_delay {*}$outside -min 0.1 $data_inputs
set_output_delay {*}$outside -max 1.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# reset: recovery and removal at every asynchronous clear
set ::sta_recovery_removal_checks_enabled 1

# ring_clk is asynchronous to clk_ref, and the two meet only through two-flop synchronisers
# and the counts. Each crossing keeps a bound of one period without clock latency, and has no
# hold check.

# the open and close toggles, and rst_n into each counter's reset synchroniser
set_max_delay -ignore_clock_latency $period -from [get_clocks clk_ref] -to [get_clocks ring_clk]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks ring_clk]

# ready and closed into their synchronisers, and the counts, which stand still from the close
# on and are read only after its acknowledge
set_max_delay -ignore_clock_latency $period -from [get_clocks ring_clk] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks ring_clk] -to [get_clocks clk_ref]

# derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
