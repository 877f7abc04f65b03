#!/usr/bin/env tclsh
# tclsh tools/gain_table.tcl ?typical=LOG slow=LOG fast=LOG v2i_CORNER=LOG lpf=LOG model_CORNER=LOG? ?CROSSING=LOG v2i_CROSSING=LOG model_CROSSING=LOG? ?model_PLACE_ext=LOG? ?out=FILE?
#
# Without logs it runs the ring bench and the v2i bench at the three corners and the lpf
# bench at typical itself, in build/gain. Model bench logs are optional. A crossing of
# tools/crossing_table.tcl joins the corners when its ring bench log is given. A model bench
# log on the extracted blocks (model_PLACE_ext, PLACE a corner or crossing that is given)
# adds that run's cases to the window check.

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

# CROSSINGS
set crossingCorners {}
source [file join [file dirname [info script]] crossing_table.tcl]
foreach crossing [dict keys $crossings] {
    if {[dict exists $options $crossing]} {
        if {![dict exists $options v2i_$crossing]} {
            fail "crossing $crossing needs its v2i bench log (v2i_$crossing=LOG)"
        }
        lappend corners $crossing
        lappend crossingCorners $crossing
    }
}

# EXTRACTION RUNS
set extractedPlaces {}
foreach corner $corners {
    if {[dict exists $options model_${corner}_ext]} {
        lappend extractedPlaces ${corner}_ext
    }
}
foreach key [dict keys $options model_*_ext] {
    if {[string range $key 6 end] ni $extractedPlaces} {
        fail "$key needs the logs of its corner or crossing"
    }
}
set heldPlaces [concat $crossingCorners $extractedPlaces]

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
foreach corner $corners {
    if {[dict exists $options v2i_$corner]} {
        continue
    }
    puts "gain_table: v2i bench at $corner"
    if {[catch {exec tclsh tools/bench.tcl v2i $corner build/gain/v2i-$corner >@ stdout 2>@ stderr}]} {
        fail "v2i bench at $corner failed"
    }
    dict set options v2i_$corner build/gain/v2i-$corner/run.log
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

# Band, residual, code, lock point, kappa and bandwidth of each N in a model bench log, and
# the bandwidth at which its noise budget reaches the jitter limit (empty without a budget)
proc modelLog {path} {
    global jitterLimit jitterSlope
    set model [figures $path]
    set handle [open $path]
    set widths [regexp -all -inline -line {^bw_mhz\s*=\s*(\S+)\s*$} [read $handle]]
    close $handle
    # The noise budget at slow prints its own bw_mhz for N = 29 after the bench's six.
    if {[llength $widths] < 12} {
        fail "$path: [expr {[llength $widths] / 2}] bw_mhz lines, not 6"
    }
    set runs [dict create]
    foreach n {24 25 26 27 28 29} {all width} [lrange $widths 0 11] {
        foreach name [list band_$n residual_$n code_$n lock_v_$n kappa_$n] {
            if {![dict exists $model $name]} {
                fail "$path: no $name"
            }
        }
        if {![string is double -strict $width] || $width <= 0} {
            fail "$path: bw_mhz = $width"
        }
        dict set runs $n [dict create band [dict get $model band_$n] residual [dict get $model residual_$n] \
            code [dict get $model code_$n] lock [dict get $model lock_v_$n] kappa [dict get $model kappa_$n] \
            width $width]
    }
    set floor ""
    if {[dict exists $model rj_ps]} {
        if {[llength $widths] < 14} {
            fail "$path: rj_ps without the noise budget's bw_mhz"
        }
        set floor [expr {[lindex $widths 13] * ([dict get $model rj_ps] / $jitterLimit) ** (1.0 / $jitterSlope)}]
    }
    return [dict create runs $runs floor $floor]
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

# CHARGE RATE
# The lpf bench gives the VTUNE step after one P2 per ns of UP, with node 1 near VREG/2.
# That step is alpha2 Icp / (C1 + C2), so Icp follows from the nominal C1 + C2 of 0.4 pF
# and a P2 transfer alpha2 of 0.74 (R2 20 kOhm, 2 ns pulse).
set lpf [figures [dict get $options lpf]]
if {![dict exists $lpf dvtune_per_ns_mv]} {
    fail "[dict get $options lpf]: no dvtune_per_ns_mv"
}
set step [dict get $lpf dvtune_per_ns_mv]
if {$step <= 0} {
    fail "[dict get $options lpf]: dvtune_per_ns_mv = $step is not a charge step"
}
set current [expr {$step * 1e-3 / 1e-9 * 0.4e-12 / 0.74}]

# V2I CODES
# The ring bench runs the v2i at code 15. Each code scales kappa by its transconductance at
# VTUNE = VREG/2 over that of code 15, as the v2i bench gives it at the same corner.
set ringCode 15
foreach corner $corners {
    set path [dict get $options v2i_$corner]
    set v2i [figures $path]
    for {set code 0} {$code < 16} {incr code} {
        set name gm_c${code}_ua_per_v
        if {![dict exists $v2i $name] || [dict get $v2i $name] == 0} {
            fail "$path: no transconductance $name"
        }
        # ITUNE falls as VTUNE rises, so the bench prints it negative.
        set gm($code) [expr {abs([dict get $v2i $name])}]
        if {$code > 0 && $gm($code) <= $gm([expr {$code - 1}])} {
            fail "$path: code $code gives no more transconductance than code [expr {$code - 1}]"
        }
    }
    for {set code 0} {$code < 16} {incr code} {
        set codeRatio($corner,$code) [expr {$gm($code) / $gm($ringCode)}]
    }
}

# LOOP GAIN
# The continuous formula fc = Icp R3eff kappa fref b/(b + 1) / 2 pi, with kappa at the code.
# Without model bench logs it is scaled by 2.1/2.04, so that the architecture's typical point
# (5 uA, R3eff 53 kOhm, kappa 0.5, b = 30) gives its per-period bandwidth of 2.1 MHz. With
# them, each pair takes the ratio of the per-period bandwidth to the formula over the cases
# that chose it.
set r3 4.1e3
set ratio 30.0
set fref 1e8
set defaultScale [expr {2.1 / 2.04}]
# The target sits above the window's geometric centre (2.12 MHz). The integrated jitter at slow
# is mostly the ring's and the v2i's noise, which went as the bandwidth to the -0.53 in two model
# bench runs (10.66 ps at 2.02 MHz, 10.02 ps at 2.27 MHz, N = 29), so it needs about 2.45 MHz there.
set target 2.5

# The noise budget runs at N = 29 alone. Its case is held above the bandwidth where rj_ps
# reaches the limit, with rj_ps going as the bandwidth to -0.37, the flatter slope of two runs
# on the extraction (10.06 ps at 1.881 MHz, 9.59 ps at 2.142 MHz), because it asks for more.
set jitterLimit 10.0
set jitterSlope 0.37

proc bandwidth {vx n kappa {scale 1.0}} {
    global current r3 ratio fref
    set icp [expr {$current * $vx / 0.5}]
    set fc [expr {$icp * $r3 * $n / 2.0 * $kappa * $fref * $ratio / ($ratio + 1) / (2 * acos(-1))}]
    return [expr {$scale * $fc / 1e6}]
}

# Code whose bandwidth is nearest the target, for kappa at the ring bench's code and the code ratios given,
# with the lock point r / (128 kappa) from mid-rail at each code
proc bestCode {r n kappa ratios scale} {
    global target
    set best 0
    set bestError Inf
    for {set code 0} {$code < 16} {incr code} {
        set codeKappa [expr {$kappa * [lindex $ratios $code]}]
        set vx [expr {0.5 - $r / (128.0 * $codeKappa)}]
        if {$vx <= 0.05} {
            continue
        }
        set error [expr {abs(log([bandwidth $vx $n $codeKappa $scale] / $target))}]
        if {$error < $bestError} {
            set best $code
            set bestError $error
        }
    }
    if {$bestError == Inf} {
        return 16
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
# Each corner and N gives the band that the logic's search rule keeps, its 128-cycle
# residual, the lock point and kappa there. A model bench log adds its own band and residual
# for the same corner and N where they differ, because its band deck is the one the logic
# sees in the model.
source [file join [file dirname [info script]] band_rule.tcl]

proc addCase {corner n kept count} {
    global cases fref
    set goal [expr {$n * $fref}]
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
        lockRing $v kappaRing [expr {$slope / $goal}] kappa50 [expr {$slope50 / $f50}]]
}

set cases {}
foreach corner $corners {
    set centres {}
    for {set band 0} {$band < 8} {incr band} {
        lappend centres $freq($corner,$band,50)
    }
    for {set n 24} {$n <= 29} {incr n} {
        if {[catch {band_rule $centres $n $fref} kept]} {
            fail "$corner N = $n: $kept"
        }
        addCase $corner $n [dict get $kept band] [dict get $kept count]
        set ruleBand($corner,$n) [dict get $kept band]
    }
    if {![dict exists $options model_$corner]} {
        continue
    }
    set model [figures [dict get $options model_$corner]]
    for {set n 24} {$n <= 29} {incr n} {
        foreach name [list band_$n residual_$n] {
            if {![dict exists $model $name]} {
                fail "[dict get $options model_$corner]: no $name"
            }
        }
        set band [dict get $model band_$n]
        if {$band != $ruleBand($corner,$n)} {
            addCase $corner $n $band [expr {128 + [dict get $model residual_$n]}]
        }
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
    set log [modelLog [dict get $options model_$corner]]
    set widthFloor($corner,29) [dict get $log floor]
    dict for {n run} [dict get $log runs] {
        dict with run {}
        set modelCase($corner,$n) [list $band $code $width]
        if {$corner in $crossingCorners} {
            continue
        }
        set raw [bandwidth [expr {min($lock, 1 - $lock)}] $n $kappa]
        dict lappend ratios $n,$band [expr {$width / $raw}]
    }
}

# EXTRACTION CASES
# A run on the extraction has no ring bench of its own, so each case carries the lock point
# and kappa of its run back to the ring bench's code by the code ratio of its corner.
foreach place $extractedPlaces {
    set corner [string range $place 0 end-4]
    for {set code 0} {$code < 16} {incr code} {
        set codeRatio($place,$code) $codeRatio($corner,$code)
    }
    set log [modelLog [dict get $options model_$place]]
    set widthFloor($place,29) [dict get $log floor]
    dict for {n run} [dict get $log runs] {
        dict with run {}
        set modelCase($place,$n) [list $band $code $width]
        lappend cases [dict create corner $place n $n band $band count - residual [expr {abs($residual)}] \
            lockRing [expr {0.5 + ($lock - 0.5) * $codeRatio($place,$code)}] \
            kappaRing [expr {$kappa / $codeRatio($place,$code)}]]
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
# v = 0.5 and the ring bench's code over the cases that choose it, scaled by the geometric mean of their
# corners' code ratios, with the lock point at mid-rail. A residual r moves the lock point by
# r / (128 kappa) from mid-rail, which lowers Vx, and the raise counts are where the best
# code climbs by one and by two.
set chosen [dict create]
set chosenCorners [dict create]
set chosenResiduals [dict create]
foreach case $cases {
    if {[dict get $case corner] in $heldPlaces} {
        continue
    }
    dict lappend chosen [dict get $case n],[dict get $case band] [dict get $case kappa50]
    dict lappend chosenCorners [dict get $case n],[dict get $case band] [dict get $case corner]
    dict lappend chosenResiduals [dict get $case n],[dict get $case band] [dict get $case residual]
}
dict for {pair kappas} $chosen {
    lassign [split $pair ,] n band
    set kappa [geometric $kappas]
    set pairRatios {}
    for {set code 0} {$code < 16} {incr code} {
        lappend pairRatios [geometric [lmap corner [dict get $chosenCorners $pair] {set codeRatio($corner,$code)}]]
    }
    set scale $defaultScale
    if {[dict exists $ratios $pair]} {
        set scale [geometric [dict get $ratios $pair]]
    }
    set pairScale($pair) $scale
    set code [bestCode 0 $n $kappa $pairRatios $scale]
    if {$code > 15} {
        fail "pair $pair: no code reaches the lock point"
    }

    # The logic raises the code by two at most, so a case whose residual asks for more sets
    # the base code two below its own best code.
    foreach residual [dict get $chosenResiduals $pair] {
        set best [bestCode $residual $n $kappa $pairRatios $scale]
        if {$best <= 15} {
            set code [expr {max($code, $best - 2)}]
        }
    }
    set raises {}
    foreach climb {1 2} {
        set raise 0
        for {set r 1} {$r < 256} {incr r} {
            if {[bestCode $r $n $kappa $pairRatios $scale] >= $code + $climb} {
                set raise $r
                break
            }
        }
        if {!$raise} {
            set raise 255
        }
        lappend raises $raise
    }
    set table($n,$band) [list $code {*}$raises]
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

# WINDOW AT THE CROSSINGS AND ON THE EXTRACTION
# The table above is aimed from the corners alone. Every case of a cell that a crossing or an
# extraction run picks is predicted at its own code from the model bench's figure at the run's
# code, carried by the formula's ratio. A cell with a case outside the window takes the base
# code and raise counts that keep every case inside and its corner cases nearest the target.
# Ties, and cells without a corner case, go to the codes nearest those of the runs, because the
# ratio is rough across several codes (the bandwidth climbs faster than the loop gain as the
# margin falls). The noise budget's case is held above its jitter floor as well.
set floor 1.6
set ceiling 2.9

proc caseCode {entry residual} {
    lassign $entry code raise1 raise2
    return [expr {min($code + ($residual >= $raise1) + ($residual >= $raise2), 15)}]
}

proc formula {case code} {
    global codeRatio
    dict with case {}
    set lock [expr {0.5 + ($lockRing - 0.5) / $codeRatio($corner,$code)}]
    set kappa [expr {$kappaRing * $codeRatio($corner,$code)}]
    return [bandwidth [expr {min($lock, 1 - $lock)}] $n $kappa]
}

proc predicted {case code} {
    global modelCase pairScale
    dict with case {}
    if {[info exists modelCase($corner,$n)]} {
        lassign $modelCase($corner,$n) modelBand modelCode width
        if {$modelBand == $band} {
            return [expr {$width * [formula $case $code] / [formula $case $modelCode]}]
        }
    }
    return [expr {[formula $case $code] * $pairScale($n,$band)}]
}

# Worst distance outside the window, worst distance from the target over the corner cases,
# then the codes' distance from those of the model runs
proc windowScore {entry pairCases} {
    global floor ceiling target heldPlaces modelCase widthFloor
    set outside 0.0
    set aim 0.0
    set moved 0
    foreach case $pairCases {
        set code [caseCode $entry [dict get $case residual]]
        set width [predicted $case $code]
        set key [dict get $case corner],[dict get $case n]
        set lowest $floor
        if {[info exists modelCase($key)] && [lindex $modelCase($key) 0] == [dict get $case band]} {
            incr moved [expr {abs($code - [lindex $modelCase($key) 1])}]
            if {[info exists widthFloor($key)] && $widthFloor($key) ne ""} {
                set lowest [expr {max($lowest, $widthFloor($key))}]
            }
        }
        if {$width <= 0} {
            # no lock point at this code
            set outside 1e9
            continue
        }
        set outside [expr {max($outside, log($lowest / $width), log($width / $ceiling))}]
        if {[dict get $case corner] ni $heldPlaces} {
            set aim [expr {max($aim, abs(log($width / $target)))}]
        }
    }
    return [list [expr {max($outside, 0.0)}] $aim $moved]
}

set heldPairs {}
foreach case $cases {
    if {[dict get $case corner] in $heldPlaces} {
        lappend heldPairs [dict get $case n],[dict get $case band]
    }
}
foreach pair [lsort -unique $heldPairs] {
    lassign [split $pair ,] n band
    set pairCases {}
    foreach case $cases {
        if {[dict get $case n] == $n && [dict get $case band] == $band} {
            lappend pairCases $case
        }
    }
    if {![info exists pairScale($pair)]} {
        set pairScale($pair) $defaultScale
    }
    if {[lindex [windowScore $table($pair) $pairCases] 0] == 0} {
        continue
    }

    # Ties go to the raise counts nearest the cell's own.
    lassign $table($pair) -> oldRaise1 oldRaise2
    set thresholds [list 255 $oldRaise1 $oldRaise2]
    foreach case $pairCases {
        lappend thresholds [dict get $case residual] [expr {[dict get $case residual] + 1}]
    }
    set thresholds [lsort -integer -unique [lmap value $thresholds {expr {max($value, 1)}}]]
    set best ""
    for {set code 15} {$code >= 0} {incr code -1} {
        foreach raise1 $thresholds {
            foreach raise2 $thresholds {
                if {$raise2 < $raise1} {
                    continue
                }
                set entry [list $code $raise1 $raise2]
                set score [concat [windowScore $entry $pairCases] \
                    [expr {abs($raise1 - $oldRaise1) + abs($raise2 - $oldRaise2)}]]
                set better 0
                if {$best ne ""} {
                    foreach value $score bestValue $bestScore {
                        if {$value < $bestValue - 1e-9} {
                            set better 1
                            break
                        }
                        if {$value > $bestValue + 1e-9} {
                            break
                        }
                    }
                }
                if {$best eq "" || $better} {
                    set best $entry
                    set bestScore $score
                }
            }
        }
    }
    puts [format "window: pair %-5s %s -> %s, outside %.3f, aim %.3f, codes moved %d" $pair $table($pair) \
        $best {*}[lrange $bestScore 0 2]]
    set table($pair) $best
}

# OUTPUT
set handle [open [dict get $options out] w]
if {[llength $modelCorners]} {
    set method "the continuous loop-gain formula scaled pair by pair to the per-period model bench ([join $modelCorners {, }])"
} else {
    set method "the continuous loop-gain formula calibrated to the architecture's per-period figures (first fill)"
}
if {[llength $extractedPlaces]} {
    append method ", held in the window on the extraction by the model bench ([join [lmap place $extractedPlaces {string range $place 0 end-4}] {, }])"
}
puts $handle "# generated by tools/gain_table.tcl from the ring bench and the v2i bench ([join $corners {, }]) and the lpf bench (typical) by $method; do not edit"
puts $handle "n,band,gain,raise1,raise2"
for {set n 24} {$n <= 29} {incr n} {
    for {set band 0} {$band < 8} {incr band} {
        lassign $table($n,$band) code raise1 raise2
        puts $handle "$n,$band,$code,$raise1,$raise2"
    }
}
close $handle

# SUMMARY
# The lock point and kappa at the chosen code follow from those at the ring bench's code by
# the code ratio.
puts [format "%-12s %3s %5s %6s %9s %6s %6s %5s %9s" corner N band count residual lock kappa code bw_mhz]
foreach case $cases {
    dict with case {
        lassign $table($n,$band) code raise1 raise2
        set code [expr {min($code + ($residual >= $raise1) + ($residual >= $raise2), 15)}]
        set lock [expr {0.5 + ($lockRing - 0.5) / $codeRatio($corner,$code)}]
        set kappa [expr {$kappaRing * $codeRatio($corner,$code)}]
        set vx [expr {min($lock, 1 - $lock)}]
        puts [format "%-12s %3d %5d %6s %9d %6.3f %6.3f %5d %9.2f" $corner $n $band $count \
            $residual $lock $kappa $code [predicted $case $code]]
    }
}
dict for {pair kappas} $chosen {
    set spread [expr {[tcl::mathfunc::max {*}$kappas] / [tcl::mathfunc::min {*}$kappas]}]
    puts [format "pair %-5s cases %d kappa spread %.3f" $pair [llength $kappas] $spread]
}
