read_liberty $::env(FLOW_LIB)
read_verilog $::env(FLOW_NETLIST)
link_design chop_clock
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

puts "worst setup slack [format %.4f [sta::worst_slack -max]] ns"
puts "worst hold slack [format %.4f [sta::worst_slack -min]] ns"
