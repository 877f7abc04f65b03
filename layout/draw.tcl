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
