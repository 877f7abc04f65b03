# LOCK FROM ENABLE
# Sourced by benches/model.tcl once the ring and divider decks of the corner are in. Each N
# runs ctrl through d_cosim around the fitted oscillator and the per-period filter, from
# reset to the lock flag, and is queued once its filter is fitted.

# The window W of WIN code 1, which the logic sets, is not measured here, because the pfd
# deck's window search costs over 200 s of CPU. It is the logic bench's typical line between
# codes 0 and 3, taken at code 1.
set lockWindow 1.42e-9

if {[catch {exec openvaf [file join $root models vcoband.va] -o [file join $work vcoband.osdi] 2>@1} message]} {
    fail "openvaf: $message"
}

# Band curves
# The oscillator model has no gain input, so every band takes the curves of the code that
# the N's own case uses. Bands run at that code take the quadratic through v = 0.3, 0.5 and
# 0.7. The others are only counted at VREG/2, so they take the slope and bend of the nearest
# band run at that code, scaled by frequency: among the own cases' decks for an own case, and
# among all decks for a near case.
proc band_curve {band code keys} {
    global tune centres
    set f50 [expr {[dict get $centres f_b${band}_ghz] * 1e9}]
    set nearest ""
    foreach key $keys {
        lassign [split $key _] kept keptCode
        if {$keptCode == $code && ($nearest eq "" || abs($kept - $band) < abs($nearest - $band))} {
            set nearest $kept
        }
    }
    lassign $tune(${nearest}_$code) f30 fk f70
    set scale [expr {$f50 / $fk}]
    return [list $f50 [expr {$scale * ($f70 - $f30) / 0.4}] [expr {$scale * ($f70 - 2 * $fk + $f30) / 0.08}]]
}

proc lock_submit {run} {
    global cases fref timing lockWindow root work ringKeys ownKeys
    set case [dict get $cases $run]
    set n [dict get $case n]
    set filter [dict get $case filter]
    set v [dict get $case lock]
    set cycle [expr {1.0 / ($n * $fref)}]

    set parameters [dict create vreg 1.0 fref $fref modulus $n refdelay 5e-9 c0 [expr {$n / 2.0}] \
        divwidth [expr {$n / 2.0}] window_up $lockWindow window_down $lockWindow]
    for {set band 0} {$band < 8} {incr band} {
        lassign [band_curve $band [dict get $case code] [expr {[dict get $case forced] ? $ringKeys : $ownKeys}]] f s q
        dict set parameters f$band $f
        dict set parameters s$band $s
        dict set parameters q$band $q
    }
    foreach gate {p2 p3} stage {r2on r3on} {
        dict set parameters ${gate}start [expr {[dict get $timing($n) ${stage}_start_ns] * 1e-9 / $cycle}]
        dict set parameters ${gate}width [expr {[dict get $timing($n) ${stage}_width_ns] * 1e-9 / $cycle}]
    }

    # Rates that give the fitted node-1 steps at the lock point and the fitted shares over the
    # measured gate widths
    dict set parameters rateup [expr {[dict get $filter kUp] / (1.0 - $v)}]
    dict set parameters ratedown [expr {[dict get $filter kDown] / $v}]
    dict set parameters overlap [dict get $filter tr]
    foreach {first second stage} {21 22 r2on 32 33 r3on} {
        set shareFirst [dict get $filter a$first]
        set shareSecond [dict get $filter a$second]
        set share [expr {$shareFirst + $shareSecond}]
        if {$share <= 0 || $share >= 1} {
            fail "N = $n: share $share of the $stage gate is outside 0 to 1"
        }
        set rate [expr {-log(1 - $share) / ([dict get $timing($n) ${stage}_width_ns] * 1e-9)}]
        dict set parameters g$first [expr {$rate * $shareFirst / $share}]
        dict set parameters g$second [expr {$rate * $shareSecond / $share}]
    }

    # Each case has its own logic image, so that two lock runs can share the folder. A near case
    # writes its code to the gain register ahead of enable (script 4 of the logic bench).
    set script [list -P logic_cosim.N_START=$n]
    if {[dict get $case forced]} {
        lappend script -P logic_cosim.SCRIPT=4 -P logic_cosim.GAIN_FORCE=[dict get $case code]
    }
    if {[catch {exec iverilog -g2012 -I [file join $root rtl] {*}$script -o [file join $work ctrl_cosim$run] \
            [file join $root benches logic_cosim.sv] [file join $root rtl ctrl.sv] 2>@1} message]} {
        fail "iverilog: $message"
    }
    set after [list filter$run divider24 divider29 {*}[lmap key $ringKeys {list ring$key}]]
    submit lock$run model_lock.sp $parameters $after [list {sim_args=["ctrl_cosim"]} "sim_args=\[\"ctrl_cosim$run\"\]"] 0
}

# The filter rates belong to the code that the bench expects, so a run in which the logic
# chose another band or code is counted. Near cases are reported after the six own ones.
proc lock_report {} {
    global runs cases unlocked
    set lockCpu 0.0
    set lockMismatches 0
    foreach n $runs {
        set values [collect lock$n {release_us}]
        if {![dict exists $values lock_us]} {
            lappend unlocked $n
            dict set values lock_us none
        }
        set lockCpu [expr {$lockCpu + [dict get $values cpu]}]

        # Codes that the logic held at lock
        set logBand ""
        set logGain ""
        foreach {all signal level} [regexp -all -inline -line {^logic: event \S+ (band|gain|lock) (\d+)} [read_file lock$n.log]] {
            if {$signal eq "lock" && $level == 1} {
                break
            }
            set log[string totitle $signal] $level
        }
        dict set cases $n lockRun [dict merge $values [dict create band $logBand code $logGain]]

        puts "lock_band_$n = $logBand"
        puts "lock_code_$n = $logGain"
        puts [format "release_us_%s = %.3f" $n [dict get $values release_us]]
        if {$n in $unlocked} {
            puts "lock_us_$n = none"
        } else {
            puts [format "lock_us_%s = %.3f" $n [dict get $values lock_us]]
        }
        if {$logBand ne [dict get $cases $n band] || $logGain ne [dict get $cases $n code]} {
            incr lockMismatches
        }
    }
    puts "lock_code_mismatches = $lockMismatches"
    foreach n [lsearch -all -inline -regexp $runs {^\d+$}] {
        if {$n ni $unlocked} {
            puts [format "lock_us = %.3f" [dict get $cases $n lockRun lock_us]]
        }
    }
    puts [format "lock_cpu_s = %.1f" $lockCpu]
}
