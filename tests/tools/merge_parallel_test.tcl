#!/usr/bin/env tclsh
# usage: tclsh tests/tools/merge_parallel_test.tcl

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set cases [file join $root tests cases]
set work [file join $root build merge-parallel-test]
file delete -force $work
file mkdir $work

source [file join $root tests check.tcl]

proc merge {input output} {
    set status [catch {exec tclsh tools/merge_parallel.tcl $input $output 2>@1} message]
    return [list $status $message]
}

proc instance {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

proc parameter {line key} {
    foreach word $line {
        if {[regexp "^$key=(.+)$" $word - value]} {
            return $value
        }
    }
    return ""
}

proc near {value expected} {
    return [expr {$value ne "" && abs($value - $expected) <= 1e-5 * abs($expected)}]
}

# MERGE OF THE CASE
set merged [file join $work pair.spice]
lassign [merge [file join $cases merge_parallel_pair.spice] $merged] status message
check case_merges [expr {$status == 0}]
check case_summary [string match "*14 instances into 8, 10 capacitors into 4, 4 floating nets folded, 4.19 of 11.03 fF kept*, 0 resistor joints merged" $message]
set text [read_text $merged]

# Four fingers and one pair of units, two of them drawn with drain and source exchanged
set fingers [instance $text X0]
check fingers_summed [expr {[parameter $fingers m] eq "5"}]
check fingers_drain_first [expr {[lrange $fingers 1 4] eq {OUT IN s VSS}}]
check fingers_drain_area [near [parameter $fingers ad] 1.488e-12]
check fingers_source_area [near [parameter $fingers as] 1.04e-12]
check fingers_drain_perimeter [near [parameter $fingers pd] 8.744e-06]
check fingers_source_perimeter [near [parameter $fingers ps] 6.2e-06]
foreach name {X1 X2 X3 X7 X10 XQ2 Cw1} {
    check gone_$name [expr {[instance $text $name] eq ""}]
}

# Another length, another device and plates the other way round stay apart
check other_length_kept [expr {[parameter [instance $text X4] m] eq ""}]
check other_device_kept [expr {[instance $text X5] ne ""}]
check plates_kept_apart [expr {[lrange [instance $text X8] 1 2] eq {VSS OUT}}]
check units_summed [expr {[parameter [instance $text X6] m] eq "2"}]
check resistors_summed [expr {[parameter [instance $text X9] m] eq "2"}]
check resistor_continued [expr {[parameter [instance $text X9] b] eq "0"}]
check transistors_summed [expr {[parameter [instance $text XQ1] m] eq "2"}]
check capacitors_summed [expr {[lindex [instance $text Cw0] 1] eq "OUT"}]
check small_capacitor_kept [near [lindex [instance $text Cw2] 3] 2.5e-17]

# Floating nets go, and their neighbours get the series couplings through them: net_2
# gives OUT 1 fF more to VSS, and the chain net_3, net_4 gives it a third of 1 fF more.
check floating_folded_to_ground [near [lindex [instance $text Cw0] 3] [expr {(2.0 + 1.0 + 1.0 / 3.0) * 1e-15}]]
set across [lsearch -inline -regexp [split $text \n] {^Cf\d+ IN OUT }]
check floating_folded_across [near [lindex $across 3] 0.5e-15]
set down [lsearch -inline -regexp [split $text \n] {^Cf\d+ IN VSS }]
check floating_folded_down [near [lindex $down 3] [expr {2.0 / 6.0 * 1e-15}]]
foreach name {Cw3 Cw4 Cw5 Cw6 Cw7 Cw8 Cw9 Rfloat0 Rfloat1 Rfloat2 Rfloat3} {
    check gone_$name [expr {[instance $text $name] eq ""}]
}
check floating_net_gone [expr {![string match "*net_*" $text]}]
check port_tie_kept [expr {[instance $text Rfloat4] ne ""}]
check generator_named [string match "* parallel devices merged, series resistor segments joined and floating nets folded by tools/merge_parallel.tcl from *" $text]

# A merged netlist has nothing left to merge.
lassign [merge $merged [file join $work again.spice]] status message
check merge_settled [string match "*8 instances into 8, 4 capacitors into 4, 0 floating nets folded, 4.19 of 4.19 fF kept*" $message]

# SERIES SEGMENTS
# Three segments of one width from TOP to the port TAP become one device of their length.
# The joint to a wider segment, a port and a joint with a parallel pair stay.
set chain [file join $work chain.spice]
lassign [merge [file join $cases merge_parallel_series.spice] $chain] status message
check series_merges [expr {$status == 0}]
check series_summary [string match "*8 instances into 5, 6 capacitors into 5, 0 floating nets folded, 6.13 of 6.50 fF kept*, 2 resistor joints merged" $message]
set text [read_text $chain]
set joined [instance $text X0]
check series_ends [expr {[lrange $joined 1 3] eq {TOP TAP VSS}}]
check series_length [near [parameter $joined l] 48e-6]
foreach name {X1 X2 X7} {
    check series_gone_$name [expr {[instance $text $name] eq ""}]
}
foreach name {X3 X4 X5} {
    check series_kept_$name [expr {[instance $text $name] ne ""}]
}
check series_joints_gone [expr {![string match "*net_1*" $text] && ![string match "*net_2*" $text]}]
check series_other_joints_kept [expr {[string match "*net_3*" $text] && [string match "*net_4*" $text]}]

# The joints' capacitors go to the ends by their place along the resistance: net_1 sits at
# three eighths and net_2 at three quarters, so TOP gets 1 + 0.5 fF to VSS beside its own
# 0.5 fF, and the part of net_1's coupling to TAP that lands on TAP itself is lost.
set top [lsearch -inline -regexp [split $text \n] {^C\S+ TOP VSS }]
check series_top_capacitance [expr {abs([lindex $top 3] - 2.0e-15) < 0.01e-15}]
set tap [lsearch -inline -regexp [split $text \n] {^C\S+ TAP VSS }]
check series_tap_capacitance [expr {abs([lindex $tap 3] - 1.5e-15) < 0.01e-15}]
set across [lsearch -inline -regexp [split $text \n] {^C\S+ TAP TOP }]
check series_across_capacitance [expr {abs([lindex $across 3] - 0.625e-15) < 0.01e-15}]

# REFUSED INPUTS
proc refused {name text pattern} {
    set input [file join $::work $name.spice]
    write_text $input $text
    lassign [merge $input [file join $::work $name-out.spice]] status message
    check $name [expr {$status != 0 && [string match $pattern $message]}]
    check ${name}_nothing_written [expr {![file exists [file join $::work $name-out.spice]]}]
}
refused bad_capacitor ".subckt a X VSS\nC0 X VSS large\n.ends\n" "*cannot read capacitor*"
refused no_model ".subckt a X VSS\nX0 X w=2u l=1u\n.ends\n" "*no model*"
refused no_ends ".subckt a X VSS\nC0 X VSS 1f\n" "*no .ends*"
refused bad_multiplier ".subckt a X VSS\nX0 X VSS cap_cmim l=2u w=2u m=0\n.ends\n" "*bad m*"
refused empty "" "*no .subckt*"
lassign [merge [file join $work missing_file.spice] [file join $work missing-out.spice]] status message
check missing_file_named [expr {$status != 0 && [string match "*cannot read*" $message]}]

# SAME CIRCUIT IN NGSPICE
# The case before and after the merge, at the typical corner, must give the same currents
# and waveform.
proc simulate {netlist name {deckName merge_parallel_bench.sp} {target pair.spice}} {
    set directory [file join $::work $name]
    file mkdir $directory
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set models [file join $kit libs.tech ngspice models]
    file copy -force [file join $kit libs.tech ngspice .spiceinit] [file join $directory .spiceinit]
    file copy -force $netlist [file join $directory $target]
    set deck [read_text [file join $::cases $deckName]]
    set header ""
    foreach {file section} {cornerMOShv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ
            cornerHBT.lib hbt_typ} {
        append header ".lib [file join $models $file] $section\n"
    }
    set lines [split $deck \n]
    write_text [file join $directory bench.sp] \
        [join [concat [lrange $lines 0 0] [list $header] [lrange $lines 1 end]] \n]
    set here [pwd]
    cd $directory
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b bench.sp 2>@1} log]
    cd $here
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\S+)\s+=\s+(\S+)} $line - key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    return [list $status $figures]
}
lassign [simulate [file join $cases merge_parallel_pair.spice] separate] separateStatus separate
lassign [simulate $merged merged] mergedStatus merged
check simulations_run [expr {$separateStatus == 0 && $mergedStatus == 0}]
foreach key {i(vcc) v(out) out_low out_fall out_high} {
    set ok [expr {[dict exists $separate $key] && [dict exists $merged $key]}]
    if {$ok} {
        set one [dict get $separate $key]
        set other [dict get $merged $key]
        set ok [expr {abs($one - $other) <= 1e-3 * abs($one)}]
    }
    check same_$key $ok
}

# The chain's currents move by the four contact heads that the two joints take with them
# (280 Ohm of 24.8 kOhm between TOP and TAP) and by no more.
lassign [simulate [file join $cases merge_parallel_series.spice] segments merge_parallel_series_bench.sp chain.spice] \
    segmentStatus segments
lassign [simulate $chain joined merge_parallel_series_bench.sp chain.spice] joinedStatus joined
check series_simulations_run [expr {$segmentStatus == 0 && $joinedStatus == 0}]
foreach key {i(vtop) i(vtap) i(vbot)} {
    set ok [expr {[dict exists $segments $key] && [dict exists $joined $key]}]
    if {$ok} {
        set one [dict get $segments $key]
        set other [dict get $joined $key]
        set ok [expr {abs($one - $other) <= 0.015 * abs($one)}]
    }
    check series_near_$key $ok
}

puts "merge tests failed: $failures"
exit [expr {$failures > 0}]
