source [file join [file dirname [info script]] draw.tcl]

# FLOORPLAN
# From the bottom: the VSS rail, the bipolar row (Q3 left, Q1 and Q2 right), the resistors
# laid along x, the tuning pair M6 and M5, and the mirror row M3, M1, M2 and M4 under the
# VCC rail. The mirrors share one gate bar (BP), and the PMOS rows share one n-well.
load v2i -silent
set W 56.0
set pairY 25.0
set mirrorY 32.5

# source and drain strips of a kit PMOS at x0 with the given finger pitch
proc strips {x0 pitch count} {
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs [expr {$x0 + 0.15 + $k * $pitch}]
    }
    return $xs
}

# poly bar under the gates of a kit PMOS at x0, y0, with a contact on every finger
proc gateBar {x0 y0 length pitch fingers} {
    set last [expr {$x0 + 0.34 + ($fingers - 1) * $pitch + $length}]
    rect poly [expr {$x0 + 0.34}] [expr {$y0 - 0.7}] $last [expr {$y0 - 0.18}]
    for {set k 0} {$k < $fingers} {incr k} {
        set x [expr {$x0 + 0.34 + $k * $pitch + $length / 2.0}]
        rect pc [expr {$x - 0.15}] [expr {$y0 - 0.6}] [expr {$x + 0.15}] [expr {$y0 - 0.3}]
    }
}

# VSS rail with substrate ties
rect m1 0 0 $W 1.6
rect psd 0.3 0.3 [expr {$W - 0.3}] 1.3
rect psc 0.5 0.5 [expr {$W - 0.5}] 1.1

# BIPOLAR ROW
place npn_x8 4.0 8.0
place npn_x1 25.0 8.0
place npn_x1 33.0 8.0

# Q3 as a diode on DIODE, emitters down to VSS
rect m1 2.4 6.74 3.1 6.98
rect m1 2.4 9.02 3.1 9.46
rect m1 2.4 6.74 2.76 9.46
foreach x {6.0 10.0 14.0} {
    wire m2 $x 8.0 $x 0.8 0.6
    via $x 0.8 1 2
}

# Q1 as a diode on IB, bases of Q1 and Q2 joined
rect m1 25.9 9.01 26.5 9.25
rect m1 26.14 6.74 26.5 9.25
rect m1 25.9 6.74 32.1 6.98
via 29.0 6.86 1 3
wire m3 29.0 6.86 [expr {$W - 0.2}] 6.86

# RESISTORS
# R3 and R6 are eight 25 um segments in series, DIODE at the lower left, REF between
# the second and third row and VSS at the upper left.
for {set k 0} {$k < 8} {incr k} {
    place rppd_ref 3.0 [expr {13.0 + 1.3 * $k}]
}
foreach k {0 2 4 6} {
    rect m1 28.13 [expr {13.02 + 1.3 * $k}] 28.43 [expr {14.78 + 1.3 * $k}]
}
foreach k {1 3 5} {
    rect m1 2.57 [expr {13.02 + 1.3 * $k}] 2.87 [expr {14.78 + 1.3 * $k}]
}

# R2, R1 (emitters to VSS) and R4, R5 (pair sources to TAIL)
place rppd_mirror 31.0 13.0
place rppd_mirror 31.0 14.8
place rppd_degen 31.0 16.6
place rppd_degen 31.0 18.4
rect m1 49.9 0 50.43 15.78
rect m1 48.13 16.62 48.43 19.38

# DIODE from Q3 to R6 and up to M3
rect m1 2.4 9.02 2.87 13.48
via 2.58 11.0 1 3
wire m3 2.58 11.0 2.58 34.0
wire m3 2.58 34.0 6.03 34.0
via 6.03 34.0 1 3

# REF up to the gate of M6
rect m1 1.4 15.0 2.87 15.4
via 1.6 15.2 1 2
wire m2 1.6 15.2 1.6 24.55
wire m2 1.6 24.55 6.5 24.55
via 6.5 24.55 1 2

# VSS from R3 and M6 down the left edge
rect m1 0.5 22.15 2.87 22.55
via 0.7 22.35 1 3
via 0.7 0.8 1 3
wire m3 0.7 0.8 0.7 30.5
via 0.7 30.5 2 3
wire m2 0.7 30.5 6.5 30.5
via 6.5 30.5 1 2

# emitters of Q1 and Q2 to R1 and R2
wire m2 25.5 8.0 25.5 10.4
wire m2 25.5 10.4 29.9 10.4
wire m2 29.9 10.4 29.9 15.3
wire m2 29.9 15.3 30.72 15.3
via 30.72 15.3 1 2
wire m2 32.3 8.0 32.3 11.5
wire m2 32.3 11.5 30.72 11.5
wire m2 30.72 11.5 30.72 13.5
via 30.72 13.5 1 2

# TUNING PAIR
# M6 (gate REF, drain VSS) and M5 (gate VTUNE, drain ITUNE). Drains join on Metal1 above,
# sources on Metal2 across the middle.
foreach x0 {6.0 20.82} {
    place phv_pair $x0 $pairY
    gateBar $x0 $pairY 0.45 0.83 16
    rect m1 [expr {$x0 + 0.3}] [expr {$pairY - 0.6}] [expr {$x0 + 13.3}] [expr {$pairY - 0.3}]
    foreach {source drain} [strips $x0 0.83 17] {
        via $source [expr {$pairY + 2.5}] 1 2
        if {$drain ne ""} {
            rect m1 [expr {$drain - 0.08}] [expr {$pairY + 5.0}] [expr {$drain + 0.08}] [expr {$pairY + 5.3}]
        }
    }
    rect m2 $x0 [expr {$pairY + 2.3}] [expr {$x0 + 13.58}] [expr {$pairY + 2.7}]
    rect m1 $x0 [expr {$pairY + 5.3}] [expr {$x0 + 13.58}] [expr {$pairY + 5.7}]
}

# S1 to R4 over Metal3, S2 to R5 over Metal2
via 30.72 27.5 2 3
wire m3 30.72 27.5 30.72 17.1
via 30.72 17.1 1 3
wire m2 19.0 27.5 19.0 18.9
wire m2 19.0 18.9 30.72 18.9
via 30.72 18.9 1 2

# VTUNE to the right edge
rect m1 34.12 24.4 36.0 24.7
via 35.8 24.55 1 2
wire m2 35.8 24.55 [expr {$W - 0.2}] 24.55

# MIRROR ROW
# M3 (DIODE), M1 (BP), M2 (TAIL) and M4 (ITUNE); sources up to VCC
set mirrors {
    phv_m3 1.5 1 4.0
    phv_m1 7.42 4 4.0
    phv_m2 26.48 4 3.2
    phv_m4 45.54 2 4.32
}
foreach {device x0 fingers height} $mirrors {
    place $device $x0 $mirrorY
    gateBar $x0 $mirrorY 4.0 4.38 $fingers
    set top [expr {$mirrorY + $height}]
    foreach {source drain} [strips $x0 4.38 [expr {$fingers + 1}]] {
        rect m1 [expr {$source - 0.08}] $top [expr {$source + 0.08}] 37.6
    }
}
rect m1 1.5 31.9 54.6 32.2

# M1 drains down to the gate bar, BP down to Q2
lassign [strips 7.42 4.38 5] - drainLeft - drainRight
foreach x [list $drainLeft $drainRight] {
    rect m1 [expr {$x - 0.08}] 32.2 [expr {$x + 0.08}] 32.5
}
via 33.0 32.05 1 3
wire m3 33.0 32.05 33.0 9.6
rect m1 32.8 9.01 33.2 9.8
via 33.0 9.6 1 3

# TAIL from M2 to R4 and R5
lassign [strips 26.48 4.38 5] - tailLeft - tailRight
via $tailLeft 34.1 1 2
via $tailRight 34.1 1 3
wire m2 $tailLeft 34.1 $tailRight 34.1
wire m3 $tailRight 34.1 $tailRight 20.3
via $tailRight 20.3 2 3
wire m2 $tailRight 20.3 48.28 20.3
wire m2 48.28 20.3 48.28 18.9
via 48.28 18.9 1 2

# ITUNE from M4 and M5 to the right edge
set drainM4 [lindex [strips 45.54 4.38 3] 1]
via $drainM4 34.5 1 2
wire m2 $drainM4 34.5 $drainM4 30.5
via 34.0 30.5 1 2
wire m2 34.0 30.5 [expr {$W - 0.2}] 30.5

# VCC rail over the n-well tie
rect nwell 0.4 23.8 [expr {$W - 0.4}] 39.7
rect nsd 1.0 38.0 [expr {$W - 1.0}] 38.8
rect nsc 1.2 38.2 [expr {$W - 1.2}] 38.6
rect m1 0 37.6 $W 39.2

# PORTS
pin VTUNE m2 [expr {$W - 0.5}] 24.55
pin ITUNE m2 [expr {$W - 0.5}] 30.5
pin IB m3 [expr {$W - 0.5}] 6.86
pin VCC m1 [expr {$W / 2.0}] 38.4
pin VSS m1 [expr {$W / 2.0}] 0.8

writeall force
quit -noprompt
