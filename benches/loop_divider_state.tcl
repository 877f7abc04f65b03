namespace eval divider_state {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable deck [file join $root benches loop_divider_state.sp]
}

proc divider_state::cpu_seconds {} {
    set handle [open /proc/self/stat]
    set fields [split [string trim [lindex [split [read $handle] )] end]]]
    close $handle
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double([exec getconf CLK_TCK])}]
}

# Node name to voltage from the last row of a wrdata file written with wr_vecnames and
# wr_singlescale. Only the divider's own named nodes are kept (no device-internal nodes).
proc divider_state::read_nodes {path} {
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 2} {
        error "$path holds no data row"
    }
    set names [lindex $lines 0]
    set row [lindex $lines end]
    if {[llength $names] != [llength $row]} {
        error "$path: [llength $names] names but [llength $row] values in its last row"
    }
    set nodes [dict create]
    foreach name $names value $row {
        set name [string tolower $name]
        if {![string match xdut.xmmd.* $name] || [string match *#* $name]} {
            continue
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$path: $name is $value"
        }
        dict set nodes $name $value
    }
    if {![dict size $nodes]} {
        error "$path holds no divider node"
    }
    return $nodes
}

proc divider_state::run_deck {work name text} {
    set handle [open [file join $work $name.sp] w]
    puts -nonewline $handle $text
    close $handle
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b $name.sp -o $name.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed on $name.sp: [lindex [split [string trim $message] \n] end]"
    }
    set handle [open [file join $work $name.log]]
    set log [read $handle]
    close $handle
    foreach pattern {{Timestep too small} {simulation\(s\) aborted} {(?m)^\s*(Error|ERROR|Fatal)\y.*$}} {
        foreach found [regexp -all -inline $pattern $log] {
            # The kit's start-up file asks for OSDI libraries of another kit, which are absent.
            if {![regexp {osdi|Library .* couldn't be loaded} $found]} {
                error "$name: ngspice printed \"[string trim $found]\", see $name.log"
            }
        }
    }
    return $log
}

# The divider's state for the operating point of every loop deck. With its clock held apart
# the divider's latch chain has many solutions, and gmin stepping picked one by the order of
# the netlists' devices. This runs benches/loop_divider_state.sp in work (which must hold
# the kit's .spiceinit) after the includes (corner header, cell netlists, standard cells),
# and writes work/loop_divider_state.spice: an .ic line for every named node of the divider
# (xdut.xmmd), held while the operating point is found and released at t = 0. It returns
# file, cpu (s), counted (clock pulses between two DIV rises), margin (the held instant
# after the DIV rise, in clock periods) and nodes (node to voltage).
proc divider_state::write {work includes modulus} {
    variable root
    variable deck
    set handle [open $deck]
    set lines [split [read $handle] \n]
    close $handle
    set before [cpu_seconds]

    # NETLIST
    set netlist "[lindex $lines 0]\n"
    foreach path $includes {
        if {![file readable $path]} {
            error "cannot read $path"
        }
        append netlist ".include [file normalize $path]\n"
    }
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    if {![regsub -line {^\.param modulus=\d+$} $body ".param modulus=$modulus" body]} {
        error "no .param modulus line in $deck"
    }
    set split [string first "\n.options method=trap" $body]
    if {$split < 0 || [string first "\n* NODES\n" $body] < 0} {
        error "$deck has no .options line or no NODES mark"
    }
    append netlist [string range $body 0 $split]
    set control [string range $body [expr {$split + 1}] end]

    # NODE NAMES
    # One step from uic lists every vector, of which the divider's named nodes are kept.
    run_deck $work loop_divider_names "$netlist.control\nset num_threads=1\ntran 1p 1p uic\nset wr_vecnames\nset wr_singlescale\nwrdata loop_divider_names.data all\n.endc\n.end\n"
    set names [dict keys [read_nodes [file join $work loop_divider_names.data]]]

    # STATE RUN
    set saves "v(div) v(ckdp) v(ckdn)"
    set prints ""
    foreach name $names {
        append saves " v($name)"
        append prints "print v($name)\[last\]\n"
    }
    set log [run_deck $work loop_divider_state "$netlist.save $saves\n[string map [list "\n* NODES\n" "\n* NODES\n$prints"] $control]"]
    set cpu [expr {[cpu_seconds] - $before}]
    set values [dict create]
    foreach key {counted rise held margin time} {
        if {![regexp -line "^divider_state_$key = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            error "divider state deck: no $key, see loop_divider_state.log"
        }
        dict set values $key $value
    }
    set nodes [dict create]
    foreach {all name value} [regexp -all -inline -line {^v\((\S+)\)\[last\] = (\S+)$} $log] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "divider state deck: $name is $value"
        }
        dict set nodes $name $value
    }
    if {[dict size $nodes] != [llength $names]} {
        error "divider state deck: [dict size $nodes] node voltages for [llength $names] nodes, see loop_divider_state.log"
    }

    # CHECKS
    # A count other than the modulus means the divider is not counting, and a held instant
    # close to the DIV rise or a whole period after it could fall on another pulse in
    # another device order.
    if {abs([dict get $values counted] - $modulus) > 0.05} {
        error "divider state deck: [dict get $values counted] clock pulses between two DIV rises for N = $modulus"
    }
    if {[dict get $values margin] < 0.05 || [dict get $values margin] > 0.95} {
        error "divider state deck: clock held [dict get $values margin] periods after the DIV rise, too near a pulse edge"
    }
    if {[dict get $values time] < [dict get $values held] + 1.9e-9} {
        error "divider state deck: the run ended at [dict get $values time] s, before the held state settled"
    }

    # INCLUDE FILE
    set file [file join $work loop_divider_state.spice]
    set handle [open $file w]
    puts $handle "* Written by benches/loop_divider_state.tcl from loop_divider_state.sp (N = $modulus)"
    foreach name [lsort [dict keys $nodes]] {
        puts $handle ".ic v($name)=[dict get $nodes $name]"
    }
    close $handle
    return [dict create file $file cpu $cpu counted [dict get $values counted] \
        margin [dict get $values margin] nodes $nodes]
}
