#!/usr/bin/env tclsh
# Writes the collector-emitter probes of every npn13G2 in the divider for benches/mmd.sp.
#
#   tclsh tools/vce_lines.tcl > lines.txt
#
# Run from the project root after `make netlist`, and paste the output over the block
# under LARGEST HBT COLLECTOR-EMITTER VOLTAGE whenever a CML cell or spice/mmd.spice changes.

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set mmd [read_file spice/mmd.spice]
if {![regexp -line {^\.subckt mmd (.*)$} $mmd -> mmdPorts]} {
    puts stderr "vce_lines: no .subckt mmd in spice/mmd.spice"
    exit 1
}
set benchNodes {ckp ckn p3 p2 p1 p0 div mo2 mo3 mo4 ib0 ib1 ib2 ib3 ib4 vcc vdd 0}
set outer [dict create]
foreach port $mmdPorts node $benchNodes {
    dict set outer $port $node
}

set lines {}
foreach {all instance nets cell} [regexp -all -inline -line {^(x\w+) (.*?) (div23_cml|cml2cmos|cmos2cml) ;} $mmd] {
    set nets [split $nets]
    set netlist [read_file build/netlist/$cell.spice]
    regexp -line "^\\.subckt $cell (.*)\$" $netlist -> cellPorts
    set cellPorts [split $cellPorts]
    foreach {all device collector base emitter} [regexp -all -inline -line {^(XQ\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+npn13G2} $netlist] {
        set probe {}
        foreach pin [list $collector $emitter] {
            set index [lsearch -exact $cellPorts $pin]
            if {$index >= 0} {
                set net [lindex $nets $index]
                lappend probe [expr {[dict exists $outer $net] ? [dict get $outer $net] : "xmmd.[string tolower $net]"}]
            } else {
                lappend probe "xmmd.$instance.[string tolower $pin]"
            }
        }
        lassign $probe c e
        set voltage [expr {$e eq "0" ? "v($c)" : "v($c,$e)"}]
        lappend lines [list $voltage "[string range $instance 1 end]_[string tolower [string range $device 2 end]]"]
    }
}

puts "let vce_all = vector([llength $lines])"
set index 0
foreach line $lines {
    lassign $line voltage label
    puts "let vce_all\[$index\] = vecmax($voltage*late) \$ $label"
    incr index
}
