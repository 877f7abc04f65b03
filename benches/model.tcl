#!/usr/bin/env tclsh

source [file join [file dirname [info script]] model_common.tcl]

# GAIN TABLE
source [file join $root tools gain_table_read.tcl]
set table [gain_table_read $tableFile 1]

# RING
# Every band at v = 0.5 gives the band that the logic's search keeps for each N and its
# 128-cycle residual, and the gain table gives the code. Each kept band is then run with
# the v2i at that code at v = 0.3 and 0.7 and at VCC +-5%.
set bandNames {}
for {set band 0} {$band < 8} {incr band} {
    lappend bandNames f_b${band}_ghz
}
submit bands model_bands.sp {} {}

# The divider decks need nothing from the others, so they are queued at once.
set timingNames {div_period_ns mo2_start_ns mo2_width_ns mo3_start_ns mo3_width_ns
    mo4_start_ns mo4_width_ns r2on_start_ns r2on_width_ns r3on_start_ns r3on_width_ns}
foreach n {24 29} {
    lassign [bits [expr {$n - 16}] 4] b3 b2 b1 b0
    submit divider$n model_divider.sp \
        [dict create fvco [expr {$n * $fref}] pbit3 $b3 pbit2 $b2 pbit1 $b1 pbit0 $b0] {}
}

# The lock run takes its window W from the PFD at this corner.
submit window model_window.sp {} {}

set centres [collect bands $bandNames]
source [file join $root tools band_rule.tcl]
set frequencies [lmap name $bandNames {expr {[dict get $centres $name] * 1e9}}]
foreach n $moduli {
    set kept [band_rule $frequencies $n $fref]
    if {[dict get $kept residual] > 16} {
        fail "N = $n: the search keeps band [dict get $kept band] with a residual of [dict get $kept residual], beyond the logic's reach"
    }
    set case [dict filter $kept key band count residual]
    dict set case code [gain_table_code $table $n [dict get $case band] [dict get $case residual]]
    dict set case ring [dict get $case band]_[dict get $case code]
    dict set cases $n $case
}

# Each ring deck serves one band and code, named by both as ringBAND_CODE.
set ringKeys [lsort -unique [lmap n $moduli {dict get $cases $n ring}]]
set ringBands [lsort -unique -integer [lmap n $moduli {dict get $cases $n band}]]
foreach key $ringKeys {
    lassign [split $key _] band code
    submit ring$key model_ring.sp [dict create band $band gain $code] {bands}
}
foreach key $ringKeys {
    lassign [split $key _] band code
    set values [collect ring$key {f_v30_ghz f_v70_ghz f_hi_ghz f_lo_ghz}]
    set f30 [expr {[dict get $values f_v30_ghz] * 1e9}]
    set f50 [expr {[dict get $centres f_b${band}_ghz] * 1e9}]
    set f70 [expr {[dict get $values f_v70_ghz] * 1e9}]
    if {!($f30 < $f50 && $f50 < $f70)} {
        fail "band $band at code $code does not tune upwards: $f30 $f50 $f70 Hz"
    }
    set tune($key) [list $f30 $f50 $f70]
    # The code does not move the ring at v = 0.5, so each band keeps one supply figure.
    if {![info exists supply($band)]} {
        set supply($band) [expr {([dict get $values f_hi_ghz] - [dict get $values f_lo_ghz]) * 1e9 / $f50 / (0.1 * $vcc)}]
    }
}

# Quadratic through v = 0.3, 0.5 and 0.7 of one band and code, and its slope
proc tuning {key v} {
    global tune
    lassign $tune($key) f30 f50 f70
    set slope [expr {($f70 - $f30) / 0.4}]
    set curve [expr {($f70 - 2 * $f50 + $f30) / 0.04}]
    set dv [expr {$v - 0.5}]
    return [list [expr {$f50 + $slope * $dv + $curve * $dv * $dv / 2}] [expr {$slope + $curve * $dv}]]
}

foreach n $moduli {
    set case [dict get $cases $n]
    set key [dict get $case ring]
    set goal [expr {$n * $fref}]
    set v 0.5
    for {set step 0} {$step < 30} {incr step} {
        lassign [tuning $key $v] f slope
        set v [expr {$v - ($f - $goal) / $slope}]
    }
    lassign [tuning $key $v] f slope
    if {abs($f - $goal) > 1e3 || $v < 0.05 || $v > 0.95} {
        fail "N = $n: no lock point in band [dict get $case band] at code [dict get $case code]"
    }
    dict set case lock $v
    dict set case kappa [expr {$slope / $goal}]
    dict set cases $n $case
}

# DIVIDER TIMING
# The divider, clocked at the lock frequency, gives the stage pulses that the pulse
# generator turns into P2 and P3, all against DIV. It runs at N = 24 and 29, and the
# moduli between take the straight line through both in VCO periods.
foreach n {24 29} {
    set timing($n) [collect divider$n $timingNames]
    if {abs([dict get $timing($n) div_period_ns] - 10) > 0.01} {
        fail "divider at N = $n gives a DIV period of [dict get $timing($n) div_period_ns] ns"
    }
}
foreach n {25 26 27 28} {
    dict set timing($n) div_period_ns 10.0
    set share [expr {($n - 24) / 5.0}]
    foreach name [lrange $timingNames 1 end] {
        set low [expr {[dict get $timing(24) $name] * 24}]
        set high [expr {[dict get $timing(29) $name] * 29}]
        dict set timing($n) $name [expr {($low + $share * ($high - $low)) / $n}]
    }
}

# FILTER
# Per N, the PFD, pulse generator and filter run nine periods from the lock point with the
# table's code. DIV is offset by 0, +d and -d in turn, so the PFD kicks node 1 both ways,
# and every transfer is fitted over the eight periods after the first as a slope and an
# offset (the offset holds the charge injection).
# LOCK TIME
# The lock run of each N is queued as soon as its filter is fitted.
source [file join $root benches model_lock.tcl]

foreach n $moduli {
    set case [dict get $cases $n]
    set parameters [dict create vlock [dict get $case lock]]
    foreach bit {3 2 1 0} level [bits [dict get $case code] 4] {
        dict set parameters gbit$bit $level
    }
    set k 0
    foreach offset $offsets {
        dict set parameters e$k [expr {$offset * $kick}]
        incr k
    }
    foreach stage {mo2 mo3 mo4} {
        dict set parameters ${stage}s [expr {[dict get $timing($n) ${stage}_start_ns] * 1e-9}]
        dict set parameters ${stage}w [expr {[dict get $timing($n) ${stage}_width_ns] * 1e-9}]
    }
    set dividers [expr {$n == 24 || $n == 29 ? [list divider$n] : {divider24 divider29}}]
    submit filter$n model_filter.sp $parameters [list ring[dict get $case ring] {*}$dividers] \
        [list filter.data filter$n.data]
}
foreach n $moduli {
    set case [dict get $cases $n]
    collect filter$n {filter_done}
    set rows [read_waves filter$n.data 7]
    dict set case filter [filter_fit $n $rows [expr {[dict get $timing($n) r3on_width_ns] * 1e-9}]]
    dict set cases $n $case
    lock_submit $n
}
lock_report

# FIGURES
set ripple 0.02
set rippleFrequency 1e6
set figures {}
foreach n $moduli {
    set case [dict get $cases $n]
    set result [loop_figures [dict get $case filter] [dict get $case lock] [dict get $case kappa] $rippleFrequency]
    if {![dict size $result]} {
        fail "N = $n: no bandwidth or crossover below 50 MHz"
    }
    dict with result {}
    set dj [expr {2 * $disturbance * abs($supply([dict get $case band])) * $ripple}]

    lappend figures [list $n $bw $margin $dj $crossover]
    dict set cases $n model $model
}

foreach item $figures {
    lassign $item n bw margin dj crossover
    set case [dict get $cases $n]
    set filter [dict get $case filter]
    puts "band_$n = [dict get $case band]"
    puts "residual_$n = [dict get $case residual]"
    puts "code_$n = [dict get $case code]"
    puts [format "lock_v_%d = %.4f" $n [dict get $case lock]]
    puts [format "kappa_%d = %.4f" $n [dict get $case kappa]]
    puts [format "pfd_gain_mv_per_ns_%d = %.3f" $n [expr {[dict get [dict get $case model] gain] * 1e-6}]]
    puts [format "overlap_ns_%d = %.4f" $n [expr {[dict get $filter tr] * 1e9}]]
    puts [format "lock_skew_ns_%d = %.4f" $n [expr {[dict get $filter lockSkew] * 1e9}]]
    puts [format "p2_share_%d = %.4f" $n [dict get $filter a22]]
    puts [format "p3_share_%d = %.4f" $n [dict get $filter a32]]
    puts [format "p3_width_ns_%d = %.4f" $n [expr {[dict get $filter p3Width] * 1e9}]]
    puts [format "crossover_mhz_%d = %.4f" $n [expr {$crossover / 1e6}]]
}
foreach item $figures {
    puts [format "bw_mhz = %.4f" [expr {[lindex $item 1] / 1e6}]]
}
foreach item $figures {
    puts [format "pm_deg = %.3f" [lindex $item 2]]
}
foreach item $figures {
    puts [format "supply_dj_ps = %.3f" [expr {[lindex $item 3] * 1e12}]]
}
foreach band $ringBands {
    puts [format "vcc_sens_pct_per_v_b%d = %.4f" $band [expr {$supply($band) * 100}]]
}

# NOISE BUDGET
# The random-jitter row holds at the slow corner alone, so the budget runs there. Its decks
# start from the N = 29 case.
if {$corner eq "slow" || [info exists env(BUDGET_PLOT)]} {
    set syncAfter {filter29}
    source [file join $root benches budget.tcl]
}

# CPU
cpu_report model
