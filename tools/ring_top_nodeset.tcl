#!/usr/bin/env tclsh
# usage: tclsh tools/ring_top_nodeset.tcl (after make netlist layout extract)

proc fail {message} {
    puts stderr "ring_top_nodeset: $message"
    exit 1
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set root [pwd]
source [file join [file dirname [info script]] ring_top_deck.tcl]
set deckPath benches/ring_top.sp
set work [file join $root build ring-top-nodeset]
set cells {v2i ring cmlbuf bias ldo div23_cml}
set corners {typical slow fast}
set marker "* The hints below are written by tools/ring_top_nodeset.tcl."
set env(PDK) ihp-sg13g2
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
file delete -force $work
file mkdir $work
file copy [file join $kit libs.tech ngspice .spiceinit] [file join $work .spiceinit]
set deck [read_text $deckPath]
set start [string first $marker\n $deck]
set end [string first "\n.options" $deck]
if {$start < 0 || $end < $start} {
    fail "$deckPath has no line \"$marker\" ahead of its .options line"
}

# INSTANCES AND SCHEMATIC NODE NAMES
# Only names that the schematic has too are hinted, so one deck serves both netlists.
set instances {}
foreach line [split [string map {"\n+" " "} $deck] \n] {
    if {[regexp {^(X\w+)\s.*\s(\w+)\s*$} $line -> instance cell] && $cell in $cells} {
        dict set instances [string tolower $instance] $cell
    }
}
foreach cell $cells {
    set names {}
    foreach line [split [read_text build/netlist/$cell.spice] \n] {
        if {[regexp {^[A-Za-z]} $line] && ![string match .* $line]} {
            foreach word [lrange $line 1 end] {
                if {![string match *=* $word]} {
                    dict set names [string tolower $word] 1
                }
            }
        }
    }
    dict set schematicNames $cell $names
}

# OPERATING POINT AT EVERY CORNER ON THE EXTRACTION
foreach corner $corners {
    catch {exec tclsh tools/bench.tcl nobench $corner [file join $work $corner] 2>@1}
    set header [file join $work $corner header.spice]
    if {![file exists $header]} {
        fail "no header for $corner"
    }
    regexp {\.param vcc=(\S+)} [read_text $header] -> vcc
    dict set supply $corner $vcc
    set paths [lmap cell $cells {file join $root build extracted-own $cell.spice}]
    write_text [file join $work $corner.sp] [ring_top_op_deck $deck $header $kit $paths all]
    cd $work
    set status [catch {exec ngspice -b $corner.sp -o $corner.log 2>@1} message]
    cd $root
    if {$status} {
        fail "ngspice failed at $corner: [lindex [split [string trim $message] \n] end]"
    }
    set voltages {}
    foreach {match node value} [regexp -all -inline -line {^\s*(\S+) = (\S+)$} [read_text [file join $work $corner.log]]] {
        if {![string match *#* $node]} {
            dict set voltages $node $value
        }
    }
    if {![dict size $voltages]} {
        fail "no operating point at $corner, see [file join $work $corner.log]"
    }
    dict set found $corner $voltages
}

# HINTS
# Each hint is the typical value plus the slope in VCC from slow to fast, because the
# corners differ in VCC and temperature together.
proc hint {node} {
    global found supply
    set typical [dict get $found typical $node]
    set slope [expr {([dict get $found fast $node] - [dict get $found slow $node])
        / ([dict get $supply fast] - [dict get $supply slow])}]
    if {abs($slope) < 0.02} {
        return [format "v(%s)=%.3g" $node $typical]
    }
    return [format "v(%s)={%.3f%+.3f*(vcc-%s)}" $node $typical $slope [dict get $supply typical]]
}

proc nodeset {label nodes} {
    set out "* $label\n"
    set line ".nodeset"
    foreach node $nodes {
        set item [hint $node]
        if {[string length $line] + [string length $item] > 90} {
            append out $line\n
            set line "+"
        }
        append line " $item"
    }
    return "$out$line\n"
}

set voltages [dict get $found typical]
set sourced {}
foreach line [split $deck \n] {
    if {[regexp -nocase {^V\w*\s+(\S+)\s+(\S+)} $line -> plus minus]} {
        lappend sourced [string tolower $plus] [string tolower $minus]
    }
}
set deckNodes {}
foreach node [dict keys $voltages] {
    if {[string first . $node] < 0 && $node ni $sourced
            && [dict exists $found slow $node] && [dict exists $found fast $node]} {
        lappend deckNodes $node
    }
}
set block [nodeset "deck nets" $deckNodes]
dict for {instance cell} $instances {
    set nodes {}
    foreach node [dict keys $voltages] {
        if {[regexp "^$instance\\.(\\w+)\$" $node -> name] && [dict exists [dict get $schematicNames $cell] $name]
                && [dict exists $found slow $node] && [dict exists $found fast $node]} {
            lappend nodes $node
        }
    }
    append block [nodeset $instance $nodes]
}
set first [expr {$start + [string length $marker] + 1}]
write_text $deckPath [string range $deck 0 [expr {$first - 1}]]$block[string range $deck [expr {$end + 1}] end]
puts "$deckPath: [regexp -all {v\(} $block] hints"
