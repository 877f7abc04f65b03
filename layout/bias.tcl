source [file join [file dirname [info script]] draw.tcl]
source devices_bias.tcl

# FLOORPLAN
# Bottom up: the VSS rail with RT lying along it, the resistor field with Q1 and Q2 on its
# right, the NMOS row on a second VSS rail, channel A, the PMOS row of the amplifier and
# start-up, the VCC rail and the mirror row with MP1 and MP2 in the middle of the sixteen
# outputs. The capacitors lie over the field (CR) and over the PMOS rows (CC, CP).
load bias -silent
set W 81.0
set ::clashPitch 0.62

# A second gate contact left of a single narrow finger, so that the gate and the drain can
# both drop to the channel. Returns its x.
proc sideGate {x gate} {
    rect poly [expr {$x - 0.6}] [expr {$gate - 0.26}] [expr {$x + 0.4}] [expr {$gate + 0.26}]
    rect pc [expr {$x - 0.6}] [expr {$gate - 0.15}] [expr {$x - 0.3}] [expr {$gate + 0.15}]
    rect m1 [expr {$x - 0.65}] [expr {$gate - 0.2}] [expr {$x - 0.25}] [expr {$gate + 0.2}]
    return [expr {$x - 0.45}]
}

# RAILS
# VSS at the bottom edge and under the NMOS row, VCC between the two PMOS rows
set vss0 0.8
set vss2 43.2
set vcc 77.1
foreach y [list $vss0 $vss2] {
    rect m1 1.0 [expr {$y - 0.4}] [expr {$W - 1.0}] [expr {$y + 0.4}]
    rect psd 1.2 [expr {$y - 0.4}] [expr {$W - 1.2}] [expr {$y + 0.4}]
    rect psc 1.4 [expr {$y - 0.2}] [expr {$W - 1.4}] [expr {$y + 0.2}]
}
rect m1 1.0 [expr {$vcc - 0.4}] [expr {$W - 1.0}] [expr {$vcc + 0.4}]
rect nsd 1.2 [expr {$vcc - 0.4}] [expr {$W - 1.2}] [expr {$vcc + 0.4}]
rect nsc 1.4 [expr {$vcc - 0.2}] [expr {$W - 1.4}] [expr {$vcc + 0.2}]
rect nwell 0.6 66.3 [expr {$W - 0.6}] 88.0

# CHANNEL A
# between the NMOS row and the PMOS row above it
foreach {net y} {EN 56.2 NG 57.0 OB 57.8 PG 58.6 SV 59.4 SU 60.2 X 61.0 XB 61.8 VREF 62.6
        PB 63.4 B 64.2 A 65.0 VSS 65.8} {
    track $net $y
}

# MIRROR ROW
# MP1 and MP2 in the middle, eight outputs on either side and a dummy at each end, all
# facing up with their sources on the VCC rail and their gates on one PG bar. The outputs
# leave at the top edge on Metal2.
set mirrorY 79.1
set mirrorNets {DUMMY IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 PG NG IB8 IB9 IB10 IB11 IB12 IB13 IB14 IB15 DUMMY}
set top 89.2
for {set i 0} {$i < 20} {incr i} {
    set x [expr {2.0 + 3.9 * $i}]
    lassign [fet bias_mirror $x $mirrorY 2 1 8.0 up] gate middle source width
    rect m1 $x [expr {$vcc + 0.4}] [expr {$x + $width}] $source
    set drain [expr {$x + 1.53}]
    set net [lindex $mirrorNets $i]
    switch $net {
        DUMMY {
            rect m1 [expr {$x + 1.45}] $source [expr {$x + 1.61}] $mirrorY
            rect m1 [expr {$x + 0.07}] [expr {$mirrorY + 8.0}] [expr {$x + 0.84}] [expr {$gate + 0.2}]
        }
        PG {
            wire m2 $drain $middle $drain $gate
            via $drain $gate 1 2
        }
        NG {
            rise NG $drain $middle
        }
        default {
            wire m2 $drain $middle $drain $top
            pin $net m2 $drain [expr {$top - 0.2}]
        }
    }
}
set pgLeft [expr {2.0 + 3.9 + 0.64}]
set pgRight [expr {2.0 + 3.9 * 18 + 3.06 - 0.64}]
rect m1 $pgLeft [expr {$mirrorY + 8.25}] $pgRight [expr {$mirrorY + 8.65}]
rise PG 40.58 [expr {$mirrorY + 8.45}]

# AMPLIFIER AND START-UP ROW
# Facing down onto channel A, sources up to the VCC rail: the three pull-ups stacked at the
# left, the reference sources MB1 to MB3, the tail MA5, the pair MA1 MA2 and the switches.
set rowTop 75.1
proc upper {cell x fingers length height} {
    return [fet $cell $x [expr {$::rowTop - $height}] $fingers $length $height down]
}
proc toRail {x width source} {
    rect m1 $x $source [expr {$x + $width}] [expr {$::vcc - 0.4}]
}

# pull-ups MX1, MS1 and MS5, gates on VSS; each drain steps right before it drops
# They sit 2.4 um apart, so that their thick-oxide markers keep the 0.86 um of TGO.e.
set x 2.0
foreach k {0 1 2} net {X SU SV} {
    set y [expr {74.8 - 2.4 * $k}]
    lassign [fet bias_pullup $x $y 1 20 0.3 down] gate middle source width
    via [expr {$x + 10.34}] $gate 1 2
    set column [expr {$x + 23.3 - 0.9 * $k}]
    wire m2 [expr {$x + 20.53}] $middle $column $middle
    dropBar $net $column $middle
}
rect m1 $x 70.8 [expr {$x + 0.4}] [expr {$vcc - 0.4}]
rect m1 $x 75.6 [expr {$x + 20.68}] [expr {$vcc - 0.4}]
dropBar VSS [expr {$x + 10.34}] [expr {74.8 - 0.45}]

set x 29.4
foreach drainNet {A B VREF} {
    lassign [upper bias_source $x 1 4 4.0] gate middle source width
    drop PB [expr {$x + 2.34}] $gate
    dropBar $drainNet [expr {$x + 4.53}] $middle
    toRail $x $width $source
    set x [expr {$x + 5.52}]
}

# MA5 feeds TB, the pair's joined source bar
lassign [upper bias_tail $x 1 1 3.2] gate middle source width
drop PG [expr {$x + 0.84}] $gate
toRail $x $width $source
set tail [expr {$x + 1.53}]
wire m2 $tail $middle $tail $source
wire m2 $tail $source [expr {$tail + 1.4}] $source
via [expr {$tail + 1.4}] $source 1 2

set x [expr {$x + 2.52}]
set pairLeft $x
foreach {gateNet drainNet} {A PB B OB} {
    lassign [upper bias_pair $x 2 2 8.0] gate middle source width
    drop $gateNet [expr {$x + 1.34}] $gate
    dropBar $drainNet [expr {$x + 2.53}] $middle
    set x [expr {$x + 5.9}]
}
rect m1 $pairLeft [expr {$source - 0.2}] [expr {$x - 0.84}] [expr {$source + 0.2}]

# switches at the right end, where no NMOS drop comes up, 1.2 um apart so that their
# thick-oxide markers merge
set x 72.0
foreach {gateNet drainNet} {X XB XB PG XB PB} {
    lassign [upper bias_switch $x 1 0.45 1.0] gate middle source width
    drop $gateNet [sideGate $x $gate] $gate
    dropBar $drainNet [expr {$x + 0.98}] $middle
    toRail $x $width $source
    set x [expr {$x + 2.33}]
}

# NMOS ROW
# Facing up onto channel A, sources down to the second VSS rail, except MN2 (to RS), MS4
# (to NG) and the amplifier's loads MA3 and MA4 (to OS, the drain of MA6).
set rowBottom 44.8
proc lower {cell x fingers length height {rail 1}} {
    set result [fet $cell $x $::rowBottom $fingers $length $height up]
    lassign $result gate middle source width
    if {$rail} {
        rect m1 $x [expr {$::vss2 + 0.4}] [expr {$x + $width}] $source
    }
    return $result
}

set x 2.0
lassign [lower bias_hold $x 1 4 0.5] gate middle source
drop SV [expr {$x + 2.34}] $gate
dropBar PB [expr {$x + 4.53}] $middle

set x 8.18
lassign [lower nhv_switch $x 1 0.45 4.0] gate middle source
drop XB [expr {$x + 0.565}] $gate
set os [expr {$x + 0.98}]
wire m2 $os $middle $os $source
wire m2 $os $source 11.2 $source
via 11.2 $source 1 2

foreach {x drainNet} {10.81 OB 20.99 PB} {
    lassign [lower bias_load $x 1 8 4.0 0] gate middle source
    drop OB [expr {$x + 4.34}] $gate
    dropBar $drainNet [expr {$x + 8.53}] $middle
}
rect m1 19.49 [expr {$source - 0.2}] 20.99 [expr {$source + 0.2}]

set x 31.17
lassign [lower nhv_switch $x 1 0.45 4.0] gate middle source
drop VREF [sideGate $x $gate] $gate
dropBar SV [expr {$x + 0.98}] $middle

foreach {x drainNet} {33.80 SV 36.43 SU 46.42 NG 66.93 X 69.56 XB} gateNet {X X X EN X} {
    lassign [lower nhv_decode $x 1 0.45 1.0] gate middle source
    drop $gateNet [sideGate $x $gate] $gate
    dropBar $drainNet [expr {$x + 0.98}] $middle
}

set x 39.06
lassign [lower bias_sense $x 1 2 1.0] gate middle source
drop NG [expr {$x + 1.34}] $gate
dropBar SU [expr {$x + 2.53}] $middle

set x 43.24
lassign [lower bias_kick $x 1 1 2.0 0] gate middle source
drop SU [expr {$x + 0.84}] $gate
dropBar PG [expr {$x + 1.53}] $middle
drop NG [expr {$x + 0.15}] $source

set x 49.05
lassign [lower bias_diode $x 2 2 5.0] gate middle source
drop NG [expr {$x + 1.34}] $gate
dropBar NG [expr {$x + 2.53}] $middle

set x 55.61
lassign [lower bias_sink $x 4 2 10.0 0] gate middle source
drop NG [expr {$x + 1.34}] $gate
dropBar PG [expr {$x + 2.53}] $middle
set rsY $source

# RESISTOR FIELD
# R2A and R2B alternate column by column, so the two halves share one centre. Each runs as
# a serpentine, R2A joined on Metal1 and Metal2 bars and R2B on Metal3 bars where they
# cross. R3, R1 and RS stand beside them, and RT lies along the VSS rail below.
set field 7.5
set columns {}
for {set k 0} {$k < 8} {incr k} {
    lappend columns XR2A XR2B
}
for {set k 0} {$k < 16} {incr k} {
    place bias_[lindex $columns $k] [expr {4.4 + 1.3 * $k}] $field
}
set length [lindex $::segments(XR2A) 1]
set edge(1) [expr {$field + $length + 0.43}]
set edge(-1) [expr {$field - 0.43}]
for {set j 1} {$j <= 7} {incr j} {
    set side [expr {$j % 2 ? 1 : -1}]
    set head [expr {$side > 0 ? $field + $length + 0.28 : $field - 0.28}]
    set barA [expr {$edge($side) + $side * 0.62}]
    set barB [expr {$edge($side) + $side * 1.62}]
    foreach {kind ends} [list A [list [expr {2 * $j - 2}] [expr {2 * $j}]] B [list [expr {2 * $j - 1}] [expr {2 * $j + 1}]]] {
        set xs {}
        foreach column $ends {
            set x [expr {4.4 + 1.3 * $column + 0.25}]
            if {$kind eq "A"} {
                rect m1 [expr {$x - 0.2}] [expr {min($head, $barA) - 0.2}] [expr {$x + 0.2}] [expr {max($head, $barA) + 0.2}]
                via $x $barA 1 2
            } else {
                via $x $head 1 3
                wire m3 $x $head $x $barB
            }
            lappend xs $x
        }
        lassign $xs left right
        if {$kind eq "A"} {
            rect m1 [expr {$left - 0.2}] [expr {$barA - 0.2}] [expr {$right + 0.2}] [expr {$barA + 0.2}]
            rect m2 [expr {$left - 0.2}] [expr {$barA - 0.2}] [expr {$right + 0.2}] [expr {$barA + 0.2}]
        } else {
            rect m3 [expr {$left - 0.2}] [expr {$barB - 0.2}] [expr {$right + 0.2}] [expr {$barB + 0.2}]
        }
    }
}
set bottomHead [expr {$field - 0.28}]
rise A 4.65 $bottomHead
rise B 5.95 $bottomHead
foreach x {22.85 24.15} {
    rect m1 [expr {$x - 0.2}] $vss0 [expr {$x + 0.2}] $bottomHead
}

# simple serpentine of count columns from x at pitch, joined on Metal1 across the heads
proc serpentine {name x pitch} {
    lassign $::segments($name) count length width
    set top [expr {$::field + $length + 0.28}]
    set bottom [expr {$::field - 0.28}]
    for {set k 0} {$k < $count} {incr k} {
        place bias_$name [expr {$x + $pitch * $k}] $::field
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        set y [expr {$k % 2 ? $bottom : $top}]
        set x1 [expr {$x + $pitch * $k + $width / 2.0}]
        set x2 [expr {$x1 + $pitch}]
        rect m1 [expr {$x1 - 0.2}] [expr {$y - 0.15}] [expr {$x2 + 0.2}] [expr {$y + 0.15}]
    }
    set last [expr {$x + $pitch * ($count - 1) + $width / 2.0}]
    return [list [expr {$x + $width / 2.0}] $bottom $last [expr {$count % 2 ? $top : $bottom}]]
}

lassign [serpentine XR3 26.0 1.3] x y lastX lastY
rise VREF $x $y
rect m1 [expr {$lastX - 0.2}] $vss0 [expr {$lastX + 0.2}] $lastY
set vrefX $x

lassign [serpentine XR1 37.4 1.8] x y lastX lastY
rise B $x $y
set beX $lastX
set beY $lastY

lassign [serpentine XRS 2.0 1.8] x y lastX rsTop

# RT in two segments along the rail, joined at the right; the left ends go to VSS and RS
lassign $::segments(XRT) count rtLength
place bias_XRT 3.0 2.4
place bias_XRT 3.0 4.4
set rtRight [expr {3.0 + $rtLength}]
rect m1 [expr {$rtRight + 0.07}] 2.42 [expr {$rtRight + 0.33}] 4.88
rect m1 2.67 $vss0 2.93 2.88
rect m1 2.3 4.42 2.93 [expr {$field - 0.13}]

# RS from the top of its segment to MN2's source bar
via 2.5 $rsTop 1 3
wire m3 2.5 $rsTop 2.5 20.0
wire m3 2.5 20.0 60.0 20.0
wire m3 60.0 20.0 60.0 $rsY
via 60.0 $rsY 1 3

# BIPOLAR PAIR
# Q1 beside Q2 (Nx = 8), both diodes with their emitters down to the VSS rail
set qY 14.0
proc diode {x y reach} {
    rect m1 [expr {$x + 0.9}] [expr {$y + 1.01}] [expr {$x + $reach + 0.2}] [expr {$y + 1.25}]
    rect m1 [expr {$x + 0.9}] [expr {$y - 1.26}] [expr {$x + $reach + 0.2}] [expr {$y - 1.02}]
    rect m1 [expr {$x + $reach - 0.2}] [expr {$y - 1.26}] [expr {$x + $reach + 0.2}] [expr {$y + 1.25}]
}
place npn_x1 48.5 $qY
diode 48.5 $qY 1.5
wire m2 48.5 $qY 48.5 $vss0 0.6
via 48.5 $vss0 1 2
rise A 50.0 $qY

place npn_x8 56.5 $qY
rect m1 70.0 [expr {$qY + 1.02}] 71.2 [expr {$qY + 1.46}]
rect m1 70.0 [expr {$qY - 1.26}] 71.2 [expr {$qY - 1.02}]
rect m1 70.8 [expr {$qY - 1.26}] 71.2 [expr {$qY + 1.46}]
foreach x {58.0 66.0} {
    wire m2 $x $qY $x $vss0 0.6
    via $x $vss0 1 2
}

# BE from the top of R1 to Q2
via $beX $beY 1 2
wire m2 $beX $beY 71.0 $beY
wire m2 71.0 $beY 71.0 15.24
via 71.0 15.24 1 2

# CAPACITORS
# bottom plates on their rails through via stacks, top plates out on TopMetal1 to a via
# stack clear of every bottom plate
place bias_cap 2.8 1.2
via 10.0 $vss0 1 5
rect m6 20.0 10.0 27.2 11.8
via $vrefX 10.9 4 6

place bias_comp 2.2 63.0
via 10.0 $vcc 1 5
rect m6 26.0 62.6 32.8 65.35
via 31.9 [set ::trackY(PB)] 3 6
reach PB 31.9

place bias_cap 58.0 64.0
via 60.0 $vcc 1 5
rect m6 60.0 82.0 61.8 88.4
via 60.9 [expr {$mirrorY + 8.45}] 1 6

# VSS LINKS
# both rails and the pull-ups' gate track, at the left edge; the rails again at the right
via 1.5 $vss0 1 4
via 1.5 $vss2 1 4
via 1.5 $::trackY(VSS) 3 4
wire m4 1.5 $vss0 1.5 $::trackY(VSS) 0.4
reach VSS 1.5
via [expr {$W - 1.5}] $vss0 1 4
via [expr {$W - 1.5}] $vss2 1 4
wire m4 [expr {$W - 1.5}] $vss0 [expr {$W - 1.5}] $vss2 0.4

# PORTS
reach EN 1.2
reach VREF [expr {$W - 1.2}]
tracks
pin EN m3 1.2 $::trackY(EN)
pin VREF m3 [expr {$W - 1.2}] $::trackY(VREF)
pin VCC m1 [expr {$W / 2.0}] $vcc
pin VSS m1 [expr {$W / 2.0}] $vss0

writeall force
quit -noprompt
