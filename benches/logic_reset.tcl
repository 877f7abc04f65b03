#!/usr/bin/env tclsh
# usage: tclsh benches/logic_reset.tcl

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "logic reset: $message"
    exit 1
}

source [file join $root benches logic_netlist.tcl]
check_netlist $root

set work [file join $root build logic-reset]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
}
file mkdir $work
set image [file join $work logic_reset.vvp]

if {[catch {exec iverilog -g2012 -I [file join $root rtl] -o $image \
        [file join $root benches logic_reset.sv] [file join $root rtl ctrl.sv] 2>@1} message]} {
    fail "iverilog failed: $message"
}
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts $output
    fail "vvp failed"
}
puts $output
if {![regexp -line {^reset_unknown = (\d+)$} $output -> unknown]} {
    fail "no reset_unknown line in the simulation output"
}

# A wrong reset value stops the logic bench, which has no figure for it.
if {![regexp -line {^reset_mismatches = (\d+)$} $output -> mismatches]} {
    fail "no reset_mismatches line in the simulation output"
}
if {$mismatches > 0} {
    fail "$mismatches comparisons with the reset values failed"
}
