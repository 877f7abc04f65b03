#!/usr/bin/env tclsh
# usage: tclsh tools/gain_table.tcl PLACE=LOG ... ?held=PLACE,...? ?out=FILE?
#
# Each LOG is the model bench's log of one place (a corner or crossing, on the extraction or
# the schematics), which prints for every N the band and residual that the logic keeps and the
# per-period loop's bandwidth, phase margin and lock point at every gain code, and the lock
# times of its own and near cases. The held places come first
# where two places of one cell cannot both stay in the window. The table that the output
# replaces breaks ties.

proc fail {message} {
    puts stderr "gain_table: $message"
    exit 1
}

set out models/gain_table.csv
set held {}
set places {}
foreach argument $argv {
    if {![regexp {^(\w+)=(.+)$} $argument -> key value]} {
        fail "bad argument $argument"
    }
    if {$key eq "out"} {
        set out $value
    } elseif {$key eq "held"} {
        set held [split $value ,]
    } else {
        dict set places $key $value
    }
}
foreach place $held {
    if {![dict exists $places $place]} {
        fail "held place $place has no log"
    }
}
if {![dict size $places]} {
    fail "no model bench logs"
}

# WINDOW
# Every case holds 1.6 to 2.9 MHz at its own residual, and the specification's 1.5 to 3 MHz
# with 50 degrees when its residual is up to two counts off, because the count of a window
# moves by one with the phase of DIV at its start and the ring drifts between calibrations.
set floor 1.6
set ceiling 2.9
set outerFloor 1.5
set outerCeiling 3.0
set marginFloor 50.0
set drift 2
set target 2.3

# LOCK TIME
# The preset holds VTUNE at VREG/2 until the release, and the filter then slews it to the lock
# point, so the lock time climbs steeply with the lock point's distance from VREG/2. Every case
# locks within the limit at each residual within two counts: by its lock run where the log has
# one at that code (the case's own code, where the logic ran it, and the near cases' codes),
# and otherwise by a lock point nearer to VREG/2 than REACH. REACH is the least distance at
# which a lock run of the logs locked late, and no more than the greatest at which one locked
# in time. A code without a run whose lock point lies farther out than a late run of the same
# case counts as later than that run, by its distance beyond it at 0.1 V a unit of the log of
# the lock time.
set lockLimit 10.0

# A code whose lock run did not lock counts as this far outside the window.
set unlocked 10.0

# The noise budget at slow runs at N = 29 alone. Its case is held above the bandwidth at which
# rj_ps reaches the limit, with rj_ps going as the bandwidth to -0.37, the flatter slope of two
# runs on the extraction (10.06 ps at 1.881 MHz, 9.59 ps at 2.142 MHz).
set jitterLimit 10.0
set jitterSlope 0.37

# MODEL BENCH LOGS
proc read_log {path} {
    if {[catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach {all name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $text] {
        dict lappend figures $name $value
    }
    return $figures
}

# A lock time, or none for a run that did not lock
proc lock_figure {figures name path} {
    if {[dict exists $figures $name] && [lindex [dict get $figures $name] 0] eq "none"} {
        return none
    }
    return [figure $figures $name $path]
}

proc figure {figures name path} {
    if {![dict exists $figures $name]} {
        fail "$path: no $name"
    }
    set value [lindex [dict get $figures $name] 0]
    if {![string is double -strict $value]} {
        fail "$path: $name = $value is not a number"
    }
    return $value
}

set cases {}
dict for {place path} $places {
    set figures [read_log $path]
    foreach n {24 25 26 27 28 29} {
        set case [dict create place $place n $n]
        foreach key {band residual code lock_v} {
            dict set case $key [figure $figures ${key}_$n $path]
        }
        set widths {}
        set margins {}
        set points {}
        for {set code 0} {$code < 16} {incr code} {
            if {[dict exists $figures bw_mhz_${n}_c$code]} {
                lappend widths [figure $figures bw_mhz_${n}_c$code $path]
                lappend margins [figure $figures pm_deg_${n}_c$code $path]
                lappend points [figure $figures lock_v_${n}_c$code $path]
            } else {
                lappend widths 0
                lappend margins 0
                lappend points 0
            }
        }
        # Lock runs at this case: the own run counts where the logic ran the bench's code.
        set locks {}
        if {[figure $figures lock_code_$n $path] == [dict get $case code]} {
            dict set locks [dict get $case code] [list [lock_figure $figures lock_us_$n $path] [dict get $case lock_v]]
        }
        for {set code 0} {$code < 16} {incr code} {
            if {[dict exists $figures lock_us_${n}c$code]} {
                dict set locks $code [list [lock_figure $figures lock_us_${n}c$code $path] \
                    [figure $figures near_lock_v_${n}c$code $path]]
            }
        }
        dict set case locks $locks

        set own [dict get $case code]
        if {[lindex $widths $own] <= 0} {
            fail "$path: no bandwidth at N = $n and its own code"
        }

        # The bandwidth climbs with the code. Codes beyond a step that breaks this, where the
        # closed loop of a low gain dips under 3 dB early, are not used.
        for {set code [expr {$own - 1}]} {$code >= 0} {incr code -1} {
            if {[lindex $widths $code] <= 0 || [lindex $widths $code] >= [lindex $widths $code+1]} {
                for {} {$code >= 0} {incr code -1} {
                    lset widths $code 0
                }
            }
        }
        for {set code [expr {$own + 1}]} {$code < 16} {incr code} {
            if {[lindex $widths $code] <= [lindex $widths $code-1]} {
                for {} {$code < 16} {incr code} {
                    lset widths $code 0
                }
            }
        }
        dict set case widths $widths
        dict set case margins $margins
        dict set case points $points
        dict set case lowest $floor
        if {$n == 29 && [dict exists $figures rj_ps]} {
            set width [lindex $widths [dict get $case code]]
            set jitter [figure $figures rj_ps $path]
            dict set case lowest [expr {max($floor, $width * ($jitter / $jitterLimit) ** (1.0 / $jitterSlope))}]
        }
        lappend cases $case
    }
}

# Reach of the lock point where a code has no lock run: 0.1 mV short of the nearest late one
set late {}
set inTime {}
foreach case $cases {
    dict for {code run} [dict get $case locks] {
        lassign $run lock point
        if {$lock eq "none" || $lock > $lockLimit} {
            lappend late [expr {abs($point - 0.5)}]
        } else {
            lappend inTime [expr {abs($point - 0.5)}]
        }
    }
}
if {![llength $inTime]} {
    fail "no lock run locked within $lockLimit us"
}
set reach [tcl::mathfunc::max {*}$inTime]
if {[llength $late]} {
    set reach [expr {min($reach, [tcl::mathfunc::min {*}$late] - 1e-4)}]
}
puts [format "lock point reach %.4f V from VREG/2 (%d lock runs in time, %d late)" $reach [llength $inTime] [llength $late]]

# PREVIOUS TABLE
source [file join [file dirname [info script]] gain_table_read.tcl]
set previous {}
if {[file exists $out]} {
    set previous [gain_table_read $out]
}

# SCORE OF AN ENTRY
# Worst distance outside the bandwidth and phase-margin window over the held places' cases and
# their drifted residuals, then over every case, and their sum; then the same three for the lock
# time; then the worst distance from the target, and the distance from the previous entry. The
# window comes before the lock time, because a loop outside it is a worse part at every lock
# than one that locks late once from enable; a loop that does not lock is outside the window.
proc score {entry pairCases old} {
    global floor ceiling outerFloor outerCeiling marginFloor drift target held reach lockLimit unlocked
    foreach name {heldOutside outside outsideSum lockHeld lockOutside lockSum aim} {
        set $name 0.0
    }
    foreach case $pairCases {
        set residual [dict get $case residual]
        set isHeld [expr {[dict get $case place] in $held}]
        for {set offset -$drift} {$offset <= $drift} {incr offset} {
            set code [gain_entry_code $entry [expr {abs($residual + $offset)}]]
            set width [lindex [dict get $case widths] $code]
            set margin [lindex [dict get $case margins] $code]
            if {$width <= 0} {
                set heldOutside 1e9
                set outside 1e9
                set outsideSum 1e9
                continue
            }
            if {$offset == 0} {
                set low [dict get $case lowest]
                set high $ceiling
                set aim [expr {max($aim, abs(log($width / $target)))}]
            } else {
                set low [expr {max($outerFloor, [dict get $case lowest] * $outerFloor / $floor)}]
                set high $outerCeiling
            }
            set distance [expr {max(0.0, log($low / $width), log($width / $high), ($marginFloor - $margin) / 10.0)}]
            set run [expr {[dict exists $case locks $code] ? [dict get $case locks $code] : {}}]
            if {[lindex $run 0] eq "none"} {
                set distance [expr {max($distance, $unlocked)}]
            }
            set outside [expr {max($outside, $distance)}]
            set outsideSum [expr {$outsideSum + $distance}]
            if {$isHeld} {
                set heldOutside [expr {max($heldOutside, $distance)}]
            }

            if {[lindex $run 0] eq "none"} {
                set late 0.0
            } elseif {[llength $run]} {
                set late [expr {max(0.0, log([lindex $run 0] / $lockLimit))}]
            } else {
                set away [expr {abs([lindex [dict get $case points] $code] - 0.5)}]
                set late [expr {max(0.0, ($away - $reach) / 0.1)}]
                dict for {runCode run} [dict get $case locks] {
                    lassign $run runLock runPoint
                    set runAway [expr {abs($runPoint - 0.5)}]
                    if {$runLock ne "none" && $runLock > $lockLimit && $runAway <= $away} {
                        set late [expr {max($late, log($runLock / $lockLimit) + ($away - $runAway) / 0.1)}]
                    }
                }
            }
            set lockOutside [expr {max($lockOutside, $late)}]
            set lockSum [expr {$lockSum + $late}]
            if {$isHeld} {
                set lockHeld [expr {max($lockHeld, $late)}]
            }
        }
    }
    set moved 0
    if {$old ne ""} {
        foreach value $entry oldValue $old {
            incr moved [expr {abs($value - $oldValue)}]
        }
    }
    return [list $heldOutside $outside $outsideSum $lockHeld $lockOutside $lockSum $aim $moved]
}

proc better {score best} {
    foreach value $score bestValue $best {
        if {$value < $bestValue - 1e-9} {
            return 1
        }
        if {$value > $bestValue + 1e-9} {
            return 0
        }
    }
    return 0
}

# CELLS THAT A CASE CHOOSES
set thresholds {}
for {set count 1} {$count <= 17} {incr count} {
    lappend thresholds $count
}
lappend thresholds 255
set chosen [dict create]
foreach case $cases {
    dict lappend chosen [dict get $case n],[dict get $case band] $case
}
dict for {pair pairCases} $chosen {
    set old [expr {[dict exists $previous $pair] ? [dict get $previous $pair] : ""}]
    set best ""
    for {set code 0} {$code < 16} {incr code} {
        foreach raise1 $thresholds {
            foreach raise2 $thresholds {
                if {$raise2 < $raise1} {
                    continue
                }
                set entry [list $code $raise1 $raise2]
                set entryScore [score $entry $pairCases $old]
                if {$best eq "" || [better $entryScore $bestScore]} {
                    set best $entry
                    set bestScore $entryScore
                }
            }
        }
    }
    set table($pair) $best
    puts [format "pair %-5s %-12s held outside %.3f, outside %.3f (sum %.3f), lock held %.3f, late %.3f (sum %.3f), aim %.3f, moved %d" \
        $pair $best {*}$bestScore]
}

# Cells that no case chooses copy the nearest chosen band at the same N.
for {set n 24} {$n <= 29} {incr n} {
    for {set band 0} {$band < 8} {incr band} {
        for {set distance 1} {![info exists table($n,$band)] && $distance < 8} {incr distance} {
            foreach other [list [expr {$band - $distance}] [expr {$band + $distance}]] {
                if {[dict exists $chosen $n,$other]} {
                    set table($n,$band) $table($n,$other)
                    break
                }
            }
        }
        if {![info exists table($n,$band)]} {
            fail "N = $n: no band chosen at any place"
        }
    }
}

# OUTPUT
set handle [open $out w]
set heldNote [expr {[llength $held] ? " (held first: [join [lsort $held] {, }])" : ""}]
puts $handle "# generated by tools/gain_table.tcl from the model bench at [join [lsort [dict keys $places]] {, }]$heldNote; do not edit"
puts $handle "n,band,gain,raise1,raise2"
for {set n 24} {$n <= 29} {incr n} {
    for {set band 0} {$band < 8} {incr band} {
        puts $handle "$n,$band,[join $table($n,$band) ,]"
    }
}
close $handle

# SUMMARY
puts [format "%-18s %3s %5s %9s %6s %5s %7s %7s" place N band residual lock code bw_mhz pm_deg]
foreach case $cases {
    dict with case {
        set chosenCode [gain_entry_code $table($n,$band) $residual]
        puts [format "%-18s %3d %5d %9d %6.3f %5d %7.3f %7.2f" $place $n $band $residual $lock_v \
            $chosenCode [lindex $widths $chosenCode] [lindex $margins $chosenCode]]
    }
}
