# Slacks of the routed sequencer at one corner, with the extracted parasitics and a 5% derate.
# Only this corner's Liberty is loaded, so no clock latency mixes corners.
set results $::env(SEQ_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(SEQ_LIB)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# paths for the log
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
check_setup -verbose

# bias flops on the falling edge: half a period from the counter
set falling [all_registers -fall_clock clk -cells]
report_checks -path_delay max -to [all_registers -fall_clock clk -data_pins]

# The loop enable must stay one register: the core makes the integrators' reset and the
# transconductors' enable from it at 3.3 V, so two copies could disagree for a tick.
set enable_registers [get_fanin -to [get_ports en] -startpoints_only -only_cells]
report_checks -path_delay min_max -to [get_ports en]
foreach register $enable_registers {
    report_checks -path_delay min_max -to $register
}

puts "seq_flow setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "seq_flow hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "seq_flow falling_registers [llength $falling]"
puts "seq_flow enable_registers [llength $enable_registers]"
foreach register $enable_registers {
    puts "seq_flow enable_register [get_full_name $register] [get_property $register ref_name]"
}
