namespace eval settle {
    variable modelNames {f0 v0 kv k2 c0 n divrise divwidth mo2start mo2width mo3start mo3width
        mo4start mo4width tau divtau ckphase ckamplitude cksharpness ckcommon rout}
}

# WAVEFORMS

# Reads an ngspice wrdata file with or without its wr_vecnames header, as time and value
# pairs or with wr_singlescale. Returns the time list followed by one list per vector.
proc settle::read_data {path vectors} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match -nocase time* $line]} {
            continue
        }
        lappend rows [regexp -all -inline {\S+} $line]
    }
    if {[llength $rows] < 10} {
        error "$path holds [llength $rows] rows"
    }
    set width [llength [lindex $rows 0]]
    if {$width == 2 * $vectors} {
        set paired 1
    } elseif {$width == $vectors + 1} {
        set paired 0
    } else {
        error "$path has $width columns, not $vectors vectors"
    }
    set columns [lrepeat [expr {$vectors + 1}] {}]
    set time {}
    set previous -Inf
    foreach row $rows {
        if {[llength $row] != $width} {
            error "$path has a ragged row"
        }
        set t [lindex $row 0]
        if {![string is double -strict $t]} {
            error "$path has a row that is not numbers"
        }
        # ngspice repeats a time point at a breakpoint
        if {$t <= $previous} {
            continue
        }
        set previous $t
        lappend time $t
        for {set k 0} {$k < $vectors} {incr k} {
            lappend vector$k [lindex $row [expr {$paired ? 2 * $k + 1 : $k + 1}]]
        }
    }
    set result [list $time]
    for {set k 0} {$k < $vectors} {incr k} {
        lappend result [set vector$k]
    }
    return $result
}

# Times at which a sampled signal crosses a level, linearly interpolated
proc settle::crossings {time values level direction} {
    set found {}
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        if {($direction eq "rise" && $v0 < $level && $v >= $level)
                || ($direction eq "fall" && $v0 > $level && $v <= $level)} {
            lappend found [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
        }
        set t0 $t
        set v0 $v
    }
    return $found
}

proc settle::first_after {times limit} {
    foreach t $times {
        if {$t > $limit} {
            return $t
        }
    }
    error "no edge after [format %.4g $limit] s"
}

proc settle::last_before {times limit} {
    set found {}
    foreach t $times {
        if {$t >= $limit} {
            break
        }
        set found $t
    }
    if {$found eq ""} {
        error "no edge before [format %.4g $limit] s"
    }
    return $found
}

# VCO phase in cycles at time t, counted in output rising crossings from the one at index origin
proc settle::phase {clockEdges origin t} {
    set last [expr {[llength $clockEdges] - 2}]
    for {set k 0} {$k <= $last} {incr k} {
        set a [lindex $clockEdges $k]
        set b [lindex $clockEdges [expr {$k + 1}]]
        if {$t < $b || $k == $last} {
            return [expr {$k - $origin + ($t - $a) / ($b - $a)}]
        }
    }
    error "too few output edges"
}

# FIT

# Tuning law from the search points {vtune frequency_hz}, where the frequency is that of the
# output clock. The last point is the run of the data file and sets v0 and f0 exactly, and
# the others give the slope and, where they spread far enough, the curvature.
proc settle::tuning {points} {
    if {[llength $points] < 2} {
        error "the tuning fit needs two search points or more"
    }
    lassign [lindex $points end] v0 f0
    set others {}
    foreach point [lrange $points 0 end-1] {
        lassign $point v f
        if {abs($v - $v0) > 1e-4} {
            lappend others [list [expr {$v - $v0}] [expr {$f - $f0}]]
        }
    }
    if {[llength $others] == 0} {
        error "every search point sits at [format %.4f $v0] V"
    }

    # LEAST SQUARES
    set s11 0.0; set s12 0.0; set s22 0.0; set b1 0.0; set b2 0.0
    foreach point $others {
        lassign $point x y
        set s11 [expr {$s11 + $x * $x}]
        set s12 [expr {$s12 + $x ** 3}]
        set s22 [expr {$s22 + $x ** 4}]
        set b1 [expr {$b1 + $x * $y}]
        set b2 [expr {$b2 + $x * $x * $y}]
    }
    set determinant [expr {$s11 * $s22 - $s12 * $s12}]

    # The curvature is kept only where two points stand at least 5 mV apart on the voltage
    # axis, because nearly equal points would turn measurement noise into a large k2.
    set spread 0.0
    foreach p $others {
        foreach q $others {
            set spread [expr {max($spread, abs([lindex $p 0] - [lindex $q 0]))}]
        }
    }
    if {[llength $others] >= 2 && $spread > 5e-3 && $determinant > 1e-12 * $s11 * $s22} {
        set kv [expr {($b1 * $s22 - $b2 * $s12) / $determinant}]
        set k2 [expr {($s11 * $b2 - $s12 * $b1) / $determinant}]
    } else {
        set kv [expr {$b1 / $s11}]
        set k2 0.0
    }
    return [dict create v0 $v0 f0 $f0 kv $kv k2 $k2]
}

# Fits the model to the search points and to the wrdata file of the last search run, which
# holds v(ckip)-v(ckin), v(div), v(mo2), v(mo3), v(mo4). Phases are in VCO cycles with the
# rising output crossings at whole cycles, counted within one DIV period from the first DIV
# rise after the start-up time.
proc settle::fit {points data {startup 15e-9}} {
    set model [tuning $points]
    lassign [read_data $data 5] time clock div mo2 mo3 mo4

    # OUTPUT CLOCK
    set clockEdges [crossings $time $clock 0.0 rise]
    set high 0.0
    set low 0.0
    foreach t $time v $clock {
        if {$t > $startup} {
            set high [expr {max($high, $v)}]
            set low [expr {min($low, $v)}]
        }
    }
    set amplitude [expr {($high - $low) / 2}]

    # DIVIDER PERIOD
    set divHigh [tcl::mathfunc::max {*}$div]
    set divLow [tcl::mathfunc::min {*}$div]
    set threshold [expr {($divHigh + $divLow) / 2}]
    set divRises [crossings $time $div $threshold rise]
    set anchor [first_after $divRises $startup]
    set next [first_after $divRises $anchor]
    set origin [lsearch -exact $clockEdges [last_before $clockEdges $anchor]]
    set cycles [expr {[phase $clockEdges $origin $next] - [phase $clockEdges $origin $anchor]}]
    set n [expr {round($cycles)}]
    if {abs($cycles - $n) > 0.2} {
        error "DIV period of [format %.3f $cycles] output cycles is not a whole number"
    }
    dict set model n $n
    dict set model divtime $anchor
    set divRise [phase $clockEdges $origin $anchor]
    dict set model divrise $divRise
    dict set model divwidth [expr {[phase $clockEdges $origin [first_after \
        [crossings $time $div $threshold fall] $anchor]] - $divRise}]

    # MODULUS PULSES
    foreach name {mo2 mo3 mo4} {
        set values [set $name]
        set rise [first_after [crossings $time $values $threshold rise] $anchor]
        set fall [first_after [crossings $time $values $threshold fall] $rise]
        set start [phase $clockEdges $origin $rise]
        dict set model ${name}start [expr {fmod($start, $n)}]
        dict set model ${name}width [expr {[phase $clockEdges $origin $fall] - $start}]
    }

    # EDGE TIME
    # The 10 to 90% time of the modulus pulses' edges, in cycles, over 2 atanh(0.8) = ln 9
    set cycle [expr {([lindex $clockEdges [expr {$origin + $n}]] - [lindex $clockEdges $origin]) / $n}]
    set lower [expr {$divLow + 0.1 * ($divHigh - $divLow)}]
    set upper [expr {$divLow + 0.9 * ($divHigh - $divLow)}]
    set durations {}
    foreach values [list $mo2 $mo3 $mo4] {
        foreach {direction first second} {rise lower upper fall upper lower} {
            set middles [crossings $time $values $threshold $direction]
            set starts [crossings $time $values [set $first] $direction]
            set ends [crossings $time $values [set $second] $direction]
            foreach middle $middles {
                if {$middle < $anchor || $middle > $next} {
                    continue
                }
                set duration [expr {[first_after $ends $middle] - [last_before $starts $middle]}]
                lappend durations [expr {$duration / $cycle}]
            }
        }
    }
    set durations [lsort -real $durations]
    set median [lindex $durations [expr {[llength $durations] / 2}]]
    dict set model tau [expr {$median / log(9.0)}]

    # DIV rises through the pin load several times slower than the modulus pulses, and slower
    # above mid-level than below. The PFD flop's delay follows the upper half, so the model's
    # DIV edge takes the time from mid-level to 90% of the rise, over atanh(0.8) = ln 9 / 2.
    set upperHalf [expr {[first_after [crossings $time $div $upper rise] $anchor] - $anchor}]
    dict set model divtau [expr {2 * $upperHalf / $cycle / log(9.0)}]

    # CLOCK SHAPE
    # The slope at the crossing over the amplitude sets the sharpness g of
    # tanh(g sin(2 pi c)) / tanh(g), which has the slope 2 pi g / tanh(g).
    set slopes {}
    set previousT [lindex $time 0]
    set previousV [lindex $clock 0]
    foreach t [lrange $time 1 end] v [lrange $clock 1 end] {
        if {$previousT >= $anchor && $t <= $next && $previousV < 0 && $v >= 0} {
            lappend slopes [expr {($v - $previousV) / ($t - $previousT) * $cycle}]
        }
        set previousT $t
        set previousV $v
    }
    set ratio [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes] / $amplitude / (2 * acos(-1))}]
    set sharpness 0.05
    if {$ratio > 1.0005} {
        set lowG 0.0
        set highG 20.0
        for {set step 0} {$step < 60} {incr step} {
            set g [expr {($lowG + $highG) / 2}]
            if {$g / tanh($g) < $ratio} {
                set lowG $g
            } else {
                set highG $g
            }
        }
        set sharpness $g
    }
    dict set model ckphase 0.0
    dict set model ckamplitude $amplitude
    dict set model cksharpness $sharpness
    return $model
}

# DECK

# Output clock frequency of the fitted model at a tuning voltage
proc settle::frequency {model vtune} {
    set dv [expr {$vtune - [dict get $model v0]}]
    return [expr {[dict get $model f0] + [dict get $model kv] * $dv + [dict get $model k2] * $dv * $dv}]
}

proc settle::model_card {name model} {
    variable modelNames
    set card ".model $name vcodiv"
    foreach key $modelNames {
        if {[dict exists $model $key]} {
            set value [dict get $model $key]
            if {$key ne "n"} {
                set value [format %.10g $value]
            }
            append card " $key=$value"
        }
    }
    return $card
}

# Parameters of a settling run (benches/loop_settle.sp) as .param and .csparam lines with
# the model card. The options are a dict:
#   model              dict from settle::fit
#   modulus, gain, vdd, vcc
#   ic                 start voltages {vtune V n1 V c3 V}
#   itune              ring input voltage of the open-loop run, held by a DC source
#   refedge, period    first rising mid-level crossing of the REF source, and its period
#   enable             time at which the PFD is enabled
#   divedge            time of the first DIV rise that the model must give
#   stop, maxstep      end of the run and its largest step
#   early, probe       times of the filter voltages six periods and one period before the end
proc settle::parameters {options} {
    foreach key {model modulus gain vdd vcc ic itune refedge period enable divedge stop maxstep early probe} {
        if {![dict exists $options $key]} {
            error "settle::parameters needs the option $key"
        }
        set $key [dict get $options $key]
    }

    # MODEL PHASE AT T = 0
    # The model is started so that its DIV rises at divedge while VTUNE sits at its .ic value.
    if {[dict get $model n] != $modulus} {
        error "the model was fitted at N = [dict get $model n], not $modulus"
    }
    set start [frequency $model [dict get $ic vtune]]
    set c0 [expr {fmod([dict get $model divrise] - $start * $divedge, $modulus)}]
    if {$c0 < 0} {
        set c0 [expr {$c0 + $modulus}]
    }
    dict set model c0 $c0
    dict set model ckcommon [expr {[dict get $options vcc] - [dict get $model ckamplitude] / 2}]

    set text "[model_card vcodiv_fit $model]\n"
    append text [format ".param gain=%d itune=%.9g refedge=%.12g period=%.12g enable=%.12g\n" \
        $gain $itune $refedge $period $enable]
    append text [format ".param vtune=%.9g n1=%.9g c3=%.9g\n" [dict get $ic vtune] [dict get $ic n1] [dict get $ic c3]]
    append text [format ".csparam tstep=%.6g tstop=%.12g tmax=%.6g early=%.12g probe=%.12g\n" \
        [expr {$maxstep * 10}] $stop $maxstep $early $probe]
    append text [format ".csparam half=%.6g refwatch=%.12g\n" [expr {$vdd / 2}] [expr {$refedge - $period / 4}]]
    return $text
}
