#!/usr/bin/env tclsh
# usage: tclsh benches/logic.tcl [CASE ...]

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "logic bench: $message"
    exit 1
}

source [file join $root benches settings.tcl]
source [file join $root benches logic_netlist.tcl]
check_netlist $root

# RESET TEST
if {[catch {exec tclsh [file join $root benches logic_reset.tcl] 2>@1} output]} {
    puts $output
    fail "reset test failed"
}
puts $output

# CORNERS
# The ring bench's band table at each corner comes from benches/logic_bands.tcl. The PFD
# lock window is given at WIN codes 0 and 3 in ns, as the pfd bench measured it at each corner
# (w_up_code0_ns and w_up_code3_ns, equal to the DN windows) in the CI run of commit ff62bf2.
source [file join $root benches logic_bands.tcl]
set corners {}
foreach {corner vdd window} {typical 1.2 {1.468 1.655} slow 1.14 {2.103 2.360} fast 1.26 {1.079 1.214}} {
    dict set corners $corner [dict create vdd $vdd bands [dict get $ring_bands $corner bands] window $window]
}

# CASES
# Each run lists the cases that it checks. Times are in microseconds, and the drift is
# the ring's fractional speed-up between drift_start and drift_end. Every disturbance after
# lock starts at 11 us, so that a lock within the 10 us limit has settled for 0.5 us before it.
set runs {
    typical_n29 {corner typical script 1 n 29 stop 20
                 cases {lock_n29 gain_typical_n29 window_0 window_1 window_2 window_3 refused_n gain_override}}
    typical_n24 {corner typical n 24 stop 9 cases {lock_n24}}
    slow_n27    {corner slow n 27 stop 10 cases {lock_slow_n27 gain_slow_n27}}
    fast_n24    {corner fast n 24 stop 10 cases {band_zero_window}}
    start_fast  {corner typical n 26 stop 9 vtune_start 1.0 cases {vco_start_fast}}
    no_band     {corner typical n 29 stop 7 speed 0.55 cases {no_band}}
    drift       {corner typical n 26 stop 16 drift_start 11 drift_end 12 drift 0.05 cases {drift_after_lock}}
    drift_slow  {corner typical n 26 stop 18 drift_start 11 drift_end 15 drift 0.04 cases {drift_after_lock_slow}}
    drift_reach {corner typical n 26 stop 23 drift_start 11 drift_end 12 drift 0.15 cases {drift_past_reach}}
    ref_stop    {corner typical n 26 stop 20 ref_off 11 ref_on 12 cases {ref_stop}}
    ref_search  {corner typical n 26 stop 14 ref_off 3 ref_on 3.3 cases {ref_stop_in_search}}
    div_stall   {corner typical n 26 stop 20 div_off 11 div_on 11.5 cases {div_stall}}
    n_rewritten {corner typical script 2 n 29 n_second 24 stop 16 cases {n_rewritten}}
    band_forced {corner typical script 3 n 29 band_force 5 stop 9 cases {band_override}}
}

# DRIFT SWEEP
# With LOGIC_DRIFT_SWEEP=1 the bench runs only the 5% drift of drift_after_lock over
# ramps of 0.25 to 2 us and prints each run's peak phase error, to find the rate that the
# loop holds.
set drift_sweep [setting LOGIC_DRIFT_SWEEP 0]
if {$drift_sweep} {
    set runs {}
    foreach ramp {0.25 0.33 0.5 0.75 1.0 1.5 2.0} {
        set end [expr {11 + $ramp}]
        dict set runs drift_ramp_$ramp [list corner typical n 26 stop [expr {$end + 2.5}] \
            drift_start 11 drift_end $end drift 0.05 cases [list drift_after_lock_ramp_$ramp]]
    }
}

# LISTED MISSES
# A listed case asks more than the design must give. It runs and is checked and printed,
# but is not counted in failures.
set listed {}

set lock_limit_us 10.0
set reach 16

# LOOP GAIN
# The band tables are the ring bench's, taken with the v2i at code 15, so code 0 has
# 1.0806^-15 of their transconductance and each code multiplies it by 1.0806 (its codes as
# measured at typical). R1 is the filter's fixed UP and DN resistor.
set r1 42e3
set r1_drawn {0.5e-6 74e-6}
set v2i_low 0.3126
set v2i_step 1.0806

# R1's value holds only for the rppd that it was measured on, so the bench stops when the
# filter schematic draws RU or RD at another width or length.
set handle [open [file join $root xschem lpf.sch] r]
set schematic [read $handle]
close $handle
foreach name {RU RD} {
    if {![regexp -line "name=$name .*? w=(\\S+) l=(\\S+) " $schematic -> width length]} {
        fail "R1 device $name not found in xschem/lpf.sch"
    }
    if {$width != [lindex $r1_drawn 0] || $length != [lindex $r1_drawn 1]} {
        fail "R1 device $name is rppd $width by $length in xschem/lpf.sch, the bench's R1 of $r1 Ohm\
            is for [join $r1_drawn { by }]"
    }
}

# GAIN TABLE
set table_file [file join $root models gain_table.csv]
if {![file exists $table_file]} {
    set table_file [file join $root tests cases gain_table.csv]
}
set handle [open $table_file r]
set table {}
foreach line [split [read $handle] "\n"] {
    if {[regexp {^(\d+),(\d+),(\d+),(\d+),(\d+)$} [string trim $line] -> n band gain raise1 raise2]} {
        dict set table "$n,$band" [list $gain $raise1 $raise2]
    }
}
close $handle
if {[dict size $table] != 48} {
    fail "gain table $table_file has [dict size $table] rows, expected 48"
}

proc table_gain {n band residual} {
    lassign [dict get $::table "$n,$band"] gain raise1 raise2
    if {$residual >= $raise2} {
        incr gain 2
    } elseif {$residual >= $raise1} {
        incr gain
    }
    return [expr {min($gain, 15)}]
}

# The count that band b gives in 128 REF cycles with VTUNE at VREG/2.
proc band_count {corner band n speed} {
    set f [lindex [dict get $::corners $corner bands] $band 1]
    return [expr {128.0*$f*$speed/($n*0.1)}]
}

proc nearest_band {corner n speed} {
    set best 0
    for {set band 1} {$band < 8} {incr band} {
        if {abs([band_count $corner $band $n $speed] - 128) < abs([band_count $corner $best $n $speed] - 128)} {
            set best $band
        }
    }
    return $best
}

# Gain codes that a count within one of the expected one may give.
proc expected_gains {corner n band speed} {
    set count [band_count $corner $band $n $speed]
    set gains {}
    foreach c [list [expr {int(floor($count))}] [expr {int(ceil($count))}]] {
        lappend gains [table_gain $n $band [expr {abs($c - 128)}]]
    }
    return [lsort -unique $gains]
}

# RUN LOG
proc read_log {file} {
    set events {}
    set reads {}
    set marks {}
    set handle [open $file r]
    foreach line [split [read $handle] "\n"] {
        if {![regexp {logic: (\S+) ([-0-9.]+) (\S+)(?: (\S+))?} $line -> kind time first second]} continue
        switch $kind {
            event {lappend events [list $time $first $second]}
            read  {lappend reads [list $time $first $second]}
            write {}
            mark  {lappend marks [list $time $first]}
        }
    }
    close $handle
    return [list $events $reads $marks]
}

proc read_waves {file} {
    set samples {}
    set handle [open $file r]
    foreach line [split [read $handle] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} continue
        lappend samples [list [expr {[lindex $fields 0]*1e9}] [lindex $fields 1] [lindex $fields 3]]
    }
    close $handle
    return $samples
}

# Value of a signal at time t (ns), from its events.
proc value_at {name t} {
    set value ""
    foreach event $::events {
        lassign $event time signal level
        if {$signal eq $name && $time <= $t} {set value $level}
    }
    return $value
}

# First time at or after t0 at which the signal takes the value, or "".
proc first_at {name level t0} {
    foreach event $::events {
        lassign $event time signal value
        if {$signal eq $name && $value eq $level && $time >= $t0} {return $time}
    }
    return ""
}

proc changes {name t0 t1} {
    set count 0
    foreach event $::events {
        lassign $event time signal value
        if {$signal eq $name && $time > $t0 && $time <= $t1} {incr count}
    }
    return $count
}

proc mark {label} {
    foreach item $::marks {
        if {[lindex $item 1] eq $label} {return [lindex $item 0]}
    }
    return ""
}

# Register value read at or after t0.
proc read_at {address t0} {
    foreach item $::reads {
        lassign $item time register value
        if {$register == $address && $time >= $t0} {return $value}
    }
    return ""
}

proc vtune_at {t} {
    set value ""
    foreach sample $::waves {
        if {[lindex $sample 0] <= $t} {set value [lindex $sample 1]}
    }
    return $value
}

proc error_at {t} {
    set value ""
    foreach sample $::waves {
        if {[lindex $sample 0] <= $t} {set value [lindex $sample 2]}
    }
    return $value
}

proc signed8 {value} {
    return [expr {$value >= 128 ? $value - 256 : $value}]
}

# CHECKS
# Each check appends its misses to the list "misses" in the caller.
proc miss {text} {
    upvar 1 misses misses
    lappend misses $text
}

# The lock point is taken 0.5 us after lock, which must come before the run's first
# disturbance, because a stopped REF or DIV, or a drift, moves VTUNE at once.
proc check_lock {run} {
    upvar 1 misses misses
    set enable [mark enable]
    set locked [first_at lock 1 0]
    if {$enable eq "" || $locked eq ""} {
        miss "no lock"
        return ""
    }
    set lock_us [expr {($locked - $enable)/1000.0}]
    if {$lock_us > $::lock_limit_us} {
        miss "lock after $lock_us us"
    }
    if {[value_at error $locked] ne "0"} {
        miss "error set at lock"
    }
    set disturbed [expr {1000.0*min([dict get $run ref_off], [dict get $run div_off], [dict get $run drift_start])}]
    if {$locked + 500 > $disturbed && $locked < $disturbed} {
        miss "lock at [format %.2f [expr {$locked/1000.0}]] us, less than 0.5 us before the disturbance at\
            [format %.2f [expr {$disturbed/1000.0}]] us, so the lock point is not measured"
        return $locked
    }
    set vtune [vtune_at [expr {$locked + 500}]]
    if {$vtune eq "" || $vtune < 0.25 || $vtune > 0.75} {
        miss "lock point $vtune V outside 0.25 to 0.75 V"
    }
    return $locked
}

proc check_relock {dropped} {
    upvar 1 misses misses
    set relocked [first_at lock 1 $dropped]
    if {$relocked eq ""} {
        return ""
    }
    set vtune [vtune_at [expr {$relocked + 500}]]
    if {$vtune eq "" || $vtune < 0.25 || $vtune > 0.75} {
        miss "lock point $vtune V outside 0.25 to 0.75 V after the relock"
    }
    return $relocked
}

proc check_codes {run locked} {
    upvar 1 misses misses
    set corner [dict get $run corner]
    set n [dict get $run n]
    set speed [dict get $run speed]
    set band [expr {[dict get $run script] == 3 ? [dict get $run band_force] : [nearest_band $corner $n $speed]}]
    set kept [value_at band $locked]
    if {$kept ne $band} {
        miss "band $kept kept, nearest is $band"
        return
    }
    set count [band_count $corner $band $n $speed]
    set residual [read_at 6 $locked]
    if {$residual eq ""} {
        miss "residual register not read"
        return
    }
    set measured [expr {128 + [signed8 $residual]}]
    if {abs($measured - $count) > 1.0} {
        miss "kept band counted $measured, its own 128-cycle count is [format %.1f $count]"
    }
    set gains [expected_gains $corner $n $band $speed]
    set gain [value_at gain $locked]
    if {[lsearch -exact $gains $gain] < 0} {
        miss "gain $gain, table gives [join $gains { or }] for band $band and count [format %.1f $count]"
    }
}

proc held {name level t0 t1} {
    return [expr {[value_at $name $t0] eq $level && [changes $name $t0 $t1] == 0}]
}

proc check_case {name run} {
    set misses {}
    set enable [mark enable]
    switch -glob $name {
        lock_n24 - lock_n29 - lock_slow_n27 - vco_start_fast - band_zero_window - band_override {
            set locked [check_lock $run]
            if {$locked ne ""} {check_codes $run $locked}
        }
        gain_typical_n29 - gain_slow_n27 {
            set locked [first_at lock 1 0]
            if {$locked eq ""} {
                miss "no lock"
            } else {
                check_codes $run $locked
            }
        }
        window_* {
            set code [string range $name end end]
            set start [mark window_$code]
            set next [expr {$code < 3 ? [mark window_[expr {$code + 1}]] : [mark refused_n]}]
            if {$start eq "" || $next eq ""} {
                miss "window code $code not written"
            } else {
                if {[value_at window [expr {$start + 20}]] ne $code} {
                    miss "WIN pins at [value_at window [expr {$start + 20}]], written $code"
                }
                if {![held lock 1 $start $next]} {
                    miss "lock not held with window code $code"
                }
                set status [read_at 4 $start]
                if {$status eq "" || ($status & 1) != 1} {
                    miss "status register shows no lock with window code $code"
                }
            }
        }
        refused_n {
            set start [mark refused_n]
            set stop [mark gain_forced]
            if {$start eq "" || $stop eq ""} {
                miss "refused write not made"
            } else {
                if {[read_at 1 $start] ne "29"} {
                    miss "N register reads [read_at 1 $start] after a write of 31"
                }
                set status [read_at 4 $start]
                if {$status eq "" || ($status & 4) == 0} {
                    miss "refused flag not set"
                }
                if {[changes modulus $start $stop] != 0} {
                    miss "divider modulus changed"
                }
                if {![held lock 1 $start $stop]} {
                    miss "lock lost after a refused write"
                }
            }
        }
        gain_override {
            set start [mark gain_forced]
            set stop [mark end]
            if {$start eq "" || $stop eq ""} {
                miss "gain override not written"
            } else {
                if {[value_at gain [expr {$start + 20}]] ne [dict get $run gain_force]} {
                    miss "gain [value_at gain [expr {$start + 20}]] with override [dict get $run gain_force]"
                }
                if {![held lock 1 $start $stop]} {
                    miss "lock lost with the gain forced"
                }
                set codes [read_at 5 $start]
                if {$codes eq "" || (($codes >> 4) & 15) != [dict get $run gain_force]} {
                    miss "codes register reads $codes"
                }
            }
        }
        no_band {
            set failed [first_at error 1 0]
            if {$failed eq ""} {
                miss "error not set"
            } else {
                if {($failed - $enable)/1000.0 > $::lock_limit_us} {
                    miss "error set late"
                }
                set end [expr {[dict get $run stop]*1000.0 - 20}]
                if {[first_at lock 1 0] ne ""} {miss "lock declared"}
                if {![held preset 1 $failed $end]} {miss "preset released"}
                if {![held pfd_enable 0 $failed $end]} {miss "PFD enabled"}
                set vtune [vtune_at $end]
                if {abs($vtune - 0.5) > 0.01} {miss "VTUNE at $vtune V, not at VREG/2"}
            }
        }
        drift_after_lock* {
            set locked [check_lock $run]
            set start [expr {[dict get $run drift_start]*1000.0}]
            set end [expr {[dict get $run stop]*1000.0 - 20}]
            if {$locked ne ""} {
                if {$locked > $start} {
                    miss "locked only after the drift began"
                } else {
                    if {![held lock 1 $locked $end]} {miss "lock lost during the drift"}
                    if {[changes band $locked $end] != 0 || [changes gain $locked $end] != 0} {
                        miss "codes changed while locked"
                    }
                    set before [vtune_at $start]
                    set after [vtune_at $end]
                    if {$before - $after < 0.03} {
                        miss "VTUNE moved from $before to $after V, the loop did not follow"
                    }
                }
            }
        }
        drift_past_reach {
            set locked [check_lock $run]
            set start [expr {[dict get $run drift_start]*1000.0}]
            if {$locked eq "" || $locked > $start} {
                miss "not locked before the drift"
            } else {
                set dropped [first_at lock 0 $start]
                set end [expr {[dict get $run drift_end]*1000.0}]
                if {$dropped eq "" || $dropped > $end + 200} {
                    miss "lock not dropped while the loop fell behind"
                } else {
                    # DIV leads while the ring speeds up, so e is negative (DN side).
                    set error [error_at [expr {$dropped - 10}]]
                    set shortest [lindex [dict get $::corners [dict get $run corner] window] 0]
                    if {$error eq "" || $error*10 > -$shortest} {
                        miss "lock dropped at a phase error of [format %.2f [expr {$error*10}]] ns, not with DIV leading past the window"
                    }
                    set preset [first_at preset 1 [expr {$dropped - 20}]]
                    if {$preset eq "" || $preset - $dropped > 20} {
                        miss "sequence not restarted when lock was dropped"
                    }
                    set relocked [first_at lock 1 $dropped]
                    if {$relocked eq ""} {
                        miss "no lock on the drifted ring"
                    } else {
                        set vtune [vtune_at [expr {$relocked + 500}]]
                        if {$vtune eq "" || $vtune < 0.25 || $vtune > 0.75} {
                            miss "lock point $vtune V outside 0.25 to 0.75 V on the drifted ring"
                        }
                        set drifted [dict replace $run speed [expr {[dict get $run speed]*(1 + [dict get $run drift])}]]
                        check_codes $drifted $relocked
                    }
                }
            }
        }
        ref_stop {
            set locked [check_lock $run]
            set stop [expr {[dict get $run ref_off]*1000.0}]
            if {$locked ne "" && $locked < $stop} {
                set dropped [first_at lock 0 $stop]
                if {$dropped eq "" || $dropped - $stop > 150} {
                    miss "lock not dropped within 150 ns of REF stopping"
                }
                set back [expr {[dict get $run ref_on]*1000.0}]
                if {[first_at preset 1 $back] eq ""} {
                    miss "sequence not restarted when REF returned"
                }
                if {[check_relock $back] eq ""} {
                    miss "no lock after REF returned"
                }
            } elseif {$locked ne ""} {
                miss "locked only after REF stopped"
            }
        }
        ref_stop_in_search {
            set back [expr {[dict get $run ref_on]*1000.0}]
            if {[first_at lock 1 0] ne "" && [first_at lock 1 0] < $back} {
                miss "locked before REF stopped"
            } elseif {[changes preset [expr {[dict get $run ref_off]*1000.0}] [expr {$back + 100}]] != 0} {
                miss "PFD enabled while REF was stopped"
            } else {
                set locked [check_lock $run]
                if {$locked ne ""} {check_codes $run $locked}
            }
        }
        div_stall {
            set locked [check_lock $run]
            set stop [expr {[dict get $run div_off]*1000.0}]
            if {$locked ne "" && $locked < $stop} {
                set dropped [first_at lock 0 $stop]
                if {$dropped eq "" || $dropped - $stop > 700} {
                    miss "lock not dropped within 700 ns of the divider stalling"
                }
                set preset [first_at preset 1 $stop]
                if {$preset eq ""} {
                    miss "preset not asserted after the stall"
                } elseif {[check_relock $preset] eq ""} {
                    miss "no lock after the divider resumed"
                }
            } elseif {$locked ne ""} {
                miss "locked only after the divider stalled"
            }
        }
        n_rewritten {
            set locked [check_lock $run]
            set start [mark n_rewritten]
            if {$locked ne "" && $start ne ""} {
                set dropped [first_at lock 0 $start]
                if {$dropped eq "" || $dropped - $start > 50} {
                    miss "lock not dropped at once when N was rewritten"
                }
                if {[value_at modulus [expr {$start + 20}]] ne [expr {[dict get $run n_second] - 16}]} {
                    miss "divider modulus not set to [dict get $run n_second]"
                }
                set relocked [first_at lock 1 $start]
                if {$relocked eq ""} {
                    miss "no lock at N = [dict get $run n_second]"
                } else {
                    set second [dict replace $run n [dict get $run n_second]]
                    check_codes $second $relocked
                }
            } elseif {$start eq ""} {
                miss "N not rewritten"
            }
        }
        default {
            miss "no check for this case"
        }
    }
    return $misses
}

# RUN
set selected $argv
set work [file normalize [setting SIGNOFF_DIR [file join $root build logic]]]
file mkdir $work
set deck [file join $root benches logic_bench.sp]
set failures 0
set listed_misses 0
set listed_passes {}
set results {}
set start_time [clock milliseconds]

dict for {name run} $runs {
    set run [dict merge {script 0 n_second 24 band_force 4 gain_force 10 speed 1 vtune_start 0.5
        ref_off 1e6 ref_on 2e6 div_off 1e6 div_on 2e6 drift_start 1e6 drift_end 2e6 drift 0} $run]
    set cases [dict get $run cases]
    if {[llength $selected] > 0 && [llength [lmap c $cases {expr {$c in $selected ? $c : [continue]}}]] == 0} {
        continue
    }
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder

    # logic
    set parameters {}
    foreach {key parameter} {script SCRIPT n N_START n_second N_SECOND band_force BAND_FORCE gain_force GAIN_FORCE} {
        lappend parameters -P logic_cosim.$parameter=[dict get $run $key]
    }
    if {[catch {exec iverilog -g2012 -I [file join $root rtl] {*}$parameters -o [file join $folder ctrl_cosim] \
            [file join $root benches logic_cosim.sv] [file join $root rtl ctrl.sv] 2>@1} message]} {
        fail "iverilog failed for $name: $message"
    }

    # model parameters
    set corner [dict get $run corner]
    set lines [list "* case $name, corner $corner" "* band table from [dict get $ring_bands $corner run]" ".param vdd = [dict get $corners $corner vdd] vreg = 1.0 fref = 100e6"]
    set band 0
    foreach triple [dict get $corners $corner bands] {
        lassign $triple a b c
        lappend lines ".param f${band}a = $a f${band}b = $b f${band}c = $c"
        incr band
    }
    lappend lines ".param v2i_low = $v2i_low v2i_step = $v2i_step r1 = $r1"
    lassign [dict get $corners $corner window] w0 w3
    lappend lines ".param w0 = ${w0}n w3 = ${w3}n"
    set times {}
    foreach key {ref_off ref_on div_off div_on drift_start drift_end} {
        lappend times "$key = [dict get $run $key]u"
    }
    lappend lines ".param [join $times { }]"
    lappend lines ".param speed = [dict get $run speed] drift = [dict get $run drift]"
    lappend lines ".param vtune_start = [dict get $run vtune_start] tstop = [dict get $run stop]u tmax = 100p"
    set handle [open [file join $folder case.param] w]
    puts $handle [join $lines "\n"]
    close $handle

    # simulation
    set begin [clock milliseconds]
    set status [catch {exec sh -c "cd '$folder' && exec ngspice -b '$deck' > run.log 2>&1"} message]
    set seconds [expr {([clock milliseconds] - $begin)/1000.0}]
    set log [file join $folder run.log]
    set text ""
    if {[file exists $log]} {
        set handle [open $log r]
        set text [read $handle]
        close $handle
    }
    if {$status != 0 || ![file exists [file join $folder waves.txt]] ||
        [regexp -line {^Error|simulation(s)? aborted|Transient solution failed|timestep too small} $text]} {
        puts "run $name: simulation failed, see $log"
        fail "ngspice failed in run $name"
    }
    lassign [read_log $log] events reads marks
    set waves [read_waves [file join $folder waves.txt]]
    puts "run $name: corner $corner, N = [dict get $run n], [format %.1f $seconds] s"

    foreach case $cases {
        if {[llength $selected] > 0 && $case ni $selected} continue
        set misses [check_case $case $run]
        if {$case in $listed} {
            if {[llength $misses] == 0} {
                lappend listed_passes $case
                puts "case $case: passed, though listed as a miss"
            } else {
                incr listed_misses
                puts "case $case: failed, listed miss ([join $misses {; }])"
            }
        } elseif {[llength $misses] == 0} {
            puts "case $case: passed"
        } else {
            incr failures
            puts "case $case: failed ([join $misses {; }])"
        }
        lappend results $case
    }
    if {$drift_sweep} {
        set start [expr {[dict get $run drift_start]*1000.0}]
        set dropped [first_at lock 0 $start]
        set peak 0
        foreach sample $waves {
            if {[lindex $sample 0] >= $start} {
                if {$dropped ne "" && [lindex $sample 0] > $dropped} break
                set peak [expr {max($peak, abs([lindex $sample 2]))}]
            }
        }
        set rate [expr {100*[dict get $run drift]/([dict get $run drift_end] - [dict get $run drift_start])}]
        puts "  ramp [format %.2f $rate] %/us: peak phase error [format %.2f [expr {$peak*10}]] ns while locked,\
            [expr {$dropped eq {} ? {lock held} : "lock dropped at $dropped ns"}]"
    }
    set locked [first_at lock 1 0]
    if {$locked ne "" && [mark enable] ne ""} {
        puts "  lock from enable [format %.2f [expr {($locked - [mark enable])/1000.0}]] us"
    }
}

if {[llength $results] == 0} {
    fail "no case selected"
}
puts "[llength $results] cases in [format %.0f [expr {([clock milliseconds] - $start_time)/1000.0}]] s"

# The sweep prints no failures figure, so that a sign-off run never reads its cases.
if {$drift_sweep} {
    puts "drift sweep: $failures of [llength $results] ramps failed the drift_after_lock check"
    exit 0
}
if {[llength $selected] == 0} {
    foreach case $listed {
        if {$case ni $results} {
            fail "listed case $case was not run"
        }
    }
}
foreach case $listed {
    if {$case in $results && $case ni $listed_passes} {
        puts "listed miss: $case"
    }
}
foreach case $listed_passes {
    puts "listed case $case passed"
}
puts "listed_misses = $listed_misses"
puts "failures = $failures"
