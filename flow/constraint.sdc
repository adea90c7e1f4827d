# sar_search at 20 MHz
source /opt/signoff/sdc.tcl

create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set data_inputs [get_ports cmp]
set data_outputs [get_ports {code[*] strobe done}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
# cmp comes back from the comparator that strobe fires, and its reset after
# the strobe ends is the hold side.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 25.0 $data_inputs
set_input_delay {*}$outside -min 1.0 $data_inputs
set_output_delay {*}$outside -max 10.0 $data_outputs
set_output_delay {*}$outside -min 0.0 $data_outputs

# rst_n is asynchronous and only reaches the synchroniser's clears, so the
# release gets a bound and no hold check. The zero input delay only keeps
# the port from counting as unconstrained.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
