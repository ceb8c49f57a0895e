# One corner per session, as sign-off reads it
read_liberty $::env(MEASURE_LIBERTY)
read_db $::env(MEASURE_RESULTS)/6_final.odb
read_sdc $::env(MEASURE_SDC)
read_spef $::env(MEASURE_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CONSTRAINTS
set setup_log $::env(MEASURE_OUT).check_setup
check_setup -verbose > $setup_log
if {[file size $setup_log] > 0} {
    puts [read [open $setup_log]]
    error "check_setup is not clean"
}

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# ANTENNAS AND ROUTING
puts "antenna violations [check_antennas]"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial]} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        puts "unrouted [$net getName]"
        incr unrouted
    }
}
if {!$unrouted && ![design_is_routed -verbose]} {
    error "design_is_routed finds nets that the wire count missed"
}
puts "unrouted nets $unrouted"
