#!/usr/bin/env tclsh
# usage: tclsh tests/loop/divider_order_test.tcl (after make netlist)

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests check.tcl]
source [file join $root tests loop shuffled.tcl]
cd $root
set work [file join $root build divider-order-test]
file delete -force $work
file mkdir $work
set env(PDK) ihp-sg13g2
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
file copy [file join $kit libs.tech ngspice .spiceinit] [file join $work .spiceinit]
set dividerCells {div23_cml div23_tspc cml2cmos cmos2cml}
set seeds {1 2 3}
set tolerance 1e-3 ;# V

# Node voltages at the operating point (first row of the wrdata file), or an error
proc operating_point {name cells} {
    global work root
    set header [file join $work header.spice]
    set deck [split [read_text [file join $root tests cases divider_order.sp]] \n]
    set text "[lindex $deck 0]\n.include $header\n"
    foreach path $cells {
        append text ".include $path\n"
    }
    append text [string map [list {$ROOT} $root divider_order.data $name.data] [join [lrange $deck 1 end] \n]]
    write_text [file join $work $name.sp] $text
    set here [pwd]
    cd $work
    file delete -force $name.data
    set status [catch {exec ngspice -b $name.sp -o $name.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed on $name: [lindex [split [string trim $message] \n] end]"
    }
    set log [read_text [file join $work $name.log]]
    if {![regexp {Initial Transient Solution} $log] || [regexp {Timestep too small|simulation\(s\) aborted} $log]} {
        error "$name: no operating point, see $name.log"
    }
    if {![file exists [file join $work $name.data]]} {
        error "$name: no node voltages written"
    }
    set lines [split [string trim [read_text [file join $work $name.data]]] \n]
    if {[llength $lines] < 2} {
        error "$name: no node voltages written"
    }
    set voltages [dict create]
    foreach node [lindex $lines 0] value [lindex $lines 1] {
        set node [string tolower $node]
        if {$node eq "time" || [regexp {#branch|#flow} $node]} {
            continue
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$name: $node is $value"
        }
        dict set voltages $node $value
    }
    if {![dict size $voltages]} {
        error "$name: no node voltages written"
    }
    return $voltages
}

# Largest difference between two runs and its node; a node missing from either counts
# as an infinite difference.
proc difference {reference other} {
    set worst 0.0
    set at {}
    foreach node [lsort -unique [concat [dict keys $reference] [dict keys $other]]] {
        if {![dict exists $reference $node] || ![dict exists $other $node]} {
            return [list Inf $node]
        }
        set step [expr {abs([dict get $reference $node] - [dict get $other $node])}]
        if {$step > $worst} {
            set worst $step
            set at $node
        }
    }
    return [list $worst $at]
}

# HEADER AND NETLISTS
# A bench that does not exist stops bench.tcl after the header is written.
catch {exec tclsh tools/bench.tcl nobench typical $work 2>@1}
check header_written [file exists [file join $work header.spice]]
set netlists [lsort [glob -nocomplain [file join $root build netlist *.spice]]]
set missing {}
foreach cell $dividerCells {
    if {[file join $root build netlist $cell.spice] ni $netlists} {
        lappend missing $cell
    }
}
check divider_netlists_present [expr {![llength $missing]}]
if {[llength $missing] || ![file exists [file join $work header.spice]]} {
    puts "no netlist for $missing or no header: run make netlist"
    puts "failures = $failures"
    exit 1
}
set library [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

# COMPARISON SELF-CHECKS
set same [dict create a 1.0 b 2.0]
check within_tolerance_passes [expr {[lindex [difference $same [dict create a 1.0004 b 2.0]] 0] <= $tolerance}]
check two_millivolts_fail [expr {[lindex [difference $same [dict create a 1.0 b 2.002]] 0] > $tolerance}]
check missing_node_fails [expr {[lindex [difference $same [dict create a 1.0]] 0] > $tolerance}]
write_text [file join $work order.spice] "\n.subckt order A B\nr1 A n1 1\n+ m=1\nr2 n1 n2 2\nr3 n2 B 3\n.ends\n"
set mixed [shuffled [read_text [file join $work order.spice]] 1]
check shuffle_keeps_lines [expr {[lsort [split $mixed \n]] eq [lsort [split [read_text [file join $work order.spice]] \n]]}]
check shuffle_keeps_continuation [regexp {r1 A n1 1\n\+ m=1} $mixed]
set status [catch {operating_point broken [list [file join $work missing.spice]]} message]
check failed_run_fails [expr {$status != 0}]

# REFERENCE
set cells [list $library {*}$netlists]
set status [catch {operating_point reference $cells} reference]
check reference_converges [expr {$status == 0}]
if {$status} {
    puts $reference
    puts "failures = $failures"
    exit 1
}

# SHUFFLED DIVIDER CELLS
foreach seed $seeds {
    set cells [list $library]
    set moved 0
    foreach path $netlists {
        set cell [file rootname [file tail $path]]
        if {$cell in $dividerCells} {
            set text [read_text $path]
            set mixed [shuffled $text $seed]
            set path [file join $work ${cell}_seed$seed.spice]
            write_text $path $mixed
            if {$mixed ne $text} {
                incr moved
            }
        }
        lappend cells $path
    }
    check seed${seed}_order_changed [expr {$moved == [llength $dividerCells]}]
    set status [catch {operating_point seed$seed $cells} voltages]
    check seed${seed}_converges [expr {$status == 0}]
    if {$status} {
        puts $voltages
        continue
    }
    lassign [difference $reference $voltages] worst node
    puts [format "seed %d: %d node voltages, largest difference %.3g V at %s" $seed [dict size $voltages] $worst $node]
    check seed${seed}_same_point [expr {$worst <= $tolerance}]
}

puts "failures = $failures"
exit [expr {$failures > 0}]
