#!/usr/bin/env tclsh

source [file join [file dirname [info script]] model_common.tcl]

# The bench sits on one core beside the others unless MODEL_JOBS says otherwise.
if {![info exists env(MODEL_JOBS)] || $env(MODEL_JOBS) eq ""} {
    set jobLimit 1
}

# GAIN TABLE
source [file join $root tools gain_table_read.tcl]
source [file join $root tools band_rule.tcl]
set table [gain_table_read $tableFile 1]

# TEMPERATURE ENDS
# Every deck runs on the corner's own models and supplies, with .temp replaced by the end's.
set ends {cold hot}
set endTemperature [dict create cold -40 hot 125]
set otherEnd [dict create cold hot hot cold]
set headerText [read_file $header]
if {[regexp -all -line {^\.temp\s} $headerText] != 1} {
    fail "$header does not hold exactly one .temp line"
}
foreach end $ends {
    regsub -line {^\.temp\s.*$} $headerText ".temp [dict get $endTemperature $end]" text
    write_file header_$end.spice $text
    set endHeader($end) [file normalize header_$end.spice]
}

proc submit_at {end name deck parameters after {replace {}}} {
    global header endHeader
    set header $endHeader($end)
    submit $name $deck $parameters $after $replace
}

# BLOCK DECKS
# The bands, divider and window decks of both ends need nothing from the others.
set bandNames {}
for {set band 0} {$band < 8} {incr band} {
    lappend bandNames f_b${band}_ghz
}
set timingNames {div_period_ns mo2_start_ns mo2_width_ns mo3_start_ns mo3_width_ns
    mo4_start_ns mo4_width_ns r2on_start_ns r2on_width_ns r3on_start_ns r3on_width_ns}
foreach end $ends {
    submit_at $end bands_$end model_bands.sp {} {}
}
# At slow and -40 C the trapezoidal start from zero stops on a time step in a CML latch of
# the divider, so the divider decks at the ends integrate by gear.
foreach end $ends {
    foreach n {24 29} {
        lassign [bits [expr {$n - 16}] 4] b3 b2 b1 b0
        submit_at $end divider${n}_$end model_divider.sp \
            [dict create fvco [expr {$n * $fref}] pbit3 $b3 pbit2 $b2 pbit1 $b1 pbit0 $b0] {} \
            {{option method=trap} {option method=gear}}
    }
    submit_at $end window_$end model_window.sp {} {}
}

# CALIBRATION
# At the calibration end the logic's search keeps a band and residual for each N, and the
# table gives the code. Both stay while the loop runs at the other end.
foreach end $ends {
    set values [collect bands_$end $bandNames]
    set centres($end) [lmap name $bandNames {expr {[dict get $values $name] * 1e9}}]
}
set cases [dict create]
foreach end $ends {
    foreach n $moduli {
        set kept [band_rule $centres($end) $n $fref]
        if {[dict get $kept residual] > 16} {
            fail "calibrated $end, N = $n: the search keeps band [dict get $kept band] with a residual of [dict get $kept residual], beyond the logic's reach"
        }
        set band [dict get $kept band]
        set code [gain_table_code $table $n $band [dict get $kept residual]]
        dict set cases $end,$n [dict create end $end n $n band $band residual [dict get $kept residual] \
            code $code ring ${band}_$code]
    }
}

# RING AT THE OTHER END
foreach end $ends {
    set other [dict get $otherEnd $end]
    foreach key [lsort -unique [lmap n $moduli {dict get $cases $end,$n ring}]] {
        lassign [split $key _] band code
        submit_at $other ring_${other}_$key model_temp_ring.sp [dict create band $band gain $code] \
            [list bands_$end bands_$other]
    }
}
dict for {id case} $cases {
    set other [dict get $otherEnd [dict get $case end]]
    set key [dict get $case ring]
    set n [dict get $case n]
    set band [dict get $case band]
    if {![info exists tune($other,$key)]} {
        set values [collect ring_${other}_$key {f_v30_ghz f_v70_ghz}]
        set tune($other,$key) [list [expr {[dict get $values f_v30_ghz] * 1e9}] \
            [lindex $centres($other) $band] [expr {[dict get $values f_v70_ghz] * 1e9}]]
    }
    set goal [expr {$n * $fref}]
    set found [lock_point $tune($other,$key) $goal]

    # A band that cannot reach N x fref within 0.05 to 0.95 is held at the rail it runs to.
    if {![llength $found]} {
        lassign [tuning_curve $tune($other,$key) 0.95] fTop
        dict set case lock [expr {$fTop < $goal ? 1.0 : 0.0}]
        dict set case reached 0
    } else {
        lassign $found v kappa
        dict set case lock $v
        dict set case kappa $kappa
        dict set case reached 1
    }
    dict set cases $id $case
}

# DIVIDER TIMING AT BOTH ENDS
foreach end $ends {
    foreach n {24 29} {
        set timing($end,$n) [collect divider${n}_$end $timingNames]
        if {abs([dict get $timing($end,$n) div_period_ns] - 10) > 0.01} {
            fail "divider at N = $n, $end, gives a DIV period of [dict get $timing($end,$n) div_period_ns] ns"
        }
    }
    foreach n {25 26 27 28} {
        set timing($end,$n) [divider_timing $timing($end,24) $timing($end,29) $n $timingNames]
    }
}

# FILTER AT THE OTHER END
dict for {id case} $cases {
    if {![dict get $case reached]} {
        continue
    }
    set end [dict get $case end]
    set other [dict get $otherEnd $end]
    set n [dict get $case n]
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
        dict set parameters ${stage}s [expr {[dict get $timing($other,$n) ${stage}_start_ns] * 1e-9}]
        dict set parameters ${stage}w [expr {[dict get $timing($other,$n) ${stage}_width_ns] * 1e-9}]
    }
    set dividers [expr {$n == 24 || $n == 29 ? [list divider${n}_$other] : [list divider24_$other divider29_$other]}]
    submit_at $other filter_$end$n model_filter.sp $parameters [list ring_${other}_[dict get $case ring] {*}$dividers] \
        [list filter.data filter_$end$n.data]
}
foreach end $ends {
    set window($end) [collect window_$end {wide_lag_ns wide_lead_ns}]
}

# FIGURES
# The lock skew from the filter fit is set against the window search at the same end: a
# lag beyond wide_lag_ns or a lead beyond wide_lead_ns sets WIDE at the shortest WIN code.
set wideFails 0
set unreached 0
set lockValues {}
set widths {}
set margins {}
set windowMargins {}
dict for {id case} $cases {
    set end [dict get $case end]
    set other [dict get $otherEnd $end]
    set n [dict get $case n]
    lappend lockValues [dict get $case lock]
    if {![dict get $case reached]} {
        incr unreached
        incr wideFails
        continue
    }
    collect filter_$end$n {filter_done}
    set rows [read_waves filter_$end$n.data 7]
    set filter [filter_fit $n $rows [expr {[dict get $timing($other,$n) r3on_width_ns] * 1e-9}]]
    set result [loop_figures $filter [dict get $case lock] [dict get $case kappa]]
    if {![dict size $result]} {
        fail "calibrated $end, N = $n: no bandwidth or crossover below 50 MHz"
    }
    set skew [expr {[dict get $filter lockSkew] * 1e9}]
    if {$skew >= 0} {
        set windowMargin [expr {[dict get $window($other) wide_lag_ns] - $skew}]
    } else {
        set windowMargin [expr {[dict get $window($other) wide_lead_ns] + $skew}]
    }
    if {$windowMargin <= 0} {
        incr wideFails
    }
    lappend widths [expr {[dict get $result bw] / 1e6}]
    lappend margins [dict get $result margin]
    lappend windowMargins $windowMargin
    dict set case skew $skew
    dict set case windowMargin $windowMargin
    dict set case bw [expr {[dict get $result bw] / 1e6}]
    dict set case pm [dict get $result margin]
    dict set cases $id $case
}

dict for {id case} $cases {
    dict with case {
        set tag ${end}cal_$n
        puts "band_$tag = $band"
        puts "residual_$tag = $residual"
        puts "code_$tag = $code"
        puts [format "lock_v_%s = %.4f" $tag $lock]
        if {$reached} {
            puts [format "kappa_%s = %.4f" $tag $kappa]
            puts [format "lock_skew_ns_%s = %.4f" $tag $skew]
            puts [format "window_margin_ps_%s = %.1f" $tag [expr {$windowMargin * 1e3}]]
            puts [format "bw_mhz_%s = %.4f" $tag $bw]
            puts [format "pm_deg_%s = %.3f" $tag $pm]
        }
    }
}
foreach end $ends {
    puts [format "wide_lag_ns_%s = %.4f" $end [dict get $window($end) wide_lag_ns]]
    puts [format "wide_lead_ns_%s = %.4f" $end [dict get $window($end) wide_lead_ns]]
}
puts "temp_unreached = $unreached"
puts "temp_wide_fails = $wideFails"
puts [format "temp_lock_v_min = %.4f" [tcl::mathfunc::min {*}$lockValues]]
puts [format "temp_lock_v_max = %.4f" [tcl::mathfunc::max {*}$lockValues]]
if {[llength $widths]} {
    puts [format "temp_window_margin_ps = %.1f" [expr {[tcl::mathfunc::min {*}$windowMargins] * 1e3}]]
    puts [format "temp_bw_min_mhz = %.4f" [tcl::mathfunc::min {*}$widths]]
    puts [format "temp_bw_max_mhz = %.4f" [tcl::mathfunc::max {*}$widths]]
    puts [format "temp_pm_min_deg = %.3f" [tcl::mathfunc::min {*}$margins]]
}

# CPU
cpu_report temp
