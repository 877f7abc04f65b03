#!/usr/bin/env tclsh
# usage: tclsh tests/flow/flow_figures_test.tcl

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
set work [file join $root build flow-figures]
file mkdir $work
source [file join $root benches flow_figures.tcl]

source [file join $root tests check.tcl]

proc write_case {name text} {
    set file [file join $::work $name]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    return $file
}

# REPORT OF A RUN
set good [file join $cases flow_figures.txt]
check report_read [expr {![catch {read_flow_report $good} figures]}]
check setup_kept [expr {[dict exists $figures setup_slack_slow] && [dict get $figures setup_slack_slow] == 0.4875}]
check power_kept [expr {[dict exists $figures power_typical_mw] && [dict get $figures power_typical_mw] == 1.7456}]

# DAMAGED REPORTS
set handle [open $good r]
set lines [split [string trimright [read $handle] "\n"] "\n"]
close $handle
set first [lsearch -regexp $lines {^setup_slack slow }]
set damaged [dict create \
    missing_figure [lreplace $lines $first $first] \
    second_figure  [linsert $lines $first [lindex $lines $first]] \
    not_a_number   [lreplace $lines $first $first "setup_slack slow nan"] \
    unknown_corner [lreplace $lines $first $first "setup_slack typical 0.5"] \
    extra_field    [lreplace $lines $first $first "setup_slack slow 0.5 ns"] \
    empty          {}]
dict for {name text} $damaged {
    check refuses_$name [catch {read_flow_report [write_case $name.txt [join $text "\n"]]}]
}
check refuses_garbled [catch {read_flow_report [file join $cases flow_figures_garbled.txt]}]
check refuses_absent [catch {read_flow_report [file join $work absent.txt]}]

# ROUTER REPORT
set report [file join $cases flow_route_drc.rpt]
set metrics [file join $cases flow_route_metrics.json]
check route_counted [expr {![catch {count_route_violations $report $metrics} count] && $count == 2}]
set clean_report [write_case clean.rpt ""]
set clean_metrics [write_case clean.json "{\n\t\"detailedroute__route__drc_errors\": 0\n}\n"]
check route_clean [expr {![catch {count_route_violations $clean_report $clean_metrics} count] && $count == 0}]
check refuses_disagreement [catch {count_route_violations $clean_report $metrics}]
check refuses_unread_line [catch {count_route_violations [write_case unread.rpt "Tool failed before routing\n"] $clean_metrics}]
check refuses_no_metric [catch {count_route_violations $clean_report [write_case none.json "{}\n"]}]
check refuses_absent_report [catch {count_route_violations [file join $work absent.rpt] $clean_metrics}]

puts "flow figures tests failed: $failures"
exit [expr {$failures > 0}]
