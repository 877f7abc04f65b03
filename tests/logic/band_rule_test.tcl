#!/usr/bin/env tclsh
# usage: tclsh tests/logic/band_rule_test.tcl

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests check.tcl]
source [file join $root tools band_rule.tcl]
set fref 100e6

proc read_lines {path} {
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    return $lines
}

# WRITTEN CASES
set written 0
foreach line [read_lines [file join $root tests cases band_rule_cases.txt]] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 13} {
        check unread_case_line 0
        continue
    }
    set name [lindex $fields 0]
    set modulus [lindex $fields 1]
    lassign [lrange $fields 10 12] band count residual
    set frequencies [lmap counted [lrange $fields 2 9] {expr {$counted * $modulus * $fref / 128}}]
    set result [band_rule $frequencies $modulus $fref]
    set kept [list [dict get $result band] [dict get $result count] [dict get $result residual]]
    if {$kept ne [list $band $count $residual]} {
        puts "  $name: kept $kept, expected $band $count $residual, windows [dict get $result windows]"
    }
    check $name [expr {$kept eq [list $band $count $residual]}]
    incr written
}
check written_cases_read [expr {$written == 12}]

# RECORDED RING FIGURES
# The ring bench's bands at slow and fast of commit 63a0894, where the nearest band by
# frequency (4 at slow N = 24, 1 at fast N = 25) is not the one that the search keeps.
set corner ""
foreach line [read_lines [file join $root tests cases band_rule_ring_figures.txt]] {
    if {[regexp {^corner (\w+)} $line -> corner]} continue
    if {[regexp {^f_b(\d)_v50_ghz\s*=\s*(\S+)} $line -> band value]} {
        lappend centres($corner) [expr {$value * 1e9}]
    }
}
foreach {name corner modulus band count residual windows} {
    slow_n24 slow 24 5 134 6 3
    fast_n25 fast 25 0 123 5 4
} {
    set result [band_rule $centres($corner) $modulus $fref]
    check $name [expr {[dict get $result band] == $band && [dict get $result count] == $count
        && [dict get $result residual] == $residual && [llength [dict get $result windows]] == $windows}]
}

# AGAINST THE RTL
# ctrl runs its search in Icarus on tables whose counts do not depend on the phase of DIV, and
# must keep the band, count and error that the rule gives.
set work [file join $root build band-rule]
file mkdir $work
set image [file join $work band_rule_rtl.vvp]
set compiled [expr {![catch {exec iverilog -g2012 -I [file join $root rtl] -o $image \
    [file join $root tests logic band_rule_rtl.sv] [file join $root rtl ctrl.sv] 2>@1} message]}]
if {!$compiled} {
    puts "  iverilog: $message"
}
check rtl_compiled $compiled
set compared 0
foreach line [read_lines [file join $root tests cases band_rule_rtl_cases.txt]] {
    if {!$compiled || [string trim $line] eq "" || [string index $line 0] eq "#"} continue
    set fields [regexp -all -inline {\S+} $line]
    set name [lindex $fields 0]
    set modulus [lindex $fields 1]
    set counts [lrange $fields 2 9]
    set arguments [list +n=$modulus]
    set band 0
    foreach counted $counts {
        lappend arguments +c$band=$counted
        incr band
    }
    set status [catch {exec vvp -n $image {*}$arguments 2>@1} output]
    if {$status || ![regexp -line {^band = (\d+)$} $output -> kept]
            || ![regexp -line {^residual_register = (\d+)$} $output -> register]
            || ![regexp -line {^error = (\d+)$} $output -> raised]} {
        puts "  $name: $output"
        check rtl_$name 0
        continue
    }
    set count [expr {128 + ($register >= 128 ? $register - 256 : $register)}]
    set frequencies [lmap counted $counts {expr {$counted * $modulus * $fref / 128}}]
    set result [band_rule $frequencies $modulus $fref]
    set expected [list [dict get $result band] [dict get $result count] [expr {[dict get $result residual] > 16}]]
    if {[list $kept $count $raised] ne $expected} {
        puts "  $name: ctrl kept $kept $count $raised, the rule $expected"
    }
    check rtl_$name [expr {[list $kept $count $raised] eq $expected}]
    incr compared
}
check rtl_cases_run [expr {$compared == 12}]

# BAD ARGUMENTS
set good [lmap counted {100 110 120 128.3 140.4 150 160 170} {expr {$counted * 26 * $fref / 128}}]
check refuses_seven_bands [catch {band_rule [lrange $good 0 6] 26 $fref}]
check refuses_text_frequency [catch {band_rule [lreplace $good 3 3 2.6x9] 26 $fref}]
check refuses_modulus_31 [catch {band_rule $good 31 $fref}]
check refuses_zero_reference [catch {band_rule $good 26 0}]

puts "band_rule tests failed: $failures"
exit [expr {$failures > 0}]
