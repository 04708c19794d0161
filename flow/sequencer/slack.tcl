# Routed sequencer slack at one corner

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

# Load one corner with the routed parasitics
read_liberty $::env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design sequencer
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_parasitic_annotation

# Report the worst paths and slacks
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_check_types -violators
puts "slack $corner setup [format %.3f [sta::worst_slack -max]]"
puts "slack $corner hold [format %.3f [sta::worst_slack -min]]"
