# The logic benches drive models, not transistors, so the netlist is read only to check
# that the cells take the pins that ctrl drives.
proc check_netlist {root} {
    set pins {pfd {EN WIN1 WIN0 WIDE} lpf {PRESET} v2i {GAIN3 GAIN2 GAIN1 GAIN0} ring {B2 B1 B0}}
    set netlists {}
    if {[info exists ::env(SIGNOFF_NETLIST)] && $::env(SIGNOFF_NETLIST) ne ""} {
        lappend netlists $::env(SIGNOFF_NETLIST)
    } else {
        foreach cell [dict keys $pins] {
            lappend netlists [file join $root build netlist $cell.spice]
        }
    }

    set found {}
    foreach netlist $netlists {
        if {[catch {open $netlist r} handle]} {
            fail "cannot read netlist $netlist (run make netlist)"
        }
        set text [read $handle]
        close $handle
        foreach line [split [string map {"\n+" " "} $text] "\n"] {
            if {![regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} [string trim $line] -> cell ports]} continue
            set cell [string tolower $cell]
            if {![dict exists $pins $cell]} continue
            foreach pin [dict get $pins $cell] {
                if {[lsearch -exact [string toupper $ports] $pin] < 0} {
                    fail "cell $cell in $netlist has no pin $pin, which ctrl drives"
                }
            }
            lappend found $cell
        }
    }
    if {[llength $found] == 0} {
        fail "no cell that ctrl drives ([join [dict keys $pins] {, }]) in [join $netlists {, }]"
    }
    puts "netlist cells checked: [join [lsort -unique $found] {, }]"
}
