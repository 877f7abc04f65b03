gds readonly true
gds read [file normalize devices.gds]

# DRAWING HELPERS
# Units are um, and a device's origin is that of its kit PCell. Every shape is lifted by
# ::lift, which places a group of shapes relative to a stage row.
set ::lift 0.0

proc rect {layer x1 y1 x2 y2} {
    set y1 [expr {$y1 + $::lift}]
    set y2 [expr {$y2 + $::lift}]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell x y {orientation 0}} {
    set y [expr {$y + $::lift}]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orientation child 0 0
}

# A via square centred on x y. Stacked cuts are allowed in this kit.
proc via {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {$level == 5 ? 0.36 : 0.2}]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc wire {layer x1 y1 x2 y2 {width 0.36}} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
}

proc pin {name layer x y} {
    set y [expr {$y + $::lift}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# A kit MOS with its gate bar on the side of its channel (face down: below it), its even
# strips (sources) joined on a Metal1 bar on the far side, and its odd strips (drains) on a
# Metal2 bar across its middle. Returns the heights of the gate, drain and source bars and
# the device's width.
proc fet {cell x y fingers length height face} {
    place $cell $x $y
    set step [expr {$length + 0.38}]
    set width [expr {$fingers * $step + 0.3}]
    if {$face eq "down"} {
        set gate [expr {$y - 0.45}]
        rect poly [expr {$x + 0.34}] [expr {$y - 0.7}] [expr {$x + 0.34 + ($fingers - 1) * $step + $length}] [expr {$y - 0.18}]
        set source [expr {$y + $height + 0.7}]
        set stripLow [expr {$y + $height - 0.1}]
        set stripHigh $source
    } else {
        set gate [expr {$y + $height + 0.45}]
        rect poly [expr {$x + 0.34}] [expr {$y + $height + 0.18}] [expr {$x + 0.34 + ($fingers - 1) * $step + $length}] [expr {$y + $height + 0.7}]
        set source [expr {$y - 0.7}]
        set stripLow $source
        set stripHigh [expr {$y + 0.1}]
    }
    set middle [expr {$y + $height / 2.0}]
    for {set j 0} {$j < $fingers} {incr j} {
        set fx [expr {$x + 0.34 + $j * $step + $length / 2.0}]
        rect pc [expr {$fx - 0.15}] [expr {$gate - 0.15}] [expr {$fx + 0.15}] [expr {$gate + 0.15}]
    }
    set first [expr {$x + 0.34 + $length / 2.0 - 0.2}]
    set last [expr {$x + 0.34 + ($fingers - 1) * $step + $length / 2.0 + 0.2}]
    rect m1 $first [expr {$gate - 0.2}] $last [expr {$gate + 0.2}]
    set drains {}
    for {set j 0} {$j <= $fingers} {incr j} {
        set sx [expr {$x + 0.15 + $j * $step}]
        if {$j % 2} {
            via $sx $middle 1 2
            lappend drains $sx
        } else {
            rect m1 [expr {$sx - 0.08}] $stripLow [expr {$sx + 0.08}] $stripHigh
        }
    }
    rect m1 $x [expr {$source - 0.2}] [expr {$x + $width}] [expr {$source + 0.2}]
    if {[llength $drains] > 1} {
        rect m2 [expr {[lindex $drains 0] - 0.2}] [expr {$middle - 0.2}] [expr {[lindex $drains end] + 0.2}] [expr {$middle + 0.2}]
    }
    return [list $gate $middle $source $width]
}

# CHANNEL WIRING
# A terminal reaches its net's Metal3 track by drop (from Metal1), dropBar (from a Metal2
# bar) or rise (on Metal4 from Metal1, across the rows). Each track is drawn once, by tracks,
# over the span of every terminal that reached it. Two drops of different nets closer than
# ::clashPitch whose spans overlap are reported as a CLASH in the script's log.
set ::drops {}
set ::clashPitch 0.8

proc track {net y} {
    set ::trackY($net) $y
    set ::trackX($net) {}
}

proc reach {net x} {
    lappend ::trackX($net) $x
}

proc tracks {} {
    foreach net [array names ::trackY] {
        set xs [lsort -real $::trackX($net)]
        set y $::trackY($net)
        rect m3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
    }
}

proc note {net x y1 y2} {
    foreach {other x0 low high} $::drops {
        if {$other ne $net && abs($x - $x0) < $::clashPitch && min($y1, $y2) < $high + 0.3 && max($y1, $y2) > $low - 0.3} {
            puts "CLASH of $net and $other at x $x and $x0"
        }
    }
    lappend ::drops $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]
}

proc dropBar {net x y} {
    set trackY $::trackY($net)
    note $net $x $y $trackY
    wire m2 $x $y $x $trackY
    via $x $trackY 2 3
    reach $net $x
}

proc drop {net x y} {
    via $x $y 1 2
    dropBar $net $x $y
}

proc rise {net x y} {
    via $x $y 1 4
    wire m4 $x $y $x $::trackY($net) 0.4
    via $x $::trackY($net) 3 4
    reach $net $x
}
