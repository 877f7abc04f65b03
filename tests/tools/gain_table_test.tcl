#!/usr/bin/env tclsh
# usage: tclsh tests/tools/gain_table_test.tcl

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set cases [file join $root tests cases gain_table]
set work [file join $root build gain-table-test]
file delete -force $work
file mkdir $work

source [file join $root tests check.tcl]

# The places held first are those that the committed table names.
set held {}
regexp {\(held first: ([^)]*)\)} [read_text models/gain_table.csv] -> held

proc generate {logs out} {
    file copy -force [file join $::root models gain_table.csv] $out
    set arguments [lmap path $logs {string cat [file rootname [file tail $path]] = $path}]
    if {$::held ne ""} {
        lappend arguments held=[string map {", " ,} $::held]
    }
    return [catch {exec tclsh tools/gain_table.tcl {*}$arguments out=$out 2>@1} message]
}

# COMMITTED TABLE
# The model bench logs that the committed table was aimed from give the same table again.
set logs [lsort [glob -directory $cases *.txt]]
check inputs_present [expr {[llength $logs] > 0}]
set out [file join $work table.csv]
check generator_runs [expr {[generate $logs $out] == 0}]
check committed_table [expr {[file exists $out] && [read_text $out] eq [read_text models/gain_table.csv]}]

# REFUSED INPUTS
# A log without one of the figures that the generator reads stops it.
set garbled [file join $work [file tail [lindex $logs 0]]]
write_text $garbled [regsub -line {^band_24 = .*$} [read_text [lindex $logs 0]] ""]
set status [generate [concat [list $garbled] [lrange $logs 1 end]] [file join $work garbled.csv]]
check missing_band_fails [expr {$status != 0}]

puts "gain table tests failed: $failures"
exit [expr {$failures > 0}]
