current_design chop_clock

# 16 MHz
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# read again once the tree is built, which redefines the clock
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n}]

# rst_n is asynchronous and its release passes the two-flop synchronizer, so it
# gets a bound rather than a check against clk
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# outputs drive the sky130_fd_sc_hd__buf_2 cells in front of the amplifier
set_output_delay -clock clk -max 12.5 [get_ports {ph1 ph2 settle track rrl_clear rrl_fast input_ph1 input_ph2 input_join demod_ph1 demod_ph2}]
set_output_delay -clock clk -min 0 [get_ports {ph1 ph2 settle track rrl_clear rrl_fast input_ph1 input_ph2 input_join demod_ph1 demod_ph2}]
set_load 0.01 [get_ports {ph1 ph2 settle track rrl_clear rrl_fast input_ph1 input_ph2 input_join demod_ph1 demod_ph2}]
