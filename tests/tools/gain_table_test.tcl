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

# A log without the code that the logic ran in a lock run stops it too.
set removed [regsub -line {^lock_code_24 = .*$} [read_text [lindex $logs 0]] "" text]
write_text $garbled $text
set status [generate [concat [list $garbled] [lrange $logs 1 end]] [file join $work garbled_lock.csv]]
check missing_lock_code_fails [expr {$removed == 1 && $status != 0}]

# NO LOCK
# A near case whose lock run does not lock leaves the code that the same logs give at its
# residuals: slow on the extraction, N = 27, code 11.
source [file join $root tools gain_table_read.tcl]
proc fail {message} {
    error $message
}
set slow [lsearch -inline -glob $logs */slow_ext.txt]
set text [read_text $slow]
set found 1
foreach key {band residual} {
    set found [expr {$found && [regexp -line "^${key}_27 = (\\d+)\\s*$" $text -> case($key)]}]
}
set late [file join $work late slow_ext.txt]
file mkdir [file dirname $late]
set found [expr {$found && [regsub -line {^lock_us_27c11 = .*$} $text "lock_us_27c11 = none" text]}]
write_text $late $text
set out [file join $work late.csv]
set status [generate [lmap path $logs {expr {$path eq $slow ? $late : $path}}] $out]
set moved 0
if {$found && $status == 0 && [file exists [file join $work table.csv]]} {
    set before [gain_table_read [file join $work table.csv]]
    set after [gain_table_read $out]
    set moved 1
    set used 0
    for {set offset -2} {$offset <= 2} {incr offset} {
        set residual [expr {abs($case(residual) + $offset)}]
        if {[gain_table_code $before 27 $case(band) $residual] == 11} {
            incr used
            if {[gain_table_code $after 27 $case(band) $residual] == 11} {
                set moved 0
            }
        }
    }
    set moved [expr {$moved && $used > 0}]
}
check unlocked_code_left $moved

puts "gain table tests failed: $failures"
exit [expr {$failures > 0}]
