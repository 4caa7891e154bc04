source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

# the finish step extracts with the kit's rules when it has them
if { [file exists $::env(RESULTS_DIR)/6_final.spef] } {
    read_spef $::env(RESULTS_DIR)/6_final.spef
} else {
    estimate_parasitics -placement
}

foreach corner $::env(CORNERS) {
    set setup [worst_slack -corner $corner -max]
    set hold [worst_slack -corner $corner -min]
    puts "slack $corner setup [format %.4f $setup] hold [format %.4f $hold]"
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "rule max_slew [sta::max_slew_violation_count]"
puts "rule max_capacitance [sta::max_capacitance_violation_count]"
puts "rule max_fanout [sta::max_fanout_violation_count]"
