# Device lines of every subcircuit in a random order (fixed seed), each with its
# continuation lines. Comments, directives and the subcircuit lines stay where they are.
proc shuffled {text seed} {
    expr {srand($seed)}
    set out {}
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            set inside 1
            lappend out $line
        } elseif {[regexp -nocase {^\.ends} $line]} {
            for {set k [expr {[llength $devices] - 1}]} {$k > 0} {incr k -1} {
                set other [expr {int(rand() * ($k + 1))}]
                set swap [lindex $devices $k]
                lset devices $k [lindex $devices $other]
                lset devices $other $swap
            }
            foreach device $devices {
                lappend out {*}$device
            }
            set devices {}
            set inside 0
            lappend out $line
        } elseif {$inside && [string match +* $line] && [llength $devices]} {
            set last [lindex $devices end]
            lset devices end [linsert $last end $line]
        } elseif {$inside && [regexp {^[A-Za-z]} $line]} {
            lappend devices [list $line]
        } else {
            lappend out $line
        }
    }
    return [join $out \n]
}
