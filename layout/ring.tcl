source [file join [file dirname [info script]] draw.tcl]

# FLOORPLAN
# Each stage is one cell of width W. Its rails (VSS, IB, ITUNE, TOP, SW0 to SW2 for each bank
# row) run from edge to edge, so that the stages of a row join by abutment. Every stage
# sends its inputs and outputs on four Metal4 straps to the phase tracks between the rows.
set W 42.0
set slicePitch 4.5
set rowBase {30.0 43.0}

# STAGE CELL
load ring_stage -silent

# VSS rail with substrate ties
rect m1 0 0 $W 1.6
rect psd 0.3 0.3 [expr {$W - 0.3}] 1.3
rect psc 0.5 0.5 [expr {$W - 0.5}] 1.1

# IB, ITUNE and TOP rails
rect m3 0 4.0 $W 4.5
rect m3 0 5.0 $W 5.5
rect m3 0 27.3 $W 28.1

# Tails (npn emitter at the origin), tail resistors
place npn_x4 4.0 8.0
place npn_x6 17.0 8.0
place rppd_input 31.0 2.6
place rppd_latch 36.0 2.6

# Tail bases to IB and ITUNE
rect m1 3.32 4.05 3.68 6.98
via 3.5 4.25 1 3
rect m1 17.02 5.05 17.38 6.98
via 17.2 5.25 1 3

# Resistor feet to VSS
rect m1 32.0 0 34.0 2.47
rect m1 37.0 0 39.0 2.47

# Input tail emitter to its resistor over Metal3
rect m2 10.4 7.215 11.0 8.96
via 10.78 8.78 2 3
wire m3 10.78 8.78 33.0 8.78
via 33.0 8.78 1 3

# Latch tail emitter to its resistor over Metal2
rect m2 27.1 7.215 30.3 8.77
wire m2 30.05 7.9 30.05 12.25 0.5
wire m2 30.05 12.25 38.0 12.25 0.5
wire m2 38.0 12.25 38.0 16.68
via 38.0 16.68 1 2

# Pairs: input pair Q1 Q2, latch pair Q3 Q4
place npn_x1 4.5 17.0
place npn_x1 12.5 17.0
place npn_x1 20.5 17.0
place npn_x1 28.5 17.0

# Pair emitters down to their tail collectors
rect m1 10.4 9.02 12.3 9.46
rect m1 27.1 9.02 28.3 9.46
foreach x {4.55 11.85 20.55 27.85} {
    wire m2 $x 16.5 $x 9.24
    via $x 9.24 1 2
}

# Output buses OUTN and OUTP
rect m3 4.3 20.4 39.4 20.8
rect m3 1.8 22.8 40.4 23.2

# Collectors to the buses
wire m1 4.5 18.13 4.5 20.6
via 4.5 20.6 1 3
wire m1 12.5 18.13 12.5 23.0
via 12.5 23.0 1 3
wire m1 20.5 18.13 20.5 20.6
via 20.5 20.6 1 3
wire m1 28.5 18.13 28.5 23.0
via 28.5 23.0 1 3

# Latch bases, crossed: Q3 to OUTP, Q4 to OUTN
rect m1 18.4 15.74 19.6 15.98
via 18.6 15.86 1 2
wire m2 18.6 15.86 18.6 23.0
via 18.6 23.0 2 3
rect m1 29.4 15.74 31.4 15.98
via 31.2 15.86 1 2
wire m2 31.2 15.86 31.2 20.6
via 31.2 20.6 2 3

# Straps to the phase tracks: inputs (INA, INB) at the left edge, outputs (OUTN, OUTP) at
# the right, so that each stage's outputs meet the next stage's inputs
rect m1 1.0 15.74 3.6 15.98
via 1.2 15.86 1 4
wire m4 1.2 15.86 1.2 0 0.3
rect m1 13.4 15.74 15.2 15.98
via 15.0 15.86 1 3
wire m3 15.0 15.86 3.6 15.86 0.3
via 3.6 15.86 3 4
wire m4 3.6 15.86 3.6 0 0.3
via 37.8 20.6 3 4
wire m4 37.8 20.6 37.8 0 0.3
via 40.2 23.0 3 4
wire m4 40.2 23.0 40.2 0 0.3

# Loads from TOP to OUTN and OUTP
place rppd_load 6.0 24.2
place rppd_load 9.5 24.2
via 7.0 23.92 1 2
wire m2 7.0 23.92 7.0 20.6
via 7.0 20.6 2 3
via 10.5 23.92 1 2
wire m2 10.5 23.92 10.5 23.0
via 10.5 23.0 2 3
via 7.0 27.58 1 3
via 10.5 27.58 1 3

# BAND BANK
# One row per output, eight slices each: the fixed capacitor to VSS, then the switched
# units of SW0 (one), SW1 (two) and SW2 (four). The units of one bit share a bottom plate.
set sliceGate {- 0 1 1 2 2 2 2}
foreach base $rowBase output {P N} bus {23.0 20.6} {
    # SW0 to SW2 rails and the switch sources' VSS rail
    foreach bit {0 1 2} {
        rect m3 0 [expr {$base + 0.8 * $bit}] $W [expr {$base + 0.8 * $bit + 0.4}]
    }
    set sourceY [expr {$base + 3.48}]
    rect m3 0 [expr {$sourceY - 0.2}] $W [expr {$sourceY + 0.2}]
    set capY [expr {$base + 8.2}]
    for {set slice 0} {$slice < 8} {incr slice} {
        set x [expr {1.0 + $slice * $slicePitch}]
        set bit [lindex $sliceGate $slice]
        if {$bit eq "-"} {
            place cmim_fixed [expr {$x + 0.3}] $capY
            rect m5 [expr {$x + 0.8}] $sourceY [expr {$x + 1.16}] [expr {$capY - 0.3}]
            via [expr {$x + 0.98}] $sourceY 3 5
            continue
        }
        place nhv_switch $x [expr {$base + 3.3}]
        place cmim_unit [expr {$x + 0.3}] $capY

        # gate contact and its rail
        set gateX [expr {$x + 0.565}]
        rect poly [expr {$x + 0.34}] [expr {$base + 2.45}] [expr {$x + 0.79}] [expr {$base + 3.2}]
        rect pc [expr {$gateX - 0.15}] [expr {$base + 2.45}] [expr {$gateX + 0.15}] [expr {$base + 2.75}]
        via $gateX [expr {$base + 2.6}] 1 2
        set railY [expr {$base + 0.8 * $bit + 0.2}]
        wire m2 $gateX [expr {$base + 2.6}] $gateX $railY
        via $gateX $railY 2 3

        # source to VSS, drain up to the bottom plate
        via [expr {$x + 0.15}] $sourceY 1 3
        set drainY [expr {$base + 7.12}]
        via [expr {$x + 0.98}] $drainY 1 5
        rect m5 [expr {$x + 0.8}] $drainY [expr {$x + 1.16}] [expr {$capY - 0.3}]

        # bottom plates of one bit joined
        if {$slice > 1 && [lindex $sliceGate [expr {$slice - 1}]] == $bit} {
            rect m5 [expr {$x - 1.2}] [expr {$capY + 0.5}] [expr {$x - 0.2}] [expr {$capY + 1.5}]
        }
    }

    # substrate ties under the capacitors, within reach of every switch
    set tieY [expr {$capY + 1.0}]
    rect psd 0.6 [expr {$tieY - 0.45}] 36.0 [expr {$tieY + 0.45}]
    rect psc 0.8 [expr {$tieY - 0.25}] 35.8 [expr {$tieY + 0.25}]
    rect m1 0.6 [expr {$tieY - 0.3}] 36.0 [expr {$tieY + 0.3}]
    foreach x {3.7 21.7} {
        via $x $tieY 1 2
        wire m2 $x $tieY $x $sourceY
        via $x $sourceY 2 3
    }

    # top plates joined on TopMetal1, and down to the output bus on the layer with the
    # least capacitance that fits: TopMetal1 for OUTP at the left, where no TopVia1 may sit
    # beside the fixed capacitor, and a narrow Metal5 for OUTN at the right
    if {$output eq "P"} {
        rect m6 1.3 $capY 35.34 [expr {$capY + 2.55}]
        rect m6 1.3 [expr {$bus - 0.82}] 2.94 $capY
        via 2.12 $bus 3 6
    } else {
        set viaY [expr {$capY + 1.275}]
        rect m6 1.3 $capY 39.44 [expr {$capY + 2.55}]
        via 38.62 $viaY 5 6
        wire m5 38.62 $viaY 38.62 $bus 0.4
        via 38.62 $bus 3 5
    }
}

# Rows joined: SW0 to SW2 and VSS on Metal2 at the left edge
foreach bit {0 1 2} x {0.3 0.9 1.5} {
    set low [expr {[lindex $rowBase 0] + 0.8 * $bit + 0.2}]
    set high [expr {[lindex $rowBase 1] + 0.8 * $bit + 0.2}]
    wire m2 $x $low $x $high 0.3
    via $x $low 2 3
    via $x $high 2 3
}
wire m2 2.1 0.8 2.1 [expr {[lindex $rowBase 1] + 3.48}] 0.3
via 2.1 0.8 1 2
foreach base $rowBase {
    via 2.1 [expr {$base + 3.48}] 2 3
}

# stage ports, for checks of the stage alone
pin INA m4 1.2 1.0
pin INB m4 3.6 1.0
pin OUTN m4 37.8 1.0
pin OUTP m4 40.2 1.0
pin IB m3 0.5 4.25
pin ITUNE m3 0.5 5.25
pin TOP m3 0.5 27.7
pin VSS m1 0.5 0.8
foreach bit {0 1 2} {
    pin SW$bit m3 0.5 [expr {[lindex $rowBase 0] + 0.8 * $bit + 0.2}]
}

# RING
# Stage k drives PHk; stage 0 takes PH3 crossed, the others PH(k-1) straight. Stages 0 and 1
# form the lower row, flipped so that their straps face up; stages 3 and 2 sit above them
# mirrored left to right. Each stage's output straps then lie next to the next stage's
# input straps, and short tracks between the rows join them. Every track has the same
# length, and a track that joins two stages of one row lies at mid-channel, so that each
# phase has the same strap length to within 3 um.
load ring -silent
set upper 4.6
set middle [expr {$upper / 2.0}]
set trackLength 8.4
set straps {1.2 3.6 37.8 40.2}
# net: track height, then the strap ends that it joins (stage, strap index)
set phases [list \
    PH0P [expr {$middle - 1.5}] {0 3 1 0} \
    PH0N [expr {$middle - 0.5}] {0 2 1 1} \
    PH2N [expr {$middle + 0.5}] {2 2 3 1} \
    PH2P [expr {$middle + 1.5}] {2 3 3 0} \
    PH1P [expr {$middle + 0.5}] {1 3 2 0} \
    PH1N [expr {$middle - 0.5}] {1 2 2 1} \
    PH3P [expr {$middle + 0.5}] {3 3 0 1} \
    PH3N [expr {$middle - 0.5}] {3 2 0 0}]
set stageX [list 0 $W [expr {2 * $W}] $W]
set stageY [list 0 0 $upper $upper]
set sense {1 1 -1 -1}
foreach k {0 1 2 3} orientation {v v h h} {
    place ring_stage [lindex $stageX $k] [lindex $stageY $k] $orientation
}
foreach {net trackY ends} $phases {
    set xs {}
    foreach {k index} $ends {
        set x [expr {[lindex $stageX $k] + [lindex $sense $k] * [lindex $straps $index]}]
        lappend xs $x
        wire m4 $x [lindex $stageY $k] $x $trackY 0.3
        via $x $trackY 3 4
    }
    lassign [lsort -real $xs] left right
    if {$right - $left < 1.0} {
        rect m3 $left [expr {$trackY - 0.2}] $right [expr {$trackY + 0.2}]
        rect m4 $left [expr {$trackY - 0.2}] $right [expr {$trackY + 0.2}]
    }
    set centre [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
    set half [expr {$trackLength / 2.0}]
    rect m3 [expr {$centre - $half}] [expr {$trackY - 0.15}] [expr {$centre + $half}] [expr {$trackY + 0.15}]
    pin $net m3 $centre $trackY
}

# ROWS JOINED (right of the stages)
set width [expr {2 * $W}]
# VSS on Metal1, the other rails on Metal2; a lower-row rail at local height y lies at -y.
rect m1 $width -1.6 [expr {$width + 1.0}] [expr {$upper + 1.6}]
foreach railY {4.25 5.25 27.7 30.2 31.0 31.8} index {0 1 2 3 4 5} {
    set x [expr {$width + 1.6 + 0.7 * $index}]
    set low [expr {-$railY}]
    set high [expr {$upper + $railY}]
    rect m3 $width [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$low + 0.2}]
    rect m3 $width [expr {$high - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    wire m2 $x $low $x $high 0.3
    via $x $low 2 3
    via $x $high 2 3
}

# BIAS DIODES (right of the upper row)
# Q1 sets IB for the input tails and Q2 mirrors ITUNE into the latch tails.
set ::lift $upper
set right [expr {$width + 6.5}]
rect m3 $width 4.0 [expr {$right + 16.0}] 4.5
rect m3 $width 5.0 [expr {$right + 16.0}] 5.5
rect m1 $width 0 [expr {$right + 21.0}] 1.6
rect psd [expr {$width + 0.3}] 0.3 [expr {$right + 20.7}] 1.3
rect psc [expr {$width + 0.5}] 0.5 [expr {$right + 20.5}] 1.1
foreach name {IB ITUNE} offset {4.0 12.0} railY {4.25 5.25} resistor {rppd_bias rppd_tune} resistorX {17.0 19.5} {
    set x [expr {$right + $offset}]
    place npn_x1 $x 8.0
    rect m1 [expr {$x + 0.9}] 6.74 [expr {$x + 1.5}] 6.98
    rect m1 [expr {$x + 0.9}] 9.01 [expr {$x + 1.5}] 9.25
    rect m1 [expr {$x + 1.14}] [expr {$railY - 0.2}] [expr {$x + 1.5}] 9.25
    via [expr {$x + 1.32}] $railY 1 3
    pin $name m3 [expr {$right + 15.5}] $railY
    set rx [expr {$right + $resistorX}]
    place $resistor $rx 2.6
    rect m1 $rx 0 [expr {$rx + 1.0}] 2.47
}
set x [expr {$right + 4.0}]
wire m2 [expr {$x + 0.5}] 7.9 [expr {$x + 0.5}] 21.08
wire m2 [expr {$x + 0.5}] 21.08 [expr {$right + 17.5}] 21.08
via [expr {$right + 17.5}] 21.08 1 2
set x [expr {$right + 12.0}]
via [expr {$x + 0.5}] 8.0 2 3
wire m3 [expr {$x + 0.5}] 8.0 [expr {$x + 0.5}] 23.78
wire m3 [expr {$x + 0.5}] 23.78 [expr {$right + 20.0}] 23.78
via [expr {$right + 20.0}] 23.78 1 3
pin VSS m1 [expr {$right + 20.0}] 0.8

# SUPPLY RESISTOR AND BAND LEVEL SHIFTERS (left of the stages)
# Each bit is a long-channel thick-oxide pull-up to VCC and a pull-down from B0 to B2,
# driving the P-row rails SW0 to SW2, which the N row joins inside each stage.
# The pull-downs' gate pins take their band inputs from the netlist that LVS compares
# against, so a change of the schematic's band bits reaches the extraction and every bench.
set bandInput {}
set handle [open ring.spice]
foreach line [split [read $handle] \n] {
    if {[regexp -nocase {^XM\S*\s+SW([0-2])\s+(B[0-2])\s+VSS\s+VSS\s+sg13_hv_nmos\s} $line -> bit input]} {
        if {[dict exists $bandInput $bit]} {
            error "ring.spice: two pull-downs drive SW$bit"
        }
        dict set bandInput $bit [string toupper $input]
    }
}
close $handle
foreach bit {0 1 2} {
    if {![dict exists $bandInput $bit]} {
        error "ring.spice: no pull-down from B0 to B2 drives SW$bit"
    }
}

set pRow [lindex $rowBase 0]
foreach bit {0 1 2} {
    rect m3 -26.0 [expr {$pRow + 0.8 * $bit}] 0 [expr {$pRow + 0.8 * $bit + 0.4}]
}
rect m3 -26.0 [expr {$pRow + 3.28}] 0 [expr {$pRow + 3.68}]
rect m3 -13.0 27.3 0 28.1

place rppd_top -12.0 22.0
rect m1 -7.2 25.73 -6.8 27.9
via -7.0 27.7 1 3
rect m1 -14.7 21.57 -11.9 21.87
via -14.5 21.72 1 2
wire m2 -14.5 21.72 -25.5 21.72
wire m2 -25.5 21.72 -25.5 [expr {$pRow + 18.3}]
pin VCC m2 -25.5 23.0

# substrate tie below the rails
rect psd -26.0 [expr {$pRow - 1.5}] -17.0 [expr {$pRow - 0.6}]
rect psc -25.8 [expr {$pRow - 1.3}] -17.2 [expr {$pRow - 0.8}]
rect m1 -26.0 [expr {$pRow - 1.35}] -15.8 [expr {$pRow - 0.75}]
via -16.0 [expr {$pRow - 1.05}] 1 2
wire m2 -16.0 [expr {$pRow - 1.05}] -16.0 [expr {$pRow + 3.48}]
via -16.0 [expr {$pRow + 3.48}] 2 3

foreach bit {0 1 2} {
    # pull-down, gate Bk
    set x [expr {-24.0 + 3.0 * $bit}]
    set y [expr {$pRow + 4.5}]
    set railY [expr {$pRow + 0.8 * $bit + 0.2}]
    place nhv_shift $x $y
    rect m1 [expr {$x + 0.07}] [expr {$pRow + 3.3}] [expr {$x + 0.23}] $y
    via [expr {$x + 0.15}] [expr {$pRow + 3.48}] 1 3
    via [expr {$x + 0.98}] [expr {$y + 0.2}] 1 2
    wire m2 [expr {$x + 0.98}] [expr {$y + 0.2}] [expr {$x + 0.98}] $railY
    via [expr {$x + 0.98}] $railY 2 3
    rect poly [expr {$x + 0.34}] [expr {$y + 2.1}] [expr {$x + 0.79}] [expr {$y + 2.95}]
    rect pc [expr {$x + 0.415}] [expr {$y + 2.5}] [expr {$x + 0.715}] [expr {$y + 2.8}]
    via [expr {$x + 0.565}] [expr {$y + 2.65}] 1 2
    pin [dict get $bandInput $bit] m2 [expr {$x + 0.565}] [expr {$y + 2.65}]

    # pull-up, gate VDD
    set x -24.0
    set y [expr {$pRow + 10.0 + 3.0 * $bit}]
    place phv_shift $x $y
    rect m1 -25.7 $y [expr {$x + 0.23}] [expr {$y + 0.5}]
    via -25.5 [expr {$y + 0.25}] 1 2
    set drainX [expr {-14.8 + 0.8 * $bit}]
    rect m1 [expr {$x + 8.45}] $y [expr {$drainX + 0.2}] [expr {$y + 0.5}]
    via $drainX [expr {$y + 0.25}] 1 2
    wire m2 $drainX [expr {$y + 0.25}] $drainX $railY
    via $drainX $railY 2 3
    rect poly [expr {$x + 4.0}] [expr {$y + 0.6}] [expr {$x + 4.45}] [expr {$y + 1.4}]
    rect pc [expr {$x + 4.075}] [expr {$y + 1.05}] [expr {$x + 4.375}] [expr {$y + 1.35}]
    via [expr {$x + 4.225}] [expr {$y + 1.2}] 1 2
}
wire m2 -19.775 [expr {$pRow + 11.2}] -19.775 [expr {$pRow + 17.2}]
pin VDD m2 -19.775 [expr {$pRow + 14.2}]

# n-well of the pull-ups, tied to VCC
rect nwell -24.9 [expr {$pRow + 9.2}] -14.2 [expr {$pRow + 19.6}]
rect nsd -24.0 [expr {$pRow + 18.0}] -15.0 [expr {$pRow + 19.0}]
rect nsc -23.8 [expr {$pRow + 18.25}] -15.2 [expr {$pRow + 18.75}]
rect m1 -25.7 [expr {$pRow + 18.2}] -15.0 [expr {$pRow + 18.8}]
via -25.5 [expr {$pRow + 18.3}] 1 2

writeall force
quit -noprompt
