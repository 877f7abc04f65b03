source [file join [file dirname [info script]] draw.tcl]
source devices_div23_cml.tcl

# FLOORPLAN
# L1 and L2 stand above a channel with the clock tracks, NB and a VSS rail, and L4 and L3
# below it upside down, so every clock pair has its bases next to the tracks. L1 and L4 are
# mirrored, so their inputs from the right-hand latches sit at their right ends. The
# followers are at the left end of the channel beside their pins, the bias, vref network
# and modulus pull-up further left, the output stages on the right.
load div23_cml -silent
set P 6.7
set rowY 5.8
set dataY 8.0
set X2 [expr {5 * $P}]
set followerX -7.2
set stageX 69.5
set left -23.2
set right 81.0
set top 27.0

# channel (global y)
set trackY(ckpl) 1.6
set trackY(ckpl2) -1.6
set trackY(nb) 3.8
set trackY(vssTop) 0.6

# rows of a latch, over its data row: the QN and QP buses, two input tracks, the loads and
# the VCC rail
set busY(qn) [expr {$dataY + 3.0}]
set busY(qp) [expr {$dataY + 5.0}]
set busY(t1) [expr {$dataY + 6.4}]
set busY(t2) [expr {$dataY + 7.6}]
set loadY [expr {$dataY + 8.9}]
set railY [expr {$dataY + 11.6}]
set busWidth 0.3

# GROUP TRANSFORM
# A latch or an output stage is drawn in its own coordinates, with the clock row at y = 0 and
# the channel below; a group below the channel is drawn upside down, a mirrored one right
# to left.
proc frame {x y sx sy} {
    set ::ox $x
    set ::oy $y
    set ::sx $sx
    set ::sy $sy
}
frame 0.0 0.0 1 1

proc gx {x} {expr {$::ox + $::sx * $x}}
proc gy {y} {expr {$::oy + $::sy * $y}}

proc lrect {layer x1 y1 x2 y2} {
    set xa [gx $x1]
    set xb [gx $x2]
    set ya [gy $y1]
    set yb [gy $y2]
    rect $layer [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

proc lwire {layer x1 y1 x2 y2 {width 0.36}} {
    wire $layer [gx $x1] [gy $y1] [gx $x2] [gy $y2] $width
}

proc lvia {x y from to} {
    via [gx $x] [gy $y] $from $to
}

proc lplace {cell x y} {
    set orientation [dict get {1,1 0 -1,1 h 1,-1 v -1,-1 180} $::sx,$::sy]
    place $cell [gx $x] [gy $y] $orientation
}

# local y of a channel track
proc trackLocal {net} {
    expr {($::trackY($net) - $::oy) * $::sy}
}

# global y of a latch row's bus, above (1) or below (-1) the channel
proc busAt {side name} {
    expr {$side * ($::rowY + $::busY($name))}
}

# Base drop from the bottom bar of an npn at x to a channel track. Drops above the channel
# keep to one side of the device's centre and those below to the other, so the drops of
# the two rows pass each other.
proc baseDrop {x net} {
    set y [trackLocal $net]
    set x [expr {$x - 0.45 * $::sy * $::sx}]
    lrect m1 [expr {$x - 0.2}] -1.8 [expr {$x + 0.2}] -1.02
    lvia $x -1.6 1 2
    lwire m2 $x -1.6 $x $y
    lvia $x $y 2 3
}

# Base of an npn at x, y taken out on Metal1 to the riser position beside it, and up on a
# Metal2 riser to the bus at height top; with top "m4" a via stack there takes a Metal4
# line that the caller draws.
proc baseRiser {x y top} {
    set riser [expr {$x - 2.2}]
    lrect m1 [expr {$riser - 0.2}] [expr {$y - 1.26}] [expr {$x - 0.9}] [expr {$y - 1.02}]
    if {$top eq "m4"} {
        lvia $riser [expr {$y - 1.14}] 1 4
        return
    }
    lvia $riser [expr {$y - 1.14}] 1 2
    lwire m2 $riser [expr {$y - 1.14}] $riser $top
    lvia $riser $top 2 3
}

# Collector bar of an npn at x, y up to a Metal3 bus at height top
proc collectorRiser {x y top} {
    lrect m1 [expr {$x - 0.2}] [expr {$y + 1.1}] [expr {$x + 0.2}] $top
    lvia $x $top 1 3
}

# LATCH
# Slots 0 to 4 of the data row hold the input devices (slots 0 to 2) and the hold pair C and
# D (slots 3 and 4). The clock row holds E under slot 1, the tail T under slot 2, F under
# slot 3 and the tail resistor under slot 4. Each output bus is drawn only as far as its
# own devices and load reach; the caller extends it.
# inputs: list of {slot collector target}, with target a bus name or m4
proc latch {index x y sx sy inputs ckE ckF} {
    global P dataY busY loadY busWidth
    frame $x $y $sx $sy

    # clock row
    foreach slot {1 2 3} {
        lplace npn_x1 [expr {$slot * $P}] 0
    }
    baseDrop $P $ckE
    baseDrop [expr {3 * $P}] $ckF
    baseDrop [expr {2 * $P}] nb

    # E and F emitters to the tail collector
    set tail [expr {2 * $P}]
    foreach side {-1 1} device [list $P [expr {3 * $P}]] {
        set stub [expr {$tail + 1.5 * $side}]
        lrect m2 [expr {$device - 0.9 * $side}] -0.2 [expr {$stub + 0.2 * $side}] 0.2
        lvia $stub 0 1 2
        lrect m1 [expr {$stub - 0.2}] -0.2 [expr {$stub + 0.2}] 1.25
        lrect m1 [expr {min($stub, $tail)}] 1.01 [expr {max($stub, $tail)}] 1.25
    }

    # tail emitter to RE, RE to the VSS rail
    set resistor [expr {4 * $P}]
    lplace div23_cml_XRE$index [expr {$resistor - 0.5}] -0.95
    lvia $tail 0 2 3
    lwire m3 $tail 0 $resistor 0 0.4
    lwire m3 $resistor 0 $resistor 1.23 0.4
    lvia $resistor 1.23 1 3
    lrect m1 [expr {$resistor - 0.2}] [trackLocal vssTop] [expr {$resistor + 0.2}] -1.1

    # data row, emitters down to the E and F collectors
    set slotsT {}
    foreach input $inputs {
        lappend slotsT [lindex $input 0]
    }
    foreach slots [list $slotsT {3 4}] device [list $P [expr {3 * $P}]] {
        set xs [list $device]
        foreach slot $slots {
            set slotX [expr {$slot * $P}]
            lplace npn_x1 $slotX $dataY
            lwire m2 [expr {$slotX + 0.5}] [expr {$dataY - 0.5}] [expr {$slotX + 0.5}] 2.4
            lappend xs [expr {$slotX + 0.5}]
        }
        set xs [lsort -real $xs]
        lwire m2 [lindex $xs 0] 2.4 [lindex $xs end] 2.4 0.4
        lvia $device 1.24 1 2
        lwire m2 $device 1.24 $device 2.4
    }

    # inputs, and the hold pair crossed
    set reach(qn) [list [expr {4 * $P - 2.2}]]
    set reach(qp) [list [expr {3 * $P - 2.2}]]
    foreach input $inputs {
        lassign $input slot collector target
        set slotX [expr {$slot * $P}]
        collectorRiser $slotX $dataY $busY($collector)
        lappend reach($collector) $slotX
        baseRiser $slotX $dataY [expr {$target eq "m4" ? "m4" : $busY($target)}]
    }
    collectorRiser [expr {3 * $P}] $dataY $busY(qn)
    lappend reach(qn) [expr {3 * $P}]
    baseRiser [expr {3 * $P}] $dataY $busY(qp)
    collectorRiser [expr {4 * $P}] $dataY $busY(qp)
    lappend reach(qp) [expr {4 * $P}]
    baseRiser [expr {4 * $P}] $dataY $busY(qn)

    # loads from the VCC rail down to the buses, at slot boundaries within each bus
    set dropX(qn) [expr {2.5 * $P}]
    set dropX(qp) [expr {1.5 * $P}]
    if {1.5 * $P < [tcl::mathfunc::min {*}$reach(qp)]} {
        set dropX(qp) [expr {3.5 * $P}]
    }
    foreach net {qp qn} load {P N} {
        lplace div23_cml_XRL$index$load [expr {$dropX($net) - 0.25}] $loadY
        lrect m1 [expr {$dropX($net) - 0.2}] $busY($net) [expr {$dropX($net) + 0.2}] [expr {$loadY - 0.13}]
        lvia $dropX($net) $busY($net) 1 3
        lappend reach($net) $dropX($net)
        set xs [lsort -real $reach($net)]
        lwire m3 [lindex $xs 0] $busY($net) [lindex $xs end] $busY($net) $busWidth
    }
}

# OUTPUT STAGE
# The pair stands over its tail, with the level-shift resistor beside the tail and the tail
# resistor at the left. The bases of A and B take the QP and QN buses. resistors: the loads
# of A and B, the level shift and the tail resistor
proc outputStage {x y sy names resistors} {
    global P dataY busY loadY
    lassign $names outA outB
    lassign $resistors loadA loadB shift tail
    frame $x $y 1 $sy

    lplace npn_x1 0 $dataY
    lplace npn_x1 $P $dataY
    lplace npn_x1 0 0
    baseDrop 0 nb
    baseRiser 0 $dataY $busY(qp)
    baseRiser $P $dataY $busY(qn)

    # emitters to the level shift
    foreach slotX [list 0 $P] {
        lwire m2 [expr {$slotX + 0.5}] [expr {$dataY - 0.5}] [expr {$slotX + 0.5}] 2.4
    }
    lwire m2 0.5 2.4 [expr {$P + 0.5}] 2.4 0.4
    lplace div23_cml_$shift [expr {$P - 0.25}] -2.0
    lvia $P 1.94 1 2
    lrect m2 [expr {$P - 0.2}] 1.74 [expr {$P + 0.2}] 2.6

    # level shift to the tail collector
    lrect m1 1.4 -2.43 [expr {$P + 0.23}] -2.13
    lrect m1 1.4 -2.43 1.8 1.25
    lrect m1 0.5 1.01 1.8 1.25

    # tail emitter to its resistor, and on to VSS
    lplace div23_cml_$tail -5.0 -1.0
    lvia 0 0 2 3
    lwire m3 0 0 -4.5 0 0.4
    lwire m3 -4.5 0 -4.5 0.65 0.4
    lvia -4.5 0.65 1 3
    lrect m1 -4.7 [trackLocal vssTop] -4.3 -1.13

    # loads over the collectors, output pins on the collector risers
    foreach slotX [list 0 $P] name [list $outA $outB] load [list $loadA $loadB] {
        lplace div23_cml_$load [expr {$slotX - 0.25}] $loadY
        lrect m1 [expr {$slotX - 0.2}] [expr {$dataY + 1.1}] [expr {$slotX + 0.2}] [expr {$loadY - 0.13}]
        set pinY [expr {$dataY + 8.2}]
        lvia $slotX $pinY 1 2
        pin $name m2 [gx $slotX] [gy $pinY]
    }
}

# LATCHES
# L1 takes q2p at slot 0 from the right and S at slot 1 on a Metal4 line from L4, L4 takes
# q3n at slot 0 from the right, and L3 takes MIN and q2n at slots 0 and 1 on Metal4 lines.
# R sits in slot 2 of every latch but L2, whose pair takes slots 1 and 2.
latch 1 [expr {4 * $P}] $rowY -1 1 {{0 qp t2} {1 qp m4} {2 qn t1}} ckpl2 ckpl
latch 2 $X2 $rowY 1 1 {{1 qn qp} {2 qp t1}} ckpl ckpl2
latch 3 $X2 [expr {-$rowY}] 1 -1 {{0 qp m4} {1 qp m4} {2 qn t1}} ckpl2 ckpl
latch 4 [expr {4 * $P}] [expr {-$rowY}] -1 -1 {{0 qp qn} {1 qp t2} {2 qn t1}} ckpl ckpl2

# OUTPUT STAGES
outputStage $stageX $rowY 1 {ON OP} {XRLON XRLOP XRSO XREO}
outputStage $stageX [expr {-$rowY}] -1 {MON MOP} {XRLMN XRLMP XRSM XREM}
frame 0.0 0.0 1 1

# RAILS
# VSS in the channel with substrate ties, VCC along the top and bottom edges, joined at
# both ends
rect m1 $left -0.6 $right 0.6
rect psd [expr {$left + 0.3}] -0.4 [expr {$right - 0.3}] 0.4
rect psc [expr {$left + 0.5}] -0.2 [expr {$right - 0.5}] 0.2
set railLow [expr {$rowY + $railY}]
rect m1 $left $railLow $right $top
rect m1 $left [expr {-$top}] $right [expr {-$railLow}]
foreach strapX [list [expr {$left + 0.3}] [expr {$right - 0.8}]] {
    wire m2 $strapX [expr {-$top + 0.4}] $strapX [expr {$top - 0.4}] 0.6
    via $strapX [expr {$top - 0.8}] 1 2
    via $strapX [expr {-$top + 0.8}] 1 2
}

# CHANNEL TRACKS
foreach net {ckpl ckpl2} {
    wire m3 [expr {$followerX + 0.3}] $trackY($net) [expr {$X2 + 3 * $P + 0.6}] $trackY($net) 0.3
}
wire m3 -20.45 $trackY(nb) [expr {$stageX + 0.6}] $trackY(nb) 0.4

# LATCH NETS
# q1p runs on to L2 on its own bus. q1n steps up to track 1 right of L1, and q2p up to
# track 2 in L2, on its way back to L1. q3n reaches L4 on its own bus.
set upperQP [busAt 1 qp]
wire m3 [expr {4 * $P}] $upperQP [expr {$X2 + $P - 2.2}] $upperQP $busWidth

set jog 29.8
wire m3 [expr {4 * $P - 13.4}] [busAt 1 qn] $jog [busAt 1 qn] $busWidth
via $jog [busAt 1 qn] 2 3
wire m2 $jog [busAt 1 qn] $jog [busAt 1 t1]
via $jog [busAt 1 t1] 2 3
wire m3 $jog [busAt 1 t1] [expr {$X2 + 2 * $P - 2.2}] [busAt 1 t1] $busWidth

set jog [expr {$X2 + 2 * $P + 1.0}]
via $jog $upperQP 2 3
wire m2 $jog $upperQP $jog [busAt 1 t2]
via $jog [busAt 1 t2] 2 3
wire m3 [expr {4 * $P + 2.2}] [busAt 1 t2] $jog [busAt 1 t2] $busWidth

wire m3 [expr {4 * $P + 2.2}] [busAt -1 qn] [expr {$X2 + 2 * $P}] [busAt -1 qn] $busWidth

# q2n down to L3's slot 1 on Metal4, and S from L4 up to L1's slot 1
set q2nX [expr {$X2 + $P - 2.2}]
wire m3 $q2nX [busAt 1 qn] [expr {$X2 + 2 * $P}] [busAt 1 qn] $busWidth
via $q2nX [busAt 1 qn] 3 4
wire m4 $q2nX [busAt 1 qn] $q2nX [expr {-($rowY + $dataY - 1.14)}] 0.4
set spX [expr {4 * $P - $P + 2.2}]
via $spX [busAt -1 qp] 3 4
wire m4 $spX [busAt -1 qp] $spX [expr {$rowY + $dataY - 1.14}] 0.4

# MIN from the bottom edge to L3's slot 0
set minX [expr {$X2 - 2.2}]
wire m4 $minX [expr {-$top + 0.2}] $minX [expr {-($rowY + $dataY - 1.14)}] 0.4
pin MIN m4 $minX [expr {-$top + 0.4}]

# L2 and L3 buses on to the output stages
foreach side {1 -1} {
    wire m3 [expr {$X2 + 4 * $P}] [busAt $side qp] [expr {$stageX - 2.0}] [busAt $side qp] $busWidth
    wire m3 [expr {$X2 + 3 * $P}] [busAt $side qn] [expr {$stageX + $P - 2.0}] [busAt $side qn] $busWidth
}

# CLOCK FOLLOWERS
# QEP above the channel and QEN below it, each with its emitter resistor in two segments
# over it, the first from the emitter and the second to VSS
foreach side {1 -1} net {ckpl ckpl2} input {CKP CKN} resistor {XREP XREN} {
    frame $followerX [expr {$side * $rowY}] 1 $side
    lplace npn_x1 0 0

    # emitter down to its track
    lwire m2 0.5 0 0.5 [trackLocal $net]
    lvia 0.5 [trackLocal $net] 2 3

    # base out to the clock pin at the left edge
    lrect m1 -2.4 -1.26 -0.9 -1.02
    lvia -2.2 -1.14 1 4
    frame 0.0 0.0 1 1
    set pinY [expr {$side * ($rowY - 1.14)}]
    wire m4 [expr {$left + 0.2}] $pinY [expr {$followerX - 2.2}] $pinY 0.4
    pin $input m4 [expr {$left + 0.5}] $pinY
    frame $followerX [expr {$side * $rowY}] 1 $side

    # collector to its VCC rail
    lvia 0 1.24 1 2
    lwire m2 0 1.24 0 [expr {$railY + 0.5}]
    lvia 0 [expr {$railY + 0.5}] 1 2

    set length [lindex $::segments($resistor) 1]
    lplace div23_cml_$resistor -1.25 4.9
    lplace div23_cml_$resistor 2.4 4.9
    lvia -1.0 4.62 1 2
    lwire m2 -1.0 0 -1.0 4.62
    lrect m1 -1.23 [expr {4.9 + $length + 0.13}] 2.88 [expr {4.9 + $length + 0.43}]
    lrect m1 2.45 [trackLocal vssTop] 2.85 4.77
}
frame 0.0 0.0 1 1

# BIAS DIODE
# QB0 with RB0 and RIB left of the followers, CB over them
set diodeX -14.5
place npn_x1 $diodeX $rowY
rect m1 [expr {$diodeX + 0.9}] [expr {$rowY - 1.26}] [expr {$diodeX + 1.8}] [expr {$rowY - 1.02}]
rect m1 [expr {$diodeX + 0.9}] [expr {$rowY + 1.01}] [expr {$diodeX + 1.8}] [expr {$rowY + 1.25}]
rect m1 [expr {$diodeX + 1.4}] [expr {$rowY - 1.26}] [expr {$diodeX + 1.8}] [expr {$rowY + 1.25}]
rect m1 [expr {$diodeX - 0.2}] [expr {$rowY - 1.8}] [expr {$diodeX + 0.2}] [expr {$rowY - 1.02}]
via $diodeX [expr {$rowY - 1.6}] 1 3
wire m3 $diodeX [expr {$rowY - 1.6}] $diodeX $trackY(nb) 0.4

place div23_cml_XRB0 -19.1 3.0
wire m2 [expr {$diodeX - 0.9}] $rowY -18.85 $rowY 0.4
wire m2 -18.85 $rowY -18.85 8.8 0.4
via -18.85 8.8 1 2
rect m1 -19.05 0 -18.65 2.87

place div23_cml_XRIB -20.7 [expr {$trackY(nb) + 0.3}]
via -20.45 $trackY(nb) 1 3
set inputY [expr {$trackY(nb) + 0.3 + [lindex $::segments(XRIB) 1] + 0.28}]
via -20.45 $inputY 1 3
wire m3 -20.45 $inputY [expr {$left + 0.2}] $inputY 0.4
pin IB m3 [expr {$left + 0.5}] $inputY

place div_cmim_bias -22.5 11.0
rect m6 -15.0 5.6 -12.08 13.12
via -12.9 6.4 1 6
rect m5 -22.3 0 -21.9 10.6
via -22.1 0 1 5

# VREF NETWORK
# RM1 and RM2 from L4's outputs, joined at the top onto the vref line, which rises to track
# 1 of both rows; CR over them
set vrefX -11.0
set refTop -9.5
foreach x {-13.5 -14.9} net {qp qn} resistor {XRM1 XRM2} {
    set refLow [expr {$refTop - [lindex $::segments($resistor) 1]}]
    place div23_cml_$resistor $x $refLow
    set headX [expr {$x + 0.25}]
    rect m1 [expr {$headX - 0.2}] [busAt -1 $net] [expr {$headX + 0.2}] [expr {$refLow - 0.15}]
    via $headX [busAt -1 $net] 1 3
}
wire m3 -13.45 [busAt -1 qp] [expr {4 * $P}] [busAt -1 qp] $busWidth
wire m3 -14.85 [busAt -1 qn] [expr {4 * $P - 24.6}] [busAt -1 qn] $busWidth
rect m1 -14.88 [expr {$refTop + 0.15}] -13.02 [expr {$refTop + 0.41}]
rect m1 -13.1 [expr {$refTop + 0.08}] -10.8 [expr {$refTop + 0.48}]
via $vrefX [expr {$refTop + 0.28}] 1 2
wire m2 $vrefX [busAt -1 t1] $vrefX [busAt 1 t1]
foreach side {1 -1} reach [list [expr {4 * $P - 11.2}] [expr {$X2 + 2 * $P - 2.2}]] {
    via $vrefX [busAt $side t1] 2 3
    wire m3 $vrefX [busAt $side t1] $reach [busAt $side t1] $busWidth
}

place div_cmim_reference -20.5 -16.0
rect m6 -16.0 -13.8 -10.18 -12.16
via $vrefX -12.98 2 6
rect m5 -20.9 -26.2 -20.5 -16.3
via -20.7 -26.2 1 5

# MODULUS PULL-UP
# RP1 from the bottom VCC rail, RP2 in four segments as a serpentine, MP by the VSS rail
set pullTop -9.34
set topLength [lindex $::segments(XRP1) 1]
set segment [lindex $::segments(XRP2) 1]
place div23_cml_XRP1 -16.5 [expr {$pullTop - $topLength}]
rect m1 -16.45 -25.6 -16.05 [expr {$pullTop - $topLength - 0.13}]
foreach x {-17.9 -19.3 -20.7 -22.1} {
    place div23_cml_XRP2 $x [expr {$pullTop - $segment}]
}
set headTop [expr {$pullTop + 0.28}]
set headLow [expr {$pullTop - $segment - 0.28}]
rect m1 -17.88 [expr {$headTop - 0.13}] -16.02 [expr {$headTop + 0.13}]
rect m1 -20.68 [expr {$headTop - 0.13}] -18.82 [expr {$headTop + 0.13}]
rect m1 -19.28 [expr {$headLow - 0.13}] -17.42 [expr {$headLow + 0.13}]
rect m1 -22.08 [expr {$headLow - 0.13}] -20.22 [expr {$headLow + 0.13}]

# pbx to L4's slot 1 on track 2
via -16.25 $headTop 1 2
wire m2 -16.25 $headTop -16.25 [busAt -1 t2]
via -16.25 [busAt -1 t2] 2 3
wire m3 -16.25 [busAt -1 t2] [expr {4 * $P - $P + 2.2}] [busAt -1 t2] $busWidth

# MP: drain from the last segment, source up to VSS, gate to P
set mosX -20.5
set mosY -4.5
place div_modulus $mosX $mosY
via -21.85 $headTop 1 2
wire m2 -21.85 $headTop -21.85 [expr {$mosY + 0.5}]
wire m2 -21.85 [expr {$mosY + 0.5}] [expr {$mosX + 0.98}] [expr {$mosY + 0.5}]
via [expr {$mosX + 0.98}] [expr {$mosY + 0.5}] 1 2
rect m1 [expr {$mosX + 0.07}] [expr {$mosY + 0.5}] [expr {$mosX + 0.23}] -0.3
rect poly [expr {$mosX + 0.34}] [expr {$mosY - 0.95}] [expr {$mosX + 0.79}] [expr {$mosY - 0.1}]
rect pc [expr {$mosX + 0.415}] [expr {$mosY - 0.9}] [expr {$mosX + 0.715}] [expr {$mosY - 0.6}]
via [expr {$mosX + 0.565}] [expr {$mosY - 0.75}] 1 3
wire m3 [expr {$left + 0.2}] [expr {$mosY - 0.75}] [expr {$mosX + 0.565}] [expr {$mosY - 0.75}] 0.4
pin P m3 [expr {$left + 0.5}] [expr {$mosY - 0.75}]

# MIP has no device: its pin sits on a Metal3 stub at the left edge
rect m3 $left -2.4 [expr {$left + 1.0}] -2.0
pin MIP m3 [expr {$left + 0.5}] -2.2

# SUPPLY PINS
pin VCC m1 [expr {$right - 2.0}] [expr {$top - 0.8}]
pin VSS m1 [expr {$right - 2.0}] 0.0

writeall force
quit -noprompt
