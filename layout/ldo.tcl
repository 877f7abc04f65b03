source [file join [file dirname [info script]] draw.tcl]

# FLOORPLAN
# The two capacitors sit side by side at the bottom, CG on the left and CO on the right,
# with their bottom plates on the VSS rail along their upper edge. Above the rail is one
# NMOS row facing a wiring channel, and above the channel the PMOS row under the VCC rail.
# The OTA is on the left with the pair M1, M2 under the loads M3, M4, then the tail and the
# mirror M7, M5, M0, M6, M8, and the pass device M9 with the disable switches on the right.
load ldo -silent
set W 120.0
set nmosRow 62.5
set pmosRow 81.5

foreach {net y} {EN 74.2 IB 75.0 VREF 75.8 TAIL 76.6 VREG 77.4 X 78.2 G 79.0 DP 79.8} {
    track $net $y
}

# a single-finger gate bar reaches out to the left, clear of the drain's drop
proc gateLeft {net x gate} {
    rect m1 [expr {$x - 0.7}] [expr {$gate - 0.2}] [expr {$x + 0.5}] [expr {$gate + 0.2}]
    drop $net [expr {$x - 0.5}] $gate
}

# VSS RAIL
# Substrate ties run above the capacitors, and the bottom plates come up to the rail on
# via stacks just inside the MIM edge.
rect m1 0 57.8 $W 61.0
rect psd 0.4 59.9 [expr {$W - 0.4}] 60.7
rect psc 0.6 60.1 [expr {$W - 0.6}] 60.5
proc toRail {x width} {
    rect m1 $x 60.9 [expr {$x + $width}] 61.8
}

# CAPACITORS
place ldo_gate_cap 1.0 1.0
place ldo_output_cap 61.0 1.0
foreach x {5 15 25 35 45 55 65 75 85 95 105 115} {
    via $x 58.3 1 5
}

# top plates up on TopMetal1 to a via stack on their track
rect m6 29.1 57.0 30.9 79.9
via 30.0 $trackY(G) 3 6
reach G 30.0
rect m6 89.1 57.0 90.9 78.3
via 90.0 $trackY(VREG) 3 6
reach VREG 90.0

# PAIR
# M1 and M2 side by side in one orientation, sources joined between them and up to TAIL
lassign [fet ldo_pair 3.0 $nmosRow 4 1 5.0 up] gate middle even
drop VREF 3.84 $gate
dropBar DP 7.29 $middle
lassign [fet ldo_pair 11.0 $nmosRow 4 1 5.0 up] gate middle even
drop VREG 11.84 $gate
dropBar G 15.29 $middle
rect m1 8.82 [expr {$even - 0.2}] 11.0 [expr {$even + 0.2}]
rise TAIL 9.91 $even

# TAIL AND MIRROR
# The enable switch M7 sits left of the tail M5 and reaches its source on a Metal2 lane
# under the row. The diode M0 stands between its copies M5 and M6.
lassign [fet ldo_enable 20.0 $nmosRow 2 0.45 5.0 up] gate middle even
drop EN 20.565 $gate
toRail 20.0 1.96
wire m2 20.98 $middle 20.98 $even
wire m2 20.98 $even 25.0 $even
via 25.0 $even 1 2
lassign [fet ldo_tail 24.5 $nmosRow 2 2 10.0 up] gate middle even
drop IB 25.84 $gate
dropBar TAIL 27.03 $middle
lassign [fet ldo_diode 32.0 $nmosRow 4 2 10.0 up] gate middle even
drop IB 35.72 $gate
dropBar IB 39.29 $middle
toRail 32.0 9.82
lassign [fet ldo_sink 44.5 $nmosRow 4 2 8.0 up] gate middle even
drop IB 48.22 $gate
dropBar VREG 51.79 $middle
lassign [fet ldo_enable 57.0 $nmosRow 2 0.45 5.0 up] gate middle even
drop EN 57.565 $gate
toRail 57.0 1.96
wire m2 57.98 $middle 57.98 $even
wire m2 57.98 $even 53.9 $even
via 53.9 $even 1 2

# PASS DEVICE
# Drains up to the VCC rail on Metal2, sources out to the right and up to VREG
lassign [fet ldo_pass 62.0 $nmosRow 4 0.5 5.0 up] gate middle even
drop G 62.59 $gate
rect m1 65.82 [expr {$even - 0.2}] 66.7 [expr {$even + 0.2}]
rise VREG 66.4 $even
set passDrain [list 64.79 $middle]

# DISABLE SWITCHES
lassign [fet ldo_switch 69.5 $nmosRow 1 0.45 1.0 up] gate middle even
gateLeft EN 69.5 $gate
dropBar X 70.48 $middle
toRail 69.5 1.13
lassign [fet ldo_switch 73.5 $nmosRow 1 0.45 1.0 up] gate middle even
gateLeft X 73.5 $gate
dropBar G 74.48 $middle
toRail 73.5 1.13
lassign [fet ldo_switch 77.5 $nmosRow 1 0.45 1.0 up] gate middle even
gateLeft X 77.5 $gate
dropBar VREG 78.48 $middle
toRail 77.5 1.13

# PMOS ROW
# M3 and M4 over the pair, gates joined; the long pull-up M10 has its gate down to VSS on
# Metal4 between the pass device and the switches.
lassign [fet ldo_load 5.5 $pmosRow 2 1 4.0 down] gate middle even
dropBar DP 7.03 $middle
set loadSource $even
lassign [fet ldo_load 11.26 $pmosRow 2 1 4.0 down] gate middle even
dropBar G 12.79 $middle
rect m1 7.92 [expr {$gate - 0.2}] 11.9 [expr {$gate + 0.2}]
drop DP 9.91 $gate
lassign [fet ldo_pullup 57.5 $pmosRow 1 20 0.3 down] gate middle even
dropBar X 78.03 $middle
via 67.84 $gate 1 4
wire m4 67.84 $gate 67.84 59.5 0.4
via 67.84 59.5 1 4

# VCC RAIL
# The n-well takes the whole PMOS row, tied under the rail.
set vccLow 87.0
set vccHigh 88.2
rect m1 0 $vccLow $W $vccHigh
rect nwell 4.3 80.7 79.3 88.8
rect nsd 5.0 87.2 78.5 88.0
rect nsc 5.2 87.4 78.3 87.8
rect m1 5.5 $loadSource 14.32 $vccLow
rect m1 57.5 $even 58.5 $vccLow
lassign $passDrain x y
wire m2 $x $y $x 87.6
via $x 87.6 1 2

# PORTS
foreach net {EN IB VREF} {
    reach $net 0.4
}
reach VREG [expr {$W - 0.4}]
tracks
pin EN m3 0.6 $trackY(EN)
pin IB m3 0.6 $trackY(IB)
pin VREF m3 0.6 $trackY(VREF)
pin VREG m3 [expr {$W - 0.6}] $trackY(VREG)
pin VCC m1 [expr {$W / 2.0}] 87.6
pin VSS m1 [expr {$W / 2.0}] 59.4

writeall force
quit -noprompt
