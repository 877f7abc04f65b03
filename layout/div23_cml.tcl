source [file join [file dirname [info script]] draw.tcl]

# FLOORPLAN
# Four latches in two rows face a channel in the middle, where the clock tracks CKPL and
# CKPL2 and the NB track run over a VSS rail with substrate ties. L1 and L2 stand above the
# channel, L4 and L3 below it upside down, so each clock pair has its bases next to the
# tracks and every track carries two short and two long drops. The followers QEP and QEN
# sit between the latch columns, at the middle of the tracks. The bias, the vref network and
# the modulus pull-up are on the left, the two output stages on the right.
load div23_cml -silent
set P 6.7
set rowY 5.8
set dataY 8.0
set X2 42.0
set centreX 34.4
set stageX 80.0
set left -22.0
set right 91.2
set top 25.4

# channel tracks (global y)
set trackY(ckpl) 1.4
set trackY(ckpl2) -1.4
set trackY(nb) 2.5
set trackY(vssTop) 0.8

# GROUP TRANSFORM
# A latch or an output stage is drawn in its own coordinates, with the clock row at y = 0 and
# the channel below; a group below the channel is drawn upside down.
set ::ox 0.0
set ::oy 0.0
set ::sy 1

proc gx {x} {expr {$::ox + $x}}
proc gy {y} {expr {$::oy + $::sy * $y}}

proc lrect {layer x1 y1 x2 y2} {
    set ya [gy $y1]
    set yb [gy $y2]
    rect $layer [gx [expr {min($x1, $x2)}]] [expr {min($ya, $yb)}] [gx [expr {max($x1, $x2)}]] [expr {max($ya, $yb)}]
}

proc lwire {layer x1 y1 x2 y2 {width 0.36}} {
    wire $layer [gx $x1] [gy $y1] [gx $x2] [gy $y2] $width
}

proc lvia {x y from to} {
    via [gx $x] [gy $y] $from $to
}

proc lplace {cell x y} {
    place $cell [gx $x] [gy $y] [expr {$::sy > 0 ? 0 : "v"}]
}

# local y of a channel track
proc trackLocal {net} {
    expr {($::trackY($net) - $::oy) * $::sy}
}

# Base drop from the bottom bar of an npn at x to a channel track. Drops above the channel
# keep left of the device's centre and those below keep right, so the two rows' drops pass
# each other.
proc baseDrop {x net} {
    set y [trackLocal $net]
    set x [expr {$x - 0.45 * $::sy}]
    lrect m1 [expr {$x - 0.2}] -1.8 [expr {$x + 0.2}] -1.02
    lvia $x -1.6 1 2
    lwire m2 $x -1.6 $x $y
    lvia $x $y 2 3
}

# Base of an npn at x, y taken out to the left on Metal1 and up on a Metal2 riser to height
# top, where it meets a Metal3 bus
proc baseRiser {x y top} {
    set riser [expr {$x - 2.2}]
    lrect m1 [expr {$riser - 0.2}] [expr {$y - 1.26}] [expr {$x - 0.9}] [expr {$y - 1.02}]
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
# Slots 0 to 4 of the data row hold the input devices and the hold pair C, D (slots 3 and 4).
# The clock row holds E under slot 1, the tail T under slot 2, F under slot 3 and the tail
# resistor under slot 4. The latch's own outputs run on Metal3 buses QN and QP over the data
# row, and its inputs come from the three tracks above them.
set busY(qn) [expr {$dataY + 3.0}]
set busY(qp) [expr {$dataY + 3.8}]
set busY(0) [expr {$dataY + 4.6}]
set busY(1) [expr {$dataY + 5.4}]
set busY(2) [expr {$dataY + 6.2}]
set loadY [expr {$dataY + 7.2}]
set railY [expr {$dataY + 10.0}]

# inputs: list of {slot collector track}; ckE and ckF: the tracks of E and F
proc latch {x y flip inputs ckE ckF} {
    global P dataY busY loadY
    set ::ox $x
    set ::oy $y
    set ::sy $flip

    # clock row
    lplace npn_x1 $P 0
    lplace npn_x1 [expr {2 * $P}] 0
    lplace npn_x1 [expr {3 * $P}] 0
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
    lplace div_tail [expr {$resistor - 0.5}] -0.95
    lvia $tail 0 2 3
    lwire m3 $tail 0 $resistor 0 0.4
    lwire m3 $resistor 0 $resistor 1.23 0.4
    lvia $resistor 1.23 1 3
    lrect m1 [expr {$resistor - 0.2}] [trackLocal vssTop] [expr {$resistor + 0.2}] -1.1

    # data row: emitters down to the E and F collectors
    set slotsT {}
    foreach input $inputs {
        lappend slotsT [lindex $input 0]
    }
    foreach {group slots device} [list t $slotsT $P h {3 4} [expr {3 * $P}]] {
        set xs {}
        foreach slot $slots {
            set sx [expr {$slot * $P}]
            lplace npn_x1 $sx $dataY
            lwire m2 [expr {$sx + 0.5}] [expr {$dataY - 0.5}] [expr {$sx + 0.5}] 2.4
            lappend xs [expr {$sx + 0.5}]
        }
        lappend xs $device
        set xs [lsort -real $xs]
        lwire m2 [lindex $xs 0] 2.4 [lindex $xs end] 2.4 0.4
        lvia $device 1.24 1 2
        lwire m2 $device 1.24 $device 2.4
    }

    # inputs
    foreach input $inputs {
        lassign $input slot collector track
        set sx [expr {$slot * $P}]
        collectorRiser $sx $dataY $busY($collector)
        baseRiser $sx $dataY $busY($track)
    }

    # hold pair, crossed
    collectorRiser [expr {3 * $P}] $dataY $busY(qn)
    baseRiser [expr {3 * $P}] $dataY $busY(qp)
    collectorRiser [expr {4 * $P}] $dataY $busY(qp)
    baseRiser [expr {4 * $P}] $dataY $busY(qn)

    # output buses
    foreach net {qn qp} {
        lwire m3 -3.0 $busY($net) [expr {4 * $P + 1.0}] $busY($net) 0.4
    }

    # loads from the VCC rail down to the buses
    foreach net {qp qn} loadX [list [expr {1.5 * $P - 0.25}] [expr {2.5 * $P - 0.25}]] {
        lplace div_load $loadX $loadY
        set dropX [expr {$loadX + 0.25}]
        lrect m1 [expr {$dropX - 0.2}] $busY($net) [expr {$dropX + 0.2}] [expr {$loadY - 0.13}]
        lvia $dropX $busY($net) 1 3
    }
}

# OUTPUT STAGE
# The pair stands over its tail, with the level-shift resistor beside the tail and the tail
# resistor at the left. inputs: the buses of the bases of A and B (qp, qn)
proc outputStage {x y flip names} {
    global P dataY busY loadY
    lassign $names outA outB
    set ::ox $x
    set ::oy $y
    set ::sy $flip

    lplace npn_x1 0 $dataY
    lplace npn_x1 $P $dataY
    lplace npn_x1 0 0
    baseDrop 0 nb
    baseRiser 0 $dataY $busY(qp)
    baseRiser $P $dataY $busY(qn)

    # emitters to the level shift
    foreach sx [list 0 $P] {
        lwire m2 [expr {$sx + 0.5}] [expr {$dataY - 0.5}] [expr {$sx + 0.5}] 2.4
    }
    lwire m2 0.5 2.4 [expr {$P + 0.5}] 2.4 0.4
    lplace div_out_shift [expr {$P - 0.25}] -2.0
    lvia $P 1.94 1 2
    lrect m2 [expr {$P - 0.2}] 1.74 [expr {$P + 0.2}] 2.6

    # level shift to the tail collector
    lrect m1 1.4 -2.43 [expr {$P + 0.23}] -2.13
    lrect m1 1.4 -2.43 1.8 1.25
    lrect m1 0.5 1.01 1.8 1.25

    # tail emitter to its resistor, and on to VSS
    lplace div_out_tail -5.0 -1.0
    lvia 0 0 2 3
    lwire m3 0 0 -4.5 0 0.4
    lwire m3 -4.5 0 -4.5 0.65 0.4
    lvia -4.5 0.65 1 3
    lrect m1 -4.7 [trackLocal vssTop] -4.3 -1.13

    # loads over the collectors, output pins on the collector risers
    foreach sx [list 0 $P] name [list $outA $outB] {
        lplace div_out_load [expr {$sx - 0.25}] $loadY
        lrect m1 [expr {$sx - 0.2}] [expr {$dataY + 1.1}] [expr {$sx + 0.2}] [expr {$loadY - 0.13}]
        lvia $sx [expr {$dataY + 5.0}] 1 2
        pin $name m2 [gx $sx] [gy [expr {$dataY + 5.0}]]
    }
}

# LATCHES
# L1 and L3 take S or the modulus input beside the threshold device R. A and B of a latch
# are alike, so each takes the slot nearest its source.
latch 0 $rowY 1 {{0 qp 1} {1 qp 2} {2 qn 0}} ckpl2 ckpl
latch $X2 $rowY 1 {{1 qn 0} {2 qp 1}} ckpl ckpl2
latch $X2 [expr {-$rowY}] -1 {{0 qp 1} {1 qp 2} {2 qn 0}} ckpl2 ckpl
latch 0 [expr {-$rowY}] -1 {{0 qp 1} {1 qp 2} {2 qn 0}} ckpl ckpl2

# OUTPUT STAGES
outputStage $stageX $rowY 1 {ON OP}
outputStage $stageX [expr {-$rowY}] -1 {MON MOP}
set ::ox 0.0
set ::oy 0.0
set ::sy 1

# global y of a latch row's bus, above (1) or below (-1) the channel
proc busAt {side name} {
    expr {$side * ($::rowY + $::busY($name))}
}

# RAILS
# VSS in the channel with substrate ties, VCC along the top and bottom edges
rect m1 $left -0.8 $right 0.8
rect psd [expr {$left + 0.3}] -0.5 [expr {$right - 0.3}] 0.5
rect psc [expr {$left + 0.5}] -0.3 [expr {$right - 0.5}] 0.3
set railLow [expr {$rowY + $railY}]
rect m1 $left $railLow $right $top
rect m1 $left [expr {-$top}] $right [expr {-$railLow}]
set strapX [expr {$right - 0.8}]
wire m2 $strapX [expr {-$top + 0.4}] $strapX [expr {$top - 0.4}] 0.6
via $strapX [expr {$top - 0.8}] 1 2
via $strapX [expr {-$top + 0.8}] 1 2

# CHANNEL TRACKS
foreach net {ckpl ckpl2} {
    wire m3 [expr {$P - 0.45}] $trackY($net) [expr {$X2 + 3 * $P + 0.45}] $trackY($net) 0.4
}
wire m3 -15.95 $trackY(nb) [expr {$stageX + 0.45}] $trackY(nb) 0.4

# CLOCK FOLLOWERS
# QEP above the channel and QEN below it, each with its emitter resistor in two segments
# over it. The clock inputs come in on Metal4 over their own follower's track, where the
# coupling is bootstrapped.
foreach side {1 -1} net {ckpl ckpl2} input {CKP CKN} {
    set ::oy [expr {$side * $rowY}]
    set ::sy $side
    set ::ox $centreX
    lplace npn_x1 0 0

    # emitter down to its track
    lwire m2 0.5 0 0.5 [trackLocal $net]
    lvia 0.5 [trackLocal $net] 2 3

    # base to the clock input
    lrect m1 -2.4 -1.26 -0.9 -1.02
    lvia -2.2 -1.14 1 4
    lwire m4 -2.2 -1.14 -2.2 [trackLocal $net] 0.4
    set ::ox 0.0
    wire m4 $left [gy [trackLocal $net]] [expr {$centreX - 2.2}] [gy [trackLocal $net]] 0.4
    pin $input m4 [expr {$left + 0.5}] [gy [trackLocal $net]]
    set ::ox $centreX

    # collector to its VCC rail
    lvia 0 1.24 1 2
    lwire m2 0 1.24 0 [expr {$railY + 0.5}]
    lvia 0 [expr {$railY + 0.5}] 1 2

    # emitter resistor: the first segment from the emitter, the second to VSS
    lplace div_follower -1.25 4.9
    lplace div_follower 2.4 4.9
    lvia -1.0 4.62 1 2
    lwire m2 -1.0 0 -1.0 4.62
    lrect m1 -1.23 [expr {4.9 + 12.47}] 2.88 [expr {4.9 + 12.77}]
    lrect m1 2.45 [trackLocal vssTop] 2.85 4.77
}
set ::ox 0.0
set ::oy 0.0
set ::sy 1

# LATCH NETS
# q1p and q1n step up to L2's input tracks between the latch columns, q2p steps up from L2's
# QP bus in L2's empty slot 0, and q3n from L3's QN bus left of L3.
set jog(q1p) 29.5
set jog(q1n) 30.5
foreach net {q1p q1n} bus {qp qn} track {0 1} {
    wire m3 27.0 [busAt 1 $bus] $jog($net) [busAt 1 $bus] 0.4
    via $jog($net) [busAt 1 $bus] 2 3
    wire m2 $jog($net) [busAt 1 $bus] $jog($net) [busAt 1 $track]
    via $jog($net) [busAt 1 $track] 2 3
}
wire m3 $jog(q1p) [busAt 1 0] [expr {$X2 + $P - 2.2}] [busAt 1 0] 0.4
wire m3 $jog(q1n) [busAt 1 1] [expr {$X2 + 2 * $P - 2.2}] [busAt 1 1] 0.4

via $X2 [busAt 1 qp] 2 3
wire m2 $X2 [busAt 1 qp] $X2 [busAt 1 2]
via $X2 [busAt 1 2] 2 3
wire m3 [expr {$P - 2.2}] [busAt 1 2] $X2 [busAt 1 2] 0.4

set jog(q3n) [expr {$X2 - 3.4}]
wire m3 $jog(q3n) [busAt -1 qn] [expr {$X2 - 3.0}] [busAt -1 qn] 0.4
via $jog(q3n) [busAt -1 qn] 2 3
wire m2 $jog(q3n) [busAt -1 qn] $jog(q3n) [busAt -1 2]
via $jog(q3n) [busAt -1 2] 2 3
wire m3 [expr {$P - 2.2}] [busAt -1 2] $jog(q3n) [busAt -1 2] 0.4

# L2 and L3 buses on to the output stages; q2n down to L3 on Metal4 beside them
set q2nX 73.5
wire m3 [expr {$X2 + 4 * $P}] [busAt 1 qp] [expr {$stageX - 2.0}] [busAt 1 qp] 0.4
wire m3 [expr {$X2 + 4 * $P}] [busAt 1 qn] [expr {$stageX + $P - 2.0}] [busAt 1 qn] 0.4
wire m3 [expr {$X2 + 4 * $P}] [busAt -1 qp] [expr {$stageX - 2.0}] [busAt -1 qp] 0.4
wire m3 [expr {$X2 + 4 * $P}] [busAt -1 qn] [expr {$stageX + $P - 2.0}] [busAt -1 qn] 0.4
via $q2nX [busAt 1 qn] 3 4
wire m4 $q2nX [busAt 1 qn] $q2nX [busAt -1 2] 0.4
via $q2nX [busAt -1 2] 3 4
wire m3 [expr {$X2 + $P - 2.2}] [busAt -1 2] $q2nX [busAt -1 2] 0.4

# MIN to L3 from the bottom edge
set minX 72.7
wire m3 [expr {$X2 - 2.2}] [busAt -1 1] $minX [busAt -1 1] 0.4
via $minX [busAt -1 1] 3 4
wire m4 $minX [busAt -1 1] $minX [expr {-$top + 0.2}] 0.4
pin MIN m4 $minX [expr {-$top + 0.4}]

# sp from L4 up to L1, vref to the R devices of L1, L4 and L3
set spX -4.2
set vrefX -5.0
wire m3 $spX [busAt -1 qp] -3.0 [busAt -1 qp] 0.4
via $spX [busAt -1 qp] 2 3
wire m2 $spX [busAt -1 qp] $spX [busAt 1 1]
via $spX [busAt 1 1] 2 3
wire m3 $spX [busAt 1 1] -2.2 [busAt 1 1] 0.4
wire m2 $vrefX [busAt -1 0] $vrefX [busAt 1 0]
via $vrefX [busAt 1 0] 2 3
via $vrefX [busAt -1 0] 2 3
wire m3 $vrefX [busAt 1 0] [expr {2 * $P - 2.2}] [busAt 1 0] 0.4
wire m3 $vrefX [busAt -1 0] [expr {$X2 + 2 * $P - 2.2}] [busAt -1 0] 0.4

# BIAS DIODE
# QB0 with RB0 and RIB above the channel on the left, CB over them
set ::ox -10.0
set ::oy $rowY
place npn_x1 -10.0 $rowY
rect m1 -9.1 [expr {$rowY - 1.26}] -8.2 [expr {$rowY - 1.02}]
rect m1 -9.1 [expr {$rowY + 1.01}] -8.2 [expr {$rowY + 1.25}]
rect m1 -8.6 [expr {$rowY - 1.26}] -8.2 [expr {$rowY + 1.25}]
rect m1 -10.2 [expr {$rowY - 1.8}] -9.8 [expr {$rowY - 1.02}]
via -10.0 [expr {$rowY - 1.6}] 1 3
wire m3 -10.0 [expr {$rowY - 1.6}] -10.0 $trackY(nb) 0.4

place div_bias_emitter -14.6 3.0
wire m2 -10.9 $rowY -14.35 $rowY 0.4
wire m2 -14.35 $rowY -14.35 8.8 0.4
via -14.35 8.8 1 2
rect m1 -14.55 0 -14.15 2.87

place div_bias_input -16.2 3.0
via -15.95 2.72 1 3
via -15.95 8.9 1 3
wire m3 -15.95 8.9 $left 8.9 0.4
pin IB m3 [expr {$left + 0.5}] 8.9

place div_cmim_bias -19.0 10.5
rect m6 -12.5 10.98 -7.58 12.62
rect m6 -9.22 6.3 -7.58 12.62
via -8.4 7.0 1 6
rect m5 -18.2 0 -17.8 10.2
via -18.0 0 1 5
set ::ox 0.0
set ::oy 0.0

# MODULUS PULL-UP
# RP1 from the bottom VCC rail, RP2 in four segments as a serpentine, MP at the top by the
# VSS rail
set pullTop -7.455
place div_pullup_top -15.0 [expr {$pullTop - 14.66}]
rect m1 -14.95 -23.9 -14.55 [expr {$pullTop - 14.66 - 0.13}]
foreach x {-16.4 -17.8 -19.2 -20.6} {
    place div_pullup $x [expr {$pullTop - 11.66}]
}
set headTop [expr {$pullTop + 0.27}]
set headLow [expr {$pullTop - 11.66 - 0.28}]
rect m1 -16.38 [expr {$headTop - 0.13}] -14.52 [expr {$headTop + 0.13}]
rect m1 -19.18 [expr {$headTop - 0.13}] -17.32 [expr {$headTop + 0.13}]
rect m1 -17.78 [expr {$headLow - 0.13}] -15.92 [expr {$headLow + 0.13}]
rect m1 -20.58 [expr {$headLow - 0.13}] -18.72 [expr {$headLow + 0.13}]

# pbx to L4's track 1
via -14.75 $headTop 1 2
wire m2 -14.75 $headTop -14.75 [busAt -1 1]
via -14.75 [busAt -1 1] 2 3
wire m3 -14.75 [busAt -1 1] -2.2 [busAt -1 1] 0.4

# MP: drain from the last segment, source up to VSS, gate to P
set mosX -19.0
set mosY -4.5
place div_modulus $mosX $mosY
via -20.35 $headTop 1 2
wire m2 -20.35 $headTop -20.35 [expr {$mosY + 0.5}]
wire m2 -20.35 [expr {$mosY + 0.5}] [expr {$mosX + 0.98}] [expr {$mosY + 0.5}]
via [expr {$mosX + 0.98}] [expr {$mosY + 0.5}] 1 2
rect m1 [expr {$mosX + 0.07}] [expr {$mosY + 0.5}] [expr {$mosX + 0.23}] -0.5
rect poly [expr {$mosX + 0.34}] [expr {$mosY - 0.95}] [expr {$mosX + 0.79}] [expr {$mosY - 0.1}]
rect pc [expr {$mosX + 0.415}] [expr {$mosY - 0.9}] [expr {$mosX + 0.715}] [expr {$mosY - 0.6}]
via [expr {$mosX + 0.565}] [expr {$mosY - 0.75}] 1 3
wire m3 $left [expr {$mosY - 0.75}] [expr {$mosX + 0.565}] [expr {$mosY - 0.75}] 0.4
pin P m3 [expr {$left + 0.5}] [expr {$mosY - 0.75}]

# VREF NETWORK
# RM1 and RM2 from L4's outputs, joined at the top; CR over them
set refTop -8.55
foreach x {-8.0 -9.4} bus {qp qn} {
    place div_reference $x [expr {$refTop - 6.05}]
    set headX [expr {$x + 0.25}]
    rect m1 [expr {$headX - 0.2}] [busAt -1 $bus] [expr {$headX + 0.2}] [expr {$refTop - 6.05 - 0.15}]
    via $headX [busAt -1 $bus] 1 3
    wire m3 $headX [busAt -1 $bus] -3.0 [busAt -1 $bus] 0.4
}
rect m1 -9.38 [expr {$refTop + 0.15}] -7.52 [expr {$refTop + 0.41}]
rect m1 -7.6 [expr {$refTop + 0.08}] -4.8 [expr {$refTop + 0.48}]
via $vrefX [expr {$refTop + 0.28}] 1 2

place div_cmim_reference -13.0 -15.0
rect m6 -12.52 -13.0 -4.18 -11.36
via $vrefX -12.18 2 6
rect m5 -13.0 -24.6 -12.6 -15.3
via -12.8 -24.6 1 5

# MIP has no device: its pin sits on a Metal3 stub at the left edge
rect m3 $left -3.2 [expr {$left + 1.0}] -2.8
pin MIP m3 [expr {$left + 0.5}] -3.0

# SUPPLY PINS
pin VCC m1 [expr {$right - 2.0}] [expr {$top - 0.8}]
pin VSS m1 [expr {$right - 2.0}] 0.0

writeall force
quit -noprompt
