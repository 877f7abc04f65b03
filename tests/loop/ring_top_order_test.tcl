#!/usr/bin/env tclsh
# usage: tclsh tests/loop/ring_top_order_test.tcl (after make netlist layout extract)

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests check.tcl]
source [file join $root tests loop shuffled.tcl]
source [file join $root tools ring_top_deck.tcl]
cd $root
set work [file join $root build ring-top-order-test]
file delete -force $work
file mkdir $work
set env(PDK) ihp-sg13g2
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
file copy [file join $kit libs.tech ngspice .spiceinit] [file join $work .spiceinit]
set cells {v2i ring cmlbuf bias ldo div23_cml}
set netlists {extraction build/extracted-own schematic build/netlist}
set corners {typical slow fast}
set seeds {0 1 2 3}
set probes {vreg vref itune ph0p ph0n xdiv.nb}
set tolerance 1e-3 ;# V

# Probe voltages at the deck's operating point, or an error
proc operating_point {name corner paths} {
    global work root kit probes
    set deck [read_text [file join $root benches ring_top.sp]]
    set print [join [lmap node $probes {format v(%s) $node}]]
    write_text [file join $work $name.sp] [ring_top_op_deck $deck [file join $work $corner header.spice] $kit $paths $print]
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b $name.sp -o $name.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed on $name: [lindex [split [string trim $message] \n] end]"
    }
    set log [read_text [file join $work $name.log]]
    set voltages [dict create]
    foreach node $probes {
        if {![regexp "\nv\\($node\\) = (\\S+)" $log -> value]} {
            error "$name: no operating point, see $name.log"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$name: v($node) is $value"
        }
        dict set voltages $node $value
    }
    return $voltages
}

# HEADERS
# A bench that does not exist stops bench.tcl after the header is written.
foreach corner $corners {
    catch {exec tclsh tools/bench.tcl nobench $corner [file join $work $corner] 2>@1}
    check ${corner}_header_written [file exists [file join $work $corner header.spice]]
}
set missing {}
dict for {kind folder} $netlists {
    foreach cell $cells {
        if {![file exists [file join $root $folder $cell.spice]]} {
            lappend missing $folder/$cell.spice
        }
    }
}
check netlists_present [expr {![llength $missing]}]
if {[llength $missing]} {
    puts "missing $missing: run make netlist layout extract"
    puts "failures = $failures"
    exit 1
}

# SHUFFLED CELLS AT EVERY CORNER
dict for {kind folder} $netlists {
    foreach seed $seeds {
        set paths {}
        foreach cell $cells {
            set path [file join $root $folder $cell.spice]
            if {$seed} {
                set text [read_text $path]
                set path [file join $work ${kind}_${cell}_seed$seed.spice]
                write_text $path [shuffled $text $seed]
            }
            lappend paths $path
        }
        dict set orders $kind $seed $paths
    }
    foreach corner $corners {
        set reference {}
        foreach seed $seeds {
            set name ${kind}_${corner}_seed$seed
            set status [catch {operating_point $name $corner [dict get $orders $kind $seed]} voltages]
            check ${name}_converges [expr {$status == 0}]
            if {$status} {
                puts $voltages
                continue
            }
            if {$reference eq ""} {
                set reference $voltages
                puts [format "%s: VREG %.4f V, PH0P %.4f V" $name [dict get $voltages vreg] [dict get $voltages ph0p]]
                continue
            }
            set worst 0.0
            foreach node $probes {
                set worst [expr {max($worst, abs([dict get $voltages $node] - [dict get $reference $node]))}]
            }
            check ${name}_same_point [expr {$worst <= $tolerance}]
        }
    }
}

puts "failures = $failures"
exit [expr {$failures > 0}]
