#!/usr/bin/env tclsh
# usage: tclsh benches/flow.tcl

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "flow bench: $message"
    exit 1
}

source [file join $root benches settings.tcl]
source [file join $root benches logic_netlist.tcl]
source [file join $root benches flow_figures.tcl]
check_netlist $root

# FLOW
set work [file normalize [file join [setting SIGNOFF_DIR [file join $root build]] flow]]
set threads [setting FLOW_THREADS 2]
if {[catch {exec tclsh [file join $root flow run.tcl] $work $threads 2>@1} output]} {
    puts $output
    fail "the flow failed"
}
puts $output

# REPORT
# Slack, electrical and antenna checks, area and power come from a session of our own on the
# routed database with the flow's extracted parasitics.
set results [file join $work results ihp-sg13g2 ctrl base]
set report [file join $work figures.txt]
set env(FLOW_RESULTS) $results
set env(FLOW_SOURCE) [file join $work source]
set env(FLOW_REPORT) $report
file delete $report
if {[catch {exec openroad -no_init -exit [file join $root flow report.tcl] >& [file join $work report.log]}]} {
    fail "the report session failed, see [file join $work report.log]"
}
if {[catch {read_flow_report $report} figures]} {
    fail $figures
}
set route_report [file join $work reports ihp-sg13g2 ctrl base 5_route_drc.rpt]
set route_metrics [file join $work logs ihp-sg13g2 ctrl base 5_2_route.json]
if {[catch {count_route_violations $route_report $route_metrics} routed]} {
    fail $routed
}

# FIGURES
# violations counts the router's DRC violations, check_antennas on the routed nets, and the
# max slew, capacitance and fanout violators at slow and fast.
set setup [expr {min([dict get $figures setup_slack_slow], [dict get $figures setup_slack_fast])}]
set hold [expr {min([dict get $figures hold_slack_slow], [dict get $figures hold_slack_fast])}]
set violations $routed
foreach name {antenna_violations max_slew_violations max_capacitance_violations max_fanout_violations} {
    incr violations [dict get $figures $name]
}

foreach {name value} [list \
    setup_slack_slow_ns [dict get $figures setup_slack_slow] \
    setup_slack_fast_ns [dict get $figures setup_slack_fast] \
    hold_slack_slow_ns [dict get $figures hold_slack_slow] \
    hold_slack_fast_ns [dict get $figures hold_slack_fast] \
    route_violations $routed \
    antenna_violations [dict get $figures antenna_violations] \
    die_area_um2 [dict get $figures die_area_um2] \
    core_area_um2 [dict get $figures core_area_um2] \
    cell_area_um2 [dict get $figures cell_area_um2] \
    cells [dict get $figures cells] \
    power_typical_mw [dict get $figures power_typical_mw]] {
    puts "$name = $value"
}
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "violations = $violations"
