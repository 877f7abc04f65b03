#!/usr/bin/env tclsh
# usage: tclsh flow/run.tcl [WORK] [THREADS]

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build flow]}]]
set threads [expr {$argc > 1 ? [lindex $argv 1] : 2}]

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    puts stderr "FLOW_HOME is not set to the OpenROAD flow"
    exit 1
}

# COPIES
# The flow runs on copies in its own folder and writes nothing into FLOW_HOME.
file delete -force $work
set source [file join $work source]
file mkdir $source
foreach file {rtl/ctrl.sv rtl/gain_table.svh flow/config.mk flow/ctrl.sdc flow/tracks.tcl flow/fastroute.tcl} {
    file copy [file join $root $file] $source
}

# FLOW
# Only up to the final report and GDS: the flow's own make lvs fails as installed on this kit.
set env(TMPDIR) /tmp
set make [list make -C $work -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $source config.mk] FLOW_SOURCE=$source WORK_HOME=$work \
    NUM_CORES=$threads finish]
puts "flow: [join $make]"
set start [clock milliseconds]
set status [catch {exec {*}$make >& [file join $work flow.log]} message]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
puts [format "flow wall time: %.0f s" $seconds]
if {$status} {
    puts stderr "the flow failed, see [file join $work flow.log]"
    exit 1
}
