source [file join [file dirname [info script]] draw.tcl]
source devices_v2i.tcl

# FLOORPLAN
# The bridge is on the left: its 34 segment columns in one row, the switches above and below
# it and their decoding beyond them at the top and bottom edges. The follower pair, the
# mirrors and the bias are on the right, in rows of devices that face wiring channels, with
# the long resistors under them and the capacitors over everything.
load v2i -silent
set X0 7.6
set pitch 1.8

# BRIDGE
# Columns from the middle out: RA1, RB1, RA2, RB2 and on, then the two pieces of RA16 and
# RB16. Each side runs as a serpentine, so the taps k of both sides lie next to each other,
# at the top for odd k and at the bottom for even k. Side A's joints are bars on Metal1 and
# Metal2, side B's on Metal3, where they cross.
set columns {}
for {set k 1} {$k <= 15} {incr k} {
    lappend columns XRA$k XRB$k
}
lappend columns XRA16 XRB16 XRA16 XRB16
set longest 0.0
foreach name [lrange $columns 0 29] {
    set longest [expr {max($longest, [lindex $::segments($name) 1])}]
}
# The array hangs from a fixed top line, so that the rows on the right keep their places
# whatever the segment lengths; the bottom half moves with the longest tap segment.
set ::top 50.11
set YB [expr {$::top - 0.43 - $longest}]
set ::bottom [expr {$YB - 0.43}]

# body bottom of a column: the tap segments stand on YB, the pieces of RA16 and RB16 hang
# from the top line below the array, where no switch is
proc base {column} {
    set length [lindex $::segments([lindex $::columns $column]) 1]
    if {$column < 30} {
        return $::YB
    }
    return [expr {$::top - 0.43 - $length}]
}
set ::barA 0.62
set ::barB 1.62

# y of a height v measured outward from the array, above it (side 1) or below it (side -1)
proc outward {side v} {
    if {$side > 0} {
        return [expr {$::top + $v}]
    }
    return [expr {$::bottom - $v}]
}

proc band {layer x1 x2 side v1 v2} {
    set y1 [outward $side $v1]
    set y2 [outward $side $v2]
    rect $layer $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}

proc placeOut {cell x side v1 v2} {
    if {$side > 0} {
        place $cell $x [outward $side $v1]
    } else {
        place $cell $x [outward $side $v2]
    }
}

proc columnX {column} {
    return [expr {$::X0 + $column * $::pitch}]
}

proc headV {column side} {
    if {$side < 0} {
        return [expr {$::bottom - [base $column] + 0.28}]
    }
    set length [lindex $::segments([lindex $::columns $column]) 1]
    return [expr {[base $column] + $length + 0.28 - $::top}]
}

for {set column 0} {$column < [llength $columns]} {incr column} {
    place v2i_[lindex $columns $column] [columnX $column] [base $column]
}

# one joint of the columns given, with the switch strips given
proc joint {kind side columns strips} {
    set xs $strips
    set lift 0.0
    foreach column $columns {
        set lift [expr {max($lift, [headV $column $side] + 0.15)}]
    }
    set barA [expr {$::barA + $lift}]
    set barB [expr {$::barB + $lift}]
    foreach column $columns {
        set x [expr {[columnX $column] + 0.5}]
        set head [headV $column $side]
        if {$kind eq "A"} {
            band m1 [expr {$x - 0.2}] [expr {$x + 0.2}] $side $head [expr {$barA + 0.2}]
            via $x [outward $side $barA] 1 2
        } else {
            via $x [outward $side $head] 1 3
            band m3 [expr {$x - 0.18}] [expr {$x + 0.18}] $side $head $barB
        }
        lappend xs $x
    }
    set xs [lsort -real $xs]
    set left [expr {[lindex $xs 0] - 0.2}]
    set right [expr {[lindex $xs end] + 0.2}]
    if {$kind eq "A"} {
        band m1 $left $right $side [expr {$barA - 0.2}] [expr {$barA + 0.2}]
        band m2 $left $right $side [expr {$barA - 0.2}] [expr {$barA + 0.2}]
    } else {
        band m3 $left $right $side [expr {$barB - 0.2}] [expr {$barB + 0.2}]
    }
}

# SWITCHES
# Switch k spans columns 2k-2 to 2k+1; its odd strips go to the A bar and its even ones to
# the B bar. The gate bar is on the far side, where the decoding meets it.
proc switch {k side} {
    set left [columnX [expr {2 * $k - 2}]]
    set x [expr {$left + 0.975}]
    placeOut phv_bridge $x $side 2.62 10.62
    set stripsA {}
    set stripsB {}
    for {set j 0} {$j <= 5} {incr j} {
        set sx [expr {$x + 0.15 + 0.83 * $j}]
        if {$j % 2} {
            band m1 [expr {$sx - 0.08}] [expr {$sx + 0.08}] $side [expr {$::barA - 0.2}] 2.7
            via $sx [outward $side $::barA] 1 2
            lappend stripsA $sx
        } else {
            band m1 [expr {$sx - 0.08}] [expr {$sx + 0.08}] $side [expr {$::barB - 0.2}] 2.7
            via $sx [outward $side $::barB] 1 3
            lappend stripsB $sx
        }
    }
    band poly [expr {$x + 0.34}] [expr {$x + 4.11}] $side 10.8 11.32
    for {set j 0} {$j < 5} {incr j} {
        set fx [expr {$x + 0.415 + 0.83 * $j}]
        band pc $fx [expr {$fx + 0.3}] $side 10.91 11.21
    }
    band m1 [expr {$left + 1.34}] [expr {$left + 5.06}] $side 10.86 11.26

    # The wells of a row join, and a tie between the switches keeps each within 20 um of one.
    # The last switch of a row has none, so that its well clears the hanging RA16 and RB16.
    if {$k >= 14} {
        return [list $stripsA $stripsB]
    }
    band nwell [expr {$left + 0.355}] [expr {$left + 7.6}] $side 2.0 11.24
    band nsd [expr {$left + 6.4}] [expr {$left + 7.2}] $side 3.0 10.0
    band nsc [expr {$left + 6.6}] [expr {$left + 7.0}] $side 3.2 9.8
    band m1 [expr {$left + 6.55}] [expr {$left + 7.05}] $side 3.15 9.85
    return [list $stripsA $stripsB]
}

# DECODING
# Above each switch: its pull-up standing in the n-well that joins the switch's well to the
# VCC rail, and beside it the stack of pull-downs, one level per GAIN bit (GAIN3 nearest the
# switch), so that every gate sits on its bit's rail. Levels of the bits that are clear in k
# are left empty. Thick-oxide markers must merge or keep 0.86 apart, which sets the spacing.
set ::levels {3 12.7 2 15.7 1 18.7 0 21.7}
proc decoder {k side} {
    set left [columnX [expr {2 * $k - 2}]]

    # pull-up, gate on VDD
    placeOut phv_pullup [expr {$left + 1.4}] $side 11.8 32.48
    band m1 [expr {$left + 1.4}] [expr {$left + 1.9}] $side 11.0 12.03
    band m1 [expr {$left + 1.4}] [expr {$left + 1.9}] $side 32.25 33.6
    band poly [expr {$left + 0.55}] [expr {$left + 1.3}] $side 24.9 25.5
    band pc [expr {$left + 0.65}] [expr {$left + 0.95}] $side 25.05 25.35
    band m1 [expr {$left + 0.6}] [expr {$left + 1.0}] $side 25.0 25.4
    via [expr {$left + 0.8}] [outward $side 25.2] 1 3

    # pull-down stack
    set previous ""
    foreach {bit v} $::levels {
        if {!(($k >> $bit) & 1)} {
            continue
        }
        placeOut nhv_decode [expr {$left + 3.7}] $side $v [expr {$v + 1.0}]
        band poly [expr {$left + 4.04}] [expr {$left + 5.75}] $side [expr {$v - 0.7}] [expr {$v - 0.18}]
        band pc [expr {$left + 5.2}] [expr {$left + 5.5}] $side [expr {$v - 0.6}] [expr {$v - 0.3}]
        band m1 [expr {$left + 5.15}] [expr {$left + 5.55}] $side [expr {$v - 0.65}] [expr {$v - 0.25}]
        via [expr {$left + 5.35}] [outward $side [expr {$v - 0.45}]] 1 3
        if {$previous eq ""} {
            band m1 [expr {$left + 4.53}] [expr {$left + 4.83}] $side 11.0 [expr {$v + 0.1}]
        } else {
            band m1 [expr {$left + 3.7}] [expr {$left + 4.0}] $side [expr {$previous + 0.9}] [expr {$v - 0.85}]
            band m1 [expr {$left + 3.7}] [expr {$left + 4.83}] $side [expr {$v - 1.15}] [expr {$v - 0.85}]
            band m1 [expr {$left + 4.53}] [expr {$left + 4.83}] $side [expr {$v - 1.15}] [expr {$v + 0.1}]
        }
        set previous $v
    }

    # foot of the stack and its substrate tie
    band m1 [expr {$left + 3.7}] [expr {$left + 4.0}] $side [expr {$previous + 0.9}] 23.6
    band psd [expr {$left + 3.3}] [expr {$left + 5.7}] $side 23.5 24.3
    band psc [expr {$left + 3.5}] [expr {$left + 5.5}] $side 23.7 24.1
    band m1 [expr {$left + 3.3}] [expr {$left + 5.7}] $side 23.5 24.3
    via [expr {$left + 4.5}] [outward $side 23.9] 1 3
}

# joints and switches
for {set j 1} {$j <= 16} {incr j} {
    set side [expr {$j % 2 ? 1 : -1}]
    set stripsA {}
    set stripsB {}
    if {$j <= 15} {
        lassign [switch $j $side] stripsA stripsB
        decoder $j $side
    }
    joint A $side [list [expr {2 * $j - 2}] [expr {2 * $j}]] $stripsA
    joint B $side [list [expr {2 * $j - 1}] [expr {2 * $j + 1}]] $stripsB
}

# MID between the first two columns
rect m1 [expr {[columnX 0] + 0.02}] [expr {$YB - 0.43}] [expr {[columnX 1] + 0.98}] [expr {$YB - 0.13}]

# decoding rails on Metal3 and VCC on Metal1, joined at the left edge on Metal4
set railEnd(1) [expr {[columnX 28] + 6.0}]
set railEnd(-1) [expr {[columnX 26] + 6.0}]
set lanes {GAIN3 0.6 GAIN2 1.5 GAIN1 2.4 GAIN0 3.3 VDD 4.2 VSS 5.1}
set railV {GAIN3 12.25 GAIN2 15.25 GAIN1 18.25 GAIN0 21.25 VDD 25.2 VSS 23.9}
foreach side {1 -1} {
    foreach {net x} $lanes {
        set v [dict get $railV $net]
        band m3 [expr {$x - 0.2}] $railEnd($side) $side [expr {$v - 0.2}] [expr {$v + 0.2}]
        via $x [outward $side $v] 3 4
    }
    band m1 5.6 $railEnd($side) $side 33.5 34.3
    band nsd 5.8 [expr {$railEnd($side) - 0.2}] $side 33.5 34.3
    band nsc 6.0 [expr {$railEnd($side) - 0.4}] $side 33.7 34.1
    band nwell 5.0 [expr {$railEnd($side) + 0.6}] $side 32.5 35.0
    via 6.0 [outward $side 33.9] 1 4
}
foreach {net x} $lanes {
    wire m4 $x [outward -1 [dict get $railV $net]] $x [outward 1 [dict get $railV $net]] 0.4
}
wire m4 6.0 [outward -1 33.9] 6.0 [outward 1 33.9] 0.4
foreach net {GAIN3 GAIN2 GAIN1 GAIN0 VDD} {
    pin $net m4 [dict get $lanes $net] $YB
}

# CORE

# link on Metal4 between a net's two tracks

proc link {net x} {
    set low $::trackY($net)
    set high $::trackY(${net}_upper)
    via $x $low 3 4
    via $x $high 3 4
    wire m4 $x $low $x $high 0.4
    reach $net $x
    reach ${net}_upper $x
}

# channel A, between the upper PMOS row and the NMOS row
foreach {net y} {S1 71.0 S2 70.2 D1 69.4 VTUNE 68.6 D2 67.8 VR2 67.0 TRF 66.2 PO 65.4 ITUNE 64.6
        KD 63.8 AG 63.0 TR 62.2 BB 61.4} {
    track [expr {$net in {KD AG TR TRF VR2 ITUNE BB} ? "${net}_upper" : $net}] $y
}
# channel B, between the bipolar row and the lower PMOS row
foreach {net y} {CA 39.8 BB 39.0 IB 38.2 BP 37.4 BPF 36.6 AG 35.8 TR 35.0 KD 34.2 ITUNE 33.4
        TRF 32.6 VR2 31.8} {
    track $net $y
}

# UPPER PMOS ROW
# The input devices are split in halves, MI1 MI2 MI2 MI1, with the sources MS1 and MS2 on
# either side, so the pair and its sources share one centre. The halves stand 0.05 um lower
# than the sources, so that their source bars keep 0.26 um from the VCC rail above them: both
# are wider than 0.3 um over a run of more than 1 um, where Metal1 needs 0.22 um (M1.e).
lassign [fet phv_source 75.0 77.17 2 4 5.33 down] gate middle source
drop TRF_upper 77.34 $gate
dropBar S1 79.53 $middle
lassign [fet phv_input 86.4 77.45 8 0.45 5.0 down] gate middle source
drop VTUNE 86.965 $gate
dropBar D1 92.36 $middle
rect m1 85.6 [expr {$source - 0.2}] 86.4 [expr {$source + 0.2}]
drop S1 85.8 $source
lassign [fet phv_input 94.54 77.45 8 0.45 5.0 down] gate middle source
drop VR2_upper 95.105 $gate
dropBar D2 100.5 $middle
lassign [fet phv_input 102.68 77.45 8 0.45 5.0 down] gate middle source
drop VR2_upper 103.245 $gate
dropBar D2 108.64 $middle
rect m1 101.48 [expr {$source - 0.2}] 102.68 [expr {$source + 0.2}]
drop S2 102.08 $source
lassign [fet phv_input 110.82 77.45 8 0.45 5.0 down] gate middle source
drop VTUNE 111.385 $gate
dropBar D1 116.78 $middle
rect m1 117.76 [expr {$source - 0.2}] 118.56 [expr {$source + 0.2}]
drop S1 118.36 $source
lassign [fet phv_source 119.9 77.17 2 4 5.33 down] gate middle source
drop TRF_upper 122.24 $gate
dropBar S2 124.43 $middle
lassign [fet phv_copy 131.1 72.5 2 2 10.0 down] gate middle source
drop PO 132.44 $gate
dropBar PO 133.63 $middle
lassign [fet phv_copy 137.36 72.5 2 2 10.0 down] gate middle source
drop PO 138.70 $gate
dropBar ITUNE_upper 139.89 $middle

# sources of MS1, MS2, MP and MQ up to the VCC rail
foreach {x width} {75.0 9.06 119.9 9.06 131.1 5.06 137.36 5.06} {
    rect m1 $x 83.0 [expr {$x + $width}] 84.3
}
rect nwell 74.0 71.8 143.4 [expr {[outward 1 33.9] + 1.1}]

# NMOS ROW
# MF1 and MF2, MK1 and MK2 mirrored about M7 under the pair's centre; MO beside MF1, whose
# current it copies.
set rowBottom 50.3
lassign [fet nhv_follow 82.94 $rowBottom 2 1 10.0 up] gate middle source
drop D1 83.59 $gate
dropBar PO 84.47 $middle
lassign [fet nhv_follow 88.0 $rowBottom 2 1 10.0 up] gate middle source
drop D1 88.65 $gate
dropBar S1 89.53 $middle
lassign [fet nhv_sink 93.06 $rowBottom 1 4 3.18 up] gate middle source
drop KD_upper 95.40 $gate
dropBar D1 97.59 $middle
lassign [fet nhv_bias 99.74 $rowBottom 1 4 2.0 up] gate middle source
drop KD_upper 102.08 $gate
dropBar KD_upper 104.27 $middle
lassign [fet nhv_sink 106.42 $rowBottom 1 4 3.18 up] gate middle source
drop KD_upper 108.76 $gate
dropBar D2 110.95 $middle
lassign [fet nhv_follow 113.1 $rowBottom 2 1 10.0 up] gate middle source
drop D2 113.75 $gate
dropBar S2 114.63 $middle
lassign [fet nhv_follow 118.16 $rowBottom 2 1 10.0 up] gate middle source
drop AG_upper 118.81 $gate
dropBar TR_upper 119.69 $middle
rect m1 121.22 [expr {$source - 0.2}] 122.02 [expr {$source + 0.2}]
drop BB_upper 121.82 $source

# sources to the VSS rail, which has substrate ties along it
foreach {x width} {82.94 3.06 88.0 3.06 93.06 4.68 99.74 4.68 106.42 4.68 113.1 3.06} {
    rect m1 $x 48.9 [expr {$x + $width}] 49.8
}
rect m1 74.6 48.3 142.0 49.1
rect psd 74.8 48.3 142.0 49.1
rect psc 75.0 48.5 141.8 48.9

# BIPOLAR ROW
# Q3 (emitter to VSS), Q1 (the IB diode), Q2, and the emitter resistors R1 and R2 lying along x
place npn_x8 78.4 44.0
wire m2 84.9 44.0 84.9 48.7
via 84.9 48.7 1 2
rect m1 92.2 45.02 93.2 45.46
drop CA 93.0 45.24
rect m1 76.6 42.74 77.5 42.98
drop BB 76.8 42.86

place npn_x1 98.4 44.0
rect m1 99.3 42.74 99.9 42.98
rect m1 99.54 42.74 99.9 45.25
rect m1 99.3 45.01 99.9 45.25
rect m1 96.8 42.74 97.5 42.98
drop IB 97.0 42.86

place npn_x1 105.6 44.0
rect m1 104.0 42.74 104.7 42.98
drop IB 104.2 42.86
rect m1 106.5 45.01 107.4 45.25
drop BP 107.2 45.13

place rppd_mirror 111.5 45.3
place rppd_mirror 113.0 42.3
via 98.4 44.3 2 3
wire m3 98.4 44.3 111.22 44.3
wire m3 111.22 44.3 111.22 45.8
via 111.22 45.8 1 3
via 105.6 43.6 2 3
wire m3 105.6 43.6 112.72 43.6
wire m3 112.72 43.6 112.72 42.8
via 112.72 42.8 1 3
rect m1 130.58 45.3 130.98 49.1
rect m1 132.08 42.3 132.48 49.1

# LOWER PMOS ROW
# the mirror's diode M1 and its copies M2, M3 and M6, then the trim diode M5
set rowTop 30.6
lassign [fet phv_mirror 75.0 [expr {$rowTop - 4.0}] 4 4 4.0 up] gate middle source
drop BP 77.34 $gate
dropBar BP 83.91 $middle
lassign [fet phv_floor 95.02 [expr {$rowTop - 4.32}] 2 4 4.32 up] gate middle source
drop BPF 97.36 $gate
dropBar ITUNE 99.55 $middle
lassign [fet phv_start 106.28 [expr {$rowTop - 1.92}] 1 4 1.92 up] gate middle source
drop BPF 108.62 $gate
dropBar AG 110.81 $middle
lassign [fet phv_trim 113.16 [expr {$rowTop - 4.0}] 2 4 4.0 up] gate middle source
drop TR 115.5 $gate
dropBar TR 117.69 $middle
lassign [fet phv_sink 124.42 [expr {$rowTop - 1.6}] 1 4 1.6 up] gate middle source
drop BPF 126.76 $gate
dropBar KD 128.95 $middle
foreach {x width height} {75.0 17.82 4.0 95.02 9.06 4.32 106.28 4.68 1.92 113.16 9.06 4.0 124.42 4.68 1.6} {
    rect m1 $x 24.6 [expr {$x + $width}] [expr {$rowTop - $height - 0.5}]
}
rect m1 74.6 24.2 130.5 25.0
rect nsd 75.0 24.2 129.0 25.0
rect nsc 75.2 24.4 128.8 24.8
rect nwell 74.0 23.5 130.0 31.3

# RESISTOR FIELD
# R5 and R6 alternate column by column, so the divider's halves share one centre. Each runs
# as a serpentine, R5 joined on Metal1 and Metal2 bars and R6 on Metal3 bars where they cross.
set field 3.6
proc fieldX {column} {
    if {$column < 38} {
        return [expr {75.0 + 1.3 * $column}]
    }
    return [expr {131.0 + 1.8 * ($column - 38)}]
}
set fieldNames {}
for {set k 0} {$k < 16} {incr k} {
    lappend fieldNames XR5 XR6
}
lappend fieldNames XRF1 XRF1 XRF2 XRF2 XR3 XR3
for {set k 0} {$k < 5} {incr k} {
    lappend fieldNames XR4
}
for {set column 0} {$column < [llength $fieldNames]} {incr column} {
    place v2i_[lindex $fieldNames $column] [fieldX $column] $field
}
set dividerTop [expr {$field + [lindex $::segments(XR5) 1] + 0.43}]
set dividerBottom [expr {$field - 0.43}]

# one head of a field column: its centre x and y
proc head {column end} {
    set name [lindex $::fieldNames $column]
    lassign $::segments($name) count length width
    set x [expr {[fieldX $column] + $width / 2.0}]
    if {$end eq "top"} {
        return [list $x [expr {$::field + $length + 0.28}]]
    }
    return [list $x [expr {$::field - 0.28}]]
}

for {set j 1} {$j <= 15} {incr j} {
    if {$j % 2} {
        set edge $dividerTop
        set sign 1
        set end top
    } else {
        set edge $dividerBottom
        set sign -1
        set end bottom
    }
    set barA [expr {$edge + $sign * 0.62}]
    set barB [expr {$edge + $sign * 1.62}]
    foreach {kind ends} [list A [list [expr {2 * $j - 2}] [expr {2 * $j}]] B [list [expr {2 * $j - 1}] [expr {2 * $j + 1}]]] {
        set xs {}
        foreach column $ends {
            lassign [head $column $end] x y
            if {$kind eq "A"} {
                rect m1 [expr {$x - 0.2}] [expr {min($y, $barA) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $barA) + 0.2}]
                via $x $barA 1 2
            } else {
                via $x $y 1 3
                wire m3 $x $y $x $barB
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

# joints of neighbouring columns on Metal1 across their heads
proc pair {column end} {
    lassign [head $column $end] x1 y
    lassign [head [expr {$column + 1}] $end] x2
    rect m1 [expr {$x1 - 0.2}] [expr {$y - 0.15}] [expr {$x2 + 0.2}] [expr {$y + 0.15}]
}
pair 30 bottom
pair 32 top
pair 34 top
pair 36 top
for {set k 0} {$k < 4} {incr k} {
    pair [expr {38 + $k}] [expr {$k % 2 ? "bottom" : "top"}]
}

# ends: VREG down to the bottom edge on Metal2, VSS down to the rail, the rest up on Metal4
# to channel B
lassign [head 0 bottom] x y
via $x $y 1 2
wire m2 $x 0.4 $x $y
pin VREG m2 $x 0.6
foreach column {1 38} {
    lassign [head $column bottom] x y
    rect m1 [expr {$x - 0.2}] 0.4 [expr {$x + 0.2}] $y
}
foreach {net column end} {VR2 30 bottom BP 32 bottom BPF 33 bottom TR 34 bottom TRF 35 bottom
        AG 36 bottom CA 37 bottom BB 42 top} {
    lassign [head $column $end] x y
    rise $net $x $y
}
rect m1 74.6 0.4 142.0 1.2
rect psd 74.8 0.4 141.0 1.2
rect psc 75.0 0.6 140.8 1.0

# CAPACITORS
# over the rows, bottom plates on their rails and top plates out on TopMetal1 to a via
# stack on their track, clear of every bottom plate. The two filter plates keep 0.65 um
# apart on Metal5, where lines wider than 10 um over a run of more than 10 um need 0.6 um (M5.f).
place cmim_filter 76.0 58.6
via 88.0 [outward 1 33.9] 1 5
rect m6 72.6 35.8 74.4 60.6
rect m6 72.6 58.9 76.6 60.6
via 73.5 36.6 3 6
reach BPF 73.5
place cmim_filter 103.65 58.6
via 116.0 [outward 1 33.9] 1 5
rect m6 128.9 65.3 132.1 67.1
via 131.2 66.2 3 6
reach TRF_upper 131.2
place cmim_divider 76.0 16.9
via 90.0 48.7 1 5
rect m6 107.3 30.9 110.8 32.7
via 109.9 31.8 3 6
reach VR2 109.9
place cmim_start 110.0 41.0
via 114.0 48.7 1 5
rect m6 114.7 34.9 116.4 41.5
via 115.55 35.8 3 6
reach AG 115.55

# BRIDGE ENDS AND EDGES
# S1 and S2 rise from the bridge's last columns to channel A
foreach {net column} {S1 32 S2 33} {
    set x [expr {[columnX $column] + 0.5}]
    rise $net $x [outward 1 [headV $column 1]]
}

# nets on both channels, joined right of the bipolar row (BB straight on from its rise)
foreach net {KD AG TR TRF VR2 ITUNE BB} x {133.4 134.2 135.0 135.8 136.6 137.4 138.7} {
    link $net $x
}
foreach net {VTUNE ITUNE_upper IB} {
    reach $net 143.0
}
set vccY [outward 1 33.9]
rect m1 5.6 [expr {$vccY - 0.4}] 143.4 [expr {$vccY + 0.4}]
rect nsd 63.8 [expr {$vccY - 0.4}] 142.8 [expr {$vccY + 0.4}]
rect nsc 64.0 [expr {$vccY - 0.2}] 142.6 [expr {$vccY + 0.2}]
rect nwell 63.0 [expr {$vccY - 1.0}] 74.6 [expr {$vccY + 1.1}]
via 130.3 24.6 1 4
via 130.3 $vccY 1 4
wire m4 130.3 24.6 130.3 $vccY 0.4
rect m3 60.0 [expr {[outward -1 23.9] - 0.2}] 141.8 [expr {[outward -1 23.9] + 0.2}]
foreach y [list 0.8 48.7] {
    via 141.6 $y 1 4
}
via 141.6 [outward -1 23.9] 3 4
wire m4 141.6 0.8 141.6 48.7 0.4
tracks

# PORTS
pin VTUNE m3 142.8 $::trackY(VTUNE)
pin ITUNE m3 142.8 $::trackY(ITUNE_upper)
pin IB m3 142.8 $::trackY(IB)
pin VCC m1 140.0 $vccY
pin VSS m1 140.0 48.7

writeall force
quit -noprompt
