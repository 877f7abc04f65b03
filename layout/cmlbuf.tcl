source [file join [file dirname [info script]] draw.tcl]

# FLOORPLAN
# The pair, its tail and the loads are mirrored about x = 17, with the pair's emitters
# dropping to the tail collector at equal distances. The bias diode Q4 with R2 sits on the
# left, the tail resistor R1 on the right.
load cmlbuf -silent
set W 29.5

# VSS rail with substrate ties
rect m1 0 0 $W 1.6
rect psd 0.3 0.3 [expr {$W - 0.3}] 1.3
rect psc 0.5 0.5 [expr {$W - 0.5}] 1.1

# BIAS DIODE
place npn_x1 6.5 8.0
place rppd_buf_bias 1.0 2.6
rect m1 1.0 0 2.0 2.47

# collector to base, and the base on to the tail base
rect m1 7.4 9.01 8.0 9.25
rect m1 7.64 6.74 8.0 9.25
rect m1 7.4 6.74 13.3 6.98
via 9.5 6.86 1 3
wire m3 0.2 6.86 9.5 6.86

# emitter up to the top of R2
wire m2 1.5 8.0 6.0 8.0
wire m2 1.5 8.0 1.5 25.68
via 1.5 25.68 1 2

# TAIL
place npn_x4 14.225 8.0
place rppd_buf_tail 24.5 2.6
rect m1 25.0 0 28.0 2.47

# emitter to R1 over Metal2
wire m2 20.3 7.6 26.5 7.6 0.6
wire m2 26.5 7.6 26.5 5.08 0.6
wire m2 25.4 5.08 27.6 5.08 0.4
foreach x {25.4 26.5 27.6} {
    via $x 5.08 1 2
}

# PAIR
place npn_x1 13.0 17.0
place npn_x1 21.0 17.0

# emitters down to the tail collector
foreach x {13.5 20.5} {
    wire m2 $x 16.5 $x 9.24
    via $x 9.24 1 2
}

# bases out on Metal3 stubs of equal length, so that both inputs load the ring alike
rect m1 10.3 15.74 12.1 15.98
via 10.5 15.86 1 3
wire m3 7.0 15.86 10.5 15.86
rect m1 21.9 15.74 23.7 15.98
via 23.5 15.86 1 3
wire m3 23.5 15.86 27.0 15.86

# LOADS
# R3 and R4 stand over their collectors, joined at TOP under R5.
place rppd_buf_load 11.0 23.0
place rppd_buf_load 19.0 23.0
rect m1 12.8 18.01 13.2 22.87
rect m1 20.8 18.01 21.2 22.87
via 13.0 20.5 1 2
via 21.0 20.5 1 2
rect m1 11.02 26.73 22.98 27.03
place rppd_buf_top 15.0 28.2
rect m1 16.6 26.73 17.4 28.07

# VCC rail
rect m1 0 29.73 $W 31.3

# PORTS
pin INP m3 7.2 15.86
pin INN m3 26.8 15.86
pin OUTN m2 13.0 20.5
pin OUTP m2 21.0 20.5
pin IB m3 0.5 6.86
pin VCC m1 [expr {$W / 2.0}] 30.5
pin VSS m1 [expr {$W / 2.0}] 0.8

writeall force
quit -noprompt
