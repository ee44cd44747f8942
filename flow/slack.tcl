# ----------------------------------------------------------------------------
# slack.tcl : corner slack and violations of the routed register
# ----------------------------------------------------------------------------
# Parasitics come from the kit's maximum rules at the slow corner and from
# its minimum rules at the fast one. The SDC carries the 5 % derates.

set results $::env(RESULTS)
set pdk_rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane

proc figure {name value} {
    puts "$name = $value"
}

# database and Liberty
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)

# parasitics at each corner
foreach {corner rules} {slow max fast min} {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $pdk_rules/rules.openrcx.sky130A.$rules.calibre
    write_spef $corner.spef
}
foreach corner {slow fast} {
    read_spef -corner $corner $corner.spef
}

# constraints, propagated clock
read_sdc $::env(RIECOMP_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]

# paths
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [sta::worst_slack -max -corner slow]
set hold  [sta::worst_slack -min -corner fast]

# antennas on the routed wires
set antenna [check_antennas]

# slew, capacitance and fanout limits, over both corners
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]
                      + [sta::max_fanout_violation_count]}]

# router markers, from the last iteration's count in its log
set route_log [open $::env(LOGS)/5_2_route.log]
set route_text [read $route_log]
close $route_log
set counts [regexp -all -inline {Number of violations = (\d+)} $route_text]
if {[llength $counts] == 0} {
    error "the detailed router's log gives no violation count"
}
set route [lindex $counts end]

# KLayout markers, one item each in the report database
set drc_file [open $::env(REPORTS)/6_drc.lyrdb]
set drc_text [read $drc_file]
close $drc_file
if {![string match *</report-database>* $drc_text]} {
    error "the KLayout DRC report is incomplete"
}
set drc [regexp -all {<item>} $drc_text]

figure route_violations      $route
figure antenna_violations    $antenna
figure drc_violations        $drc
figure electrical_violations $electrical
figure violations            [expr {$route + $antenna + $drc + $electrical}]
figure setup_slack_ns        [format %.4f $setup]
figure hold_slack_ns         [format %.4f $hold]
