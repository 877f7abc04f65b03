#!/usr/bin/env tclsh
# tclsh tools/gain_table.tcl ?typical=LOG slow=LOG fast=LOG lpf=LOG? ?out=FILE?
#
# Without logs it runs the ring bench at the three corners and the lpf bench at typical
# itself, in build/gain.

proc fail {message} {
    puts stderr "gain_table: $message"
    exit 1
}

set corners {typical slow fast}
set options [dict create out models/gain_table.csv]
foreach argument $argv {
    if {![regexp {^(\w+)=(.+)$} $argument -> key value]} {
        fail "bad argument $argument"
    }
    dict set options $key $value
}

# BENCH RUNS
foreach corner $corners {
    if {[dict exists $options $corner]} {
        continue
    }
    set runDir build/gain/ring-$corner
    puts "gain_table: ring bench at $corner"
    if {[catch {exec signoff sim signoff/pll.toml ring --corner $corner --out $runDir >@ stdout 2>@ stderr}]} {
        fail "ring bench at $corner failed"
    }
    dict set options $corner $runDir/spec/ring/$corner/run.log
}
if {![dict exists $options lpf]} {
    puts "gain_table: lpf bench at typical"
    if {[catch {exec tclsh tools/bench.tcl lpf typical build/gain/lpf-typical >@ stdout 2>@ stderr}]} {
        fail "lpf bench at typical failed"
    }
    dict set options lpf build/gain/lpf-typical/run.log
}

proc figures {path} {
    if {[catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set found [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "$path: unreadable value in '$line'"
            }
            dict set found $name $value
        }
    }
    close $handle
    return $found
}

# RING FIGURES
foreach corner $corners {
    set ring [figures [dict get $options $corner]]
    for {set band 0} {$band < 8} {incr band} {
        foreach vpct {20 50 80} {
            set name f_b${band}_v${vpct}_ghz
            if {![dict exists $ring $name]} {
                fail "[dict get $options $corner]: no $name"
            }
            set value [dict get $ring $name]
            if {$value <= 0.5 || $value >= 10} {
                fail "[dict get $options $corner]: $name = $value is not a ring frequency"
            }
            set freq($corner,$band,$vpct) [expr {$value * 1e9}]
        }
    }
}

# CHARGE RATE BY CODE
# The lpf bench gives the VTUNE step after one P2 per ns of UP, with node 1 near VREG/2.
# That step is alpha2 Icp / (C1 + C2), so Icp follows from the nominal C1 + C2 of 0.4 pF
# and a P2 transfer alpha2 of 0.74 (R2 20 kOhm, 2 ns pulse).
set lpf [figures [dict get $options lpf]]
for {set code 0} {$code < 8} {incr code} {
    set name dvtune_per_ns_mv_g$code
    if {![dict exists $lpf $name]} {
        fail "[dict get $options lpf]: no $name"
    }
    set step [dict get $lpf $name]
    if {$step <= 0} {
        fail "[dict get $options lpf]: $name = $step is not a charge step"
    }
    set current($code) [expr {$step * 1e-3 / 1e-9 * 0.4e-12 / 0.74}]
    if {$code > 0 && $current($code) <= $current([expr {$code - 1}])} {
        fail "[dict get $options lpf]: code $code gives no more charge than code [expr {$code - 1}]"
    }
}

# Codes past 7 continue the mean step, so that the raise counts exist for every code.
set meanStep [expr {pow($current(7) / $current(0), 1.0 / 7)}]
for {set code 8} {$code < 16} {incr code} {
    set current($code) [expr {$current(7) * pow($meanStep, $code - 7)}]
}

# LOOP GAIN
# The continuous formula fc = Icp R3eff kappa fref b/(b + 1) / 2 pi. Without model bench logs
# it is scaled by 2.1/2.04, so that the architecture's typical point (5 uA, R3eff 53 kOhm,
# kappa 0.5, b = 30) gives its per-period bandwidth of 2.1 MHz. With them, each pair takes the
# ratio of the per-period bandwidth to the formula over the cases that chose it.
set r3 4.1e3
set ratio 30.0
set fref 1e8
set defaultScale [expr {2.1 / 2.04}]
set target [expr {sqrt(1.5 * 3.0)}]

proc bandwidth {vx code n kappa {scale 1.0}} {
    global current r3 ratio fref
    set icp [expr {$current($code) * $vx / 0.5}]
    set fc [expr {$icp * $r3 * $n / 2.0 * $kappa * $fref * $ratio / ($ratio + 1) / (2 * acos(-1))}]
    return [expr {$scale * $fc / 1e6}]
}

proc bestCode {vx n kappa scale} {
    global target
    set best 0
    set bestError Inf
    for {set code 0} {$code < 16} {incr code} {
        set error [expr {abs(log([bandwidth $vx $code $n $kappa $scale] / $target))}]
        if {$error < $bestError} {
            set best $code
            set bestError $error
        }
    }
    return $best
}

# Quadratic through the three tuning points
proc tuning {corner band v} {
    global freq
    set f20 $freq($corner,$band,20)
    set f50 $freq($corner,$band,50)
    set f80 $freq($corner,$band,80)
    set slope [expr {($f80 - $f20) / 0.6}]
    set curve [expr {($f80 - 2 * $f50 + $f20) / 0.18}]
    set dv [expr {$v - 0.5}]
    return [list [expr {$f50 + $slope * $dv + $curve * $dv * $dv / 2}] [expr {$slope + $curve * $dv}]]
}

# CASES
# Each corner and N gives the band that the search keeps, its 128-cycle residual, the lock
# point and kappa there.
set cases {}
foreach corner $corners {
    for {set n 24} {$n <= 29} {incr n} {
        set goal [expr {$n * $fref}]
        set kept -1
        set keptError Inf
        for {set band 0} {$band < 8} {incr band} {
            set error [expr {abs($freq($corner,$band,50) - $goal)}]
            if {$error < $keptError} {
                set kept $band
                set keptError $error
            }
        }
        set count [expr {round(128 * $freq($corner,$kept,50) / $goal)}]
        set residual [expr {abs($count - 128)}]

        # Newton on the quadratic for the lock point
        set v 0.5
        for {set step 0} {$step < 20} {incr step} {
            lassign [tuning $corner $kept $v] f slope
            set v [expr {$v - ($f - $goal) / $slope}]
        }
        lassign [tuning $corner $kept $v] f slope
        if {abs($f - $goal) > 1e3 || $v < 0 || $v > 1} {
            fail "$corner N = $n: no lock point in band $kept"
        }
        lassign [tuning $corner $kept 0.5] f50 slope50
        lappend cases [dict create corner $corner n $n band $kept count $count residual $residual \
            lock $v kappa [expr {$slope / $goal}] kappa50 [expr {$slope50 / $f50}]]
    }
}

# MODEL BENCH RATIOS
set ratios [dict create]
set modelCorners {}
foreach corner $corners {
    if {![dict exists $options model_$corner]} {
        continue
    }
    lappend modelCorners $corner
    set path [dict get $options model_$corner]
    set model [figures $path]
    set handle [open $path]
    set widths [regexp -all -inline -line {^bw_mhz\s*=\s*(\S+)\s*$} [read $handle]]
    close $handle
    if {[llength $widths] != 12} {
        fail "$path: [expr {[llength $widths] / 2}] bw_mhz lines, not 6"
    }
    foreach n {24 25 26 27 28 29} {all width} $widths {
        foreach name [list band_$n code_$n lock_v_$n kappa_$n] {
            if {![dict exists $model $name]} {
                fail "$path: no $name"
            }
        }
        if {![string is double -strict $width] || $width <= 0} {
            fail "$path: bw_mhz = $width"
        }
        set lock [dict get $model lock_v_$n]
        set raw [bandwidth [expr {min($lock, 1 - $lock)}] [dict get $model code_$n] $n [dict get $model kappa_$n]]
        dict lappend ratios $n,[dict get $model band_$n] [expr {$width / $raw}]
    }
}
proc geometric {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + log($value)}]
    }
    return [expr {exp($sum / [llength $values])}]
}
if {[dict size $ratios]} {
    set defaultScale [geometric [concat {*}[dict values $ratios]]]
}

# TABLE
# A pair's code at zero residual centres the bandwidth for the geometric mean of kappa at
# v = 0.5 over the cases that choose it, with the lock point at mid-rail. A residual r moves
# the lock point by r / (128 kappa) from mid-rail, which lowers Vx, and the raise counts are
# where the best code climbs by one and by two.
set chosen [dict create]
foreach case $cases {
    dict lappend chosen [dict get $case n],[dict get $case band] [dict get $case kappa50]
}
dict for {pair kappas} $chosen {
    lassign [split $pair ,] n band
    set product 1.0
    foreach kappa $kappas {
        set product [expr {$product * $kappa}]
    }
    set kappa [expr {pow($product, 1.0 / [llength $kappas])}]
    set scale $defaultScale
    if {[dict exists $ratios $pair]} {
        set scale [geometric [dict get $ratios $pair]]
    }
    set pairScale($pair) $scale
    set code [bestCode 0.5 $n $kappa $scale]
    set raises {}
    foreach climb {1 2} {
        set raise 0
        for {set r 1} {$r < 128} {incr r} {
            set vx [expr {0.5 - $r / (128.0 * $kappa)}]
            if {$vx <= 0.05 || [bestCode $vx $n $kappa $scale] >= $code + $climb} {
                set raise $r
                break
            }
        }
        if {!$raise} {
            fail "pair $pair: no raise count for $climb"
        }
        lappend raises $raise
    }
    set table($n,$band) [list [expr {min($code, 7)}] {*}$raises]
}

# Cells that no case chooses copy the nearest chosen band at the same N.
for {set n 24} {$n <= 29} {incr n} {
    for {set band 0} {$band < 8} {incr band} {
        if {[info exists table($n,$band)]} {
            continue
        }
        for {set distance 1} {$distance < 8} {incr distance} {
            foreach other [list [expr {$band - $distance}] [expr {$band + $distance}]] {
                if {[dict exists $chosen $n,$other]} {
                    set table($n,$band) $table($n,$other)
                    break
                }
            }
            if {[info exists table($n,$band)]} {
                break
            }
        }
        if {![info exists table($n,$band)]} {
            fail "N = $n: no band chosen at any corner"
        }
    }
}

# OUTPUT
set handle [open [dict get $options out] w]
if {[llength $modelCorners]} {
    set method "the continuous loop-gain formula scaled pair by pair to the per-period model bench ([join $modelCorners {, }])"
} else {
    set method "the continuous loop-gain formula calibrated to the architecture's per-period figures (first fill)"
}
puts $handle "# generated by tools/gain_table.tcl from the ring bench ([join $corners {, }]) and the lpf bench (typical) by $method; do not edit"
puts $handle "n,band,gain,raise1,raise2"
for {set n 24} {$n <= 29} {incr n} {
    for {set band 0} {$band < 8} {incr band} {
        lassign $table($n,$band) code raise1 raise2
        puts $handle "$n,$band,$code,$raise1,$raise2"
    }
}
close $handle

# SUMMARY
puts [format "%-8s %3s %5s %6s %9s %6s %6s %5s %9s" corner N band count residual lock kappa code bw_mhz]
foreach case $cases {
    dict with case {
        lassign $table($n,$band) code raise1 raise2
        if {$residual >= $raise2} {
            set code [expr {min($code + 2, 7)}]
        } elseif {$residual >= $raise1} {
            set code [expr {min($code + 1, 7)}]
        }
        set vx [expr {min($lock, 1 - $lock)}]
        puts [format "%-8s %3d %5d %6d %9d %6.3f %6.3f %5d %9.2f" $corner $n $band $count \
            $residual $lock $kappa $code [bandwidth $vx $code $n $kappa $pairScale($n,$band)]]
    }
}
dict for {pair kappas} $chosen {
    set spread [expr {[tcl::mathfunc::max {*}$kappas] / [tcl::mathfunc::min {*}$kappas]}]
    puts [format "pair %-5s cases %d kappa spread %.3f" $pair [llength $kappas] $spread]
}
