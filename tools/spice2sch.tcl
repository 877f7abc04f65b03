#!/usr/bin/env tclsh
# Places a SPICE subcircuit of kit devices as an xschem schematic.
#
#   tclsh tools/spice2sch.tcl DRAFT.spice OUT.sch
#
# The draft holds one .subckt with a *.ipin, *.opin or *.iopin line for each port, in
# port order, and device lines as xschem netlists the kit's symbols. Text after " ; "
# on a device line is drawn beside the device. Every device pin gets a net label, so the
# schematic netlists back to the same circuit.

set pdkXschem [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem]

# SYMBOLS
# model -> symbol, pin order on the device line, attribute names taken from key=value
array set kitSymbol {
    sg13_lv_nmos {sg13g2_pr/sg13_lv_nmos.sym {D G S B} {w l ng m}}
    sg13_lv_pmos {sg13g2_pr/sg13_lv_pmos.sym {D G S B} {w l ng m}}
    sg13_hv_nmos {sg13g2_pr/sg13_hv_nmos.sym {D G S B} {w l ng m}}
    sg13_hv_pmos {sg13g2_pr/sg13_hv_pmos.sym {D G S B} {w l ng m}}
    npn13G2      {sg13g2_pr/npn13G2.sym {C B E S} {Nx}}
    rppd         {sg13g2_pr/rppd.sym {P M @body} {w l m b}}
    rhigh        {sg13g2_pr/rhigh.sym {P M @body} {w l m b}}
    rsil         {sg13g2_pr/rsil.sym {P M @body} {w l m b}}
    cap_cmim     {sg13g2_pr/cap_cmim.sym {c0 c1} {w l m}}
    cparasitic   {sg13g2_pr/cap_cpara.sym {c0 c1} {C}}
}

proc fail {message} {
    puts stderr "spice2sch: $message"
    exit 1
}

proc symbolPins {path} {
    set pins {}
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}} $line -> x1 y1 x2 y2 attributes]} {
            if {[regexp {name=(\S+)} $attributes -> pin]} {
                dict set pins $pin [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
            }
        }
    }
    close $handle
    return $pins
}

# Standard cells list their pins in the format string: @@PIN in order, then @VDD @VSS.
proc cellPinOrder {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {format="@name ([^"]*)"} $text -> format]} {
        fail "no format string in $path"
    }
    set order {}
    foreach token $format {
        if {[string match @@* $token]} {
            lappend order [string range $token 2 end]
        } elseif {$token in {@VDD @VSS}} {
            lappend order [string range $token 1 end]
        }
    }
    return $order
}

proc escapeText {text} {
    return [string map {\\ \\\\ \{ \\\{ \} \\\}} $text]
}

# READ THE DRAFT
if {[llength $argv] != 2} {
    fail "usage: tclsh tools/spice2sch.tcl DRAFT.spice OUT.sch"
}
lassign $argv draftPath outPath
set handle [open $draftPath]
set rawLines [split [read $handle] \n]
close $handle

set lines {}
foreach line $rawLines {
    if {[string match +* $line] && [llength $lines]} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}

set cellName ""
set ports {}
set directions {}
set devices {}
foreach line $lines {
    set trimmed [string trim $line]
    if {$trimmed eq ""} continue
    if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $trimmed -> cellName portText]} {
        set ports [regexp -all -inline {\S+} $portText]
        continue
    }
    if {[regexp {^\*\.(ipin|opin|iopin)\s+(\S+)} $trimmed -> kind port]} {
        dict set directions $port $kind
        continue
    }
    if {[string match -nocase .ends* $trimmed] || [string match -nocase .end $trimmed]} continue
    if {[string index $trimmed 0] eq "*"} continue
    if {[string index $trimmed 0] eq "."} {
        fail "control line in a leaf cell: $trimmed"
    }
    set reason ""
    set semicolon [string first ";" $trimmed]
    if {$semicolon >= 0} {
        set reason [string trim [string range $trimmed [expr {$semicolon + 1}] end]]
        set trimmed [string trim [string range $trimmed 0 [expr {$semicolon - 1}]]]
    }
    lappend devices [list [regexp -all -inline {\S+} $trimmed] $reason]
}
if {$cellName eq ""} {
    fail "no .subckt line in $draftPath"
}
foreach port $ports {
    if {![dict exists $directions $port]} {
        fail "port $port has no *.ipin, *.opin or *.iopin line"
    }
}
if {[dict size $directions] != [llength $ports]} {
    fail "direction lines name ports that the .subckt line lacks"
}

# PLACE
set out {}
lappend out "v {xschem version=3.4.7 file_version=1.2}"
lappend out "G {}" "K {}" "V {}" "S {}" "E {}"
lappend out "T {$cellName (placed by tools/spice2sch.tcl, kept and edited as the source)} -560 -260 0 0 0.4 0.4 {}"

set portNumber 0
foreach port $ports {
    set kind [dict get $directions $port]
    set y [expr {-200 + 40 * $portNumber}]
    incr portNumber
    lappend out "C {$kind.sym} -560 $y 0 0 {name=p$portNumber lab=$port}"
}

set labelNumber 0
set column 0
set row 0
set columns 5
foreach device $devices {
    lassign $device tokens reason
    set instance [lindex $tokens 0]
    set parameters {}
    set nodes {}
    set model ""
    foreach token [lrange $tokens 1 end] {
        if {[string first = $token] > 0} {
            lassign [split $token =] key value
            dict set parameters $key $value
        } else {
            lappend nodes $token
        }
    }
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]

    set x [expr {$column * 420}]
    set y [expr {$row * 260}]
    incr column
    if {$column == $columns} {
        set column 0
        incr row
    }

    if {[info exists kitSymbol($model)]} {
        lassign $kitSymbol($model) symbol pinOrder allowed
        if {![string match -nocase x* $instance]} {
            fail "$instance: kit devices are subcircuits, so the name starts with X"
        }
        set attributes "name=[string range $instance 1 end]"
        set pinNodes {}
        set wanted [llength $pinOrder]
        if {[llength $nodes] != $wanted} {
            fail "$instance: $model takes $wanted nodes, the line has [llength $nodes]"
        }
        foreach pin $pinOrder node $nodes {
            if {$pin eq "@body"} {
                append attributes " body=$node"
            } else {
                lappend pinNodes $pin $node
            }
        }
        dict for {key value} $parameters {
            if {$key ni $allowed} {
                fail "$instance: $model has no parameter $key on its symbol"
            }
            append attributes " $key=$value"
        }
        append attributes " model=$model spiceprefix=X"
    } elseif {[string match sg13g2_* $model]} {
        set symbol sg13g2_stdcells/$model.sym
        set symbolPath [file join $pdkXschem $symbol]
        if {![file exists $symbolPath]} {
            fail "$instance: no kit symbol for $model"
        }
        set order [cellPinOrder $symbolPath]
        if {[llength $nodes] != [llength $order]} {
            fail "$instance: $model takes [llength $order] nodes, the line has [llength $nodes]"
        }
        if {[dict size $parameters]} {
            fail "$instance: standard cells take no parameters"
        }
        set attributes "name=$instance prefix=sg13g2_"
        set pinNodes {}
        foreach pin $order node $nodes {
            if {$pin in {VDD VSS}} {
                append attributes " $pin=$node"
            } else {
                lappend pinNodes $pin $node
            }
        }
    } else {
        fail "$instance: unknown model $model"
    }

    set symbolPath [file join $pdkXschem $symbol]
    set pins [symbolPins $symbolPath]
    lappend out "C {$symbol} $x $y 0 0 {$attributes}"
    foreach {pin node} $pinNodes {
        if {![dict exists $pins $pin]} {
            fail "$instance: symbol $symbol has no pin $pin"
        }
        lassign [dict get $pins $pin] px py
        incr labelNumber
        set flip [expr {$px >= 0 ? 1 : 0}]
        lappend out "C {lab_pin.sym} [expr {$x + $px}] [expr {$y + $py}] 0 $flip {name=l$labelNumber lab=$node}"
    }
    if {$reason ne ""} {
        lappend out "T {[escapeText $reason]} [expr {$x + 40}] [expr {$y - 70}] 0 0 0.2 0.2 {}"
    }
}

set handle [open $outPath w]
puts $handle [join $out \n]
close $handle
