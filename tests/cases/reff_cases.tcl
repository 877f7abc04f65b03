#!/usr/bin/env tclsh
# Writes the known-answer runs of the reff bench: tclsh tests/cases/reff_cases.tcl
#
# An ideal switch joins VTUNE (0.3 pF) to a fixed N3 through 4 kOhm while P3 is
# above half the supply, once every 10 ns.  The plus and minus runs start 0.15 V
# either side of N3 and share a common part (a 3 mV offset whose charge an
# injection spike at turn-off returns), which the bench must cancel.  With
# tau = R3 C, R3eff / R3 = (T / tau) / (1 - exp(-ton / tau)).

set here [file dirname [file normalize [info script]]]

set vdd 1.2
set period 10e-9
set resistance 4e3
set capacitance 0.3e-12
set tau [expr {$resistance * $capacitance}]
set first_edge 16e-9
set edges 8
set stop 100e-9
set edge_time 30e-12
set common_offset 3e-3
set spike_width 40e-12
set step_volts 0.15

# TIME GRID
# Fine points around every switching instant, coarse points elsewhere.
proc grid {on_time} {
    global period first_edge edges stop edge_time spike_width
    set points {}
    for {set t 0.0} {$t < $stop} {set t [expr {$t + 50e-12}]} {
        lappend points $t
    }
    for {set k 0} {$k < $edges} {incr k} {
        set rise [expr {$first_edge + $k * $period}]
        set fall [expr {$rise + $on_time}]
        for {set t [expr {$rise - 40e-12}]} {$t < $fall + $spike_width + 40e-12} {set t [expr {$t + 10e-12}]} {
            lappend points $t
        }
        foreach centre [list $rise $fall] {
            for {set t [expr {$centre - 20e-12}]} {$t <= $centre + 20e-12} {set t [expr {$t + 1e-12}]} {
                lappend points $t
            }
        }
    }
    lappend points $stop
    set rounded {}
    foreach t $points {
        lappend rounded [format %.6e $t]
    }
    return [lsort -real -unique $rounded]
}

# ONE RUN
# The differential state decays only while the switch conducts, so it is kept
# as the value at the start of each pulse.
proc run {path on_time sign} {
    global vdd period resistance capacitance tau first_edge edges edge_time \
        common_offset spike_width step_volts
    set channel [open $path w]
    puts $channel [format "%-16s%-16s%-16s%-24s%-16s%-24s%-16s%s" time v(p3) time \
        v(vtune)-v(xlpf.n3) time v(vtune)-v(xlpf.n3a) time into_c3]
    set spike_charge [expr {$common_offset / $resistance * $on_time}]
    foreach t [grid $on_time] {
        set p3 0.0
        set conducting 0
        set held [expr {$sign * $step_volts}]
        set spike 0.0
        for {set k 0} {$k < $edges} {incr k} {
            set rise [expr {$first_edge + $k * $period}]
            set fall [expr {$rise + $on_time}]
            if {$t >= $fall} {
                set held [expr {$held * exp(-$on_time / $tau)}]
            } elseif {$t > $rise} {
                set held [expr {$held * exp(-($t - $rise) / $tau)}]
                set conducting 1
            }
            set low [expr {$rise - $edge_time / 2}]
            set high [expr {$fall + $edge_time / 2}]
            if {$t > $low && $t < $high} {
                set p3 [expr {$vdd * min(1.0, ($t - $low) / $edge_time, ($high - $t) / $edge_time)}]
            }
            if {$t > $fall && $t < $fall + $spike_width} {
                set spike [expr {-$spike_charge * 4 / $spike_width**2 \
                    * min($t - $fall, $fall + $spike_width - $t)}]
            }
        }
        set gap [expr {$common_offset + $held}]
        set current [expr {$conducting ? $gap / $resistance : 0.0}]
        set current [expr {$current + $spike}]
        set drop [expr {$current * $resistance}]
        puts $channel [format "% .8e  % .8e  % .8e  % .8e  % .8e  % .8e  % .8e  % .8e" \
            $t $p3 $t $gap $t $drop $t $current]
    }
    close $channel
}

foreach {modulus on_time} {24 0.83e-9 29 0.69e-9} {
    run [file join $here reff_n${modulus}_plus.data] $on_time 1
    run [file join $here reff_n${modulus}_minus.data] $on_time -1
}
