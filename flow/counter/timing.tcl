# Timing of the routed counter at one Liberty corner, with a 5% derate
foreach name {COUNTER_CORNER COUNTER_LIB COUNTER_ODB COUNTER_SDC COUNTER_RCX_RULES COUNTER_REPORTS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "ERROR: $name is not set"
        exit 1
    }
}
set corner $::env(COUNTER_CORNER)
set reports $::env(COUNTER_REPORTS)

read_liberty $::env(COUNTER_LIB)
read_db $::env(COUNTER_ODB)

set ::clock_tree_built 1
read_sdc $::env(COUNTER_SDC)
set_propagated_clock [all_clocks]

# parasitics of the routed nets
set spef [file join $reports counter_$corner.spef]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(COUNTER_RCX_RULES)
write_spef $spef
read_spef $spef

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# reports for the reader
check_setup -verbose -unconstrained_endpoints > [file join $reports check_setup_$corner.rpt]
report_checks -path_delay max -format full_clock_expanded -fields {slew capacitance fanout} -digits 4 \
    > [file join $reports setup_$corner.rpt]
report_checks -path_delay min -format full_clock_expanded -fields {slew capacitance fanout} -digits 4 \
    > [file join $reports hold_$corner.rpt]
report_check_types -max_slew -max_capacitance -max_fanout -violators > [file join $reports electrical_$corner.rpt]

# figures for counter_flow.py
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
    + [sta::max_fanout_violation_count]}]
puts "COUNTER corner $corner"
puts "COUNTER setup_slack [format %.4f [sta::worst_slack -max]]"
puts "COUNTER hold_slack [format %.4f [sta::worst_slack -min]]"
puts "COUNTER setup_endpoints_failing [sta::endpoint_violation_count max]"
puts "COUNTER hold_endpoints_failing [sta::endpoint_violation_count min]"
puts "COUNTER electrical_violations $electrical"
exit 0
