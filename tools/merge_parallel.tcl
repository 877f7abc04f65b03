#!/usr/bin/env tclsh
# usage: tclsh tools/merge_parallel.tcl EXTRACTED.spice OUT.spice

proc fail {message} {
    puts stderr "merge_parallel: $message"
    exit 1
}

# SPICE NUMBERS
proc spiceValue {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text - mantissa suffix]} {
        return ""
    }
    foreach {name scale} $scales {
        if {[string match $name* $suffix]} {
            return [expr {double($mantissa) * $scale}]
        }
    }
    return [expr {double($mantissa)}]
}

proc spiceText {value} {
    if {$value == round($value) && abs($value) < 1e9} {
        return [expr {round($value)}]
    }
    return [format %.6g $value]
}

# READING
proc readLines {path} {
    if {[catch {open $path r} handle]} {
        fail "cannot read $path"
    }
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

# An instance line split into name, nodes, model and parameters in their order
proc parseInstance {line} {
    set words [regexp -all -inline {\S+} $line]
    set first [lsearch -glob $words *=*]
    if {$first < 0} {
        set first [llength $words]
    }
    if {$first < 3} {
        fail "no model in '$line'"
    }
    set parameters {}
    foreach word [lrange $words $first end] {
        if {![regexp {^([^=]+)=(.+)$} $word - key value]} {
            fail "cannot read '$word' in '$line'"
        }
        dict set parameters [string tolower $key] $value
    }
    return [list [lindex $words 0] [lrange $words 1 [expr {$first - 2}]] \
        [lindex $words [expr {$first - 1}]] $parameters]
}

proc isMos {model} {
    return [regexp -nocase {^sg13_(lv|hv)_(nmos|pmos)$} $model]
}

# PARALLEL DEVICES
# Drain and source of a MOS are exchanged where that puts them in order, with their areas
# and perimeters, so that fingers drawn in both directions meet.
set areaKeys {ad as pd ps}

proc instanceKey {nodes model parameters} {
    set sizes {}
    foreach key [lsort [dict keys $parameters]] {
        if {$key eq "m" || $key in $::areaKeys} {
            continue
        }
        set value [dict get $parameters $key]
        set number [spiceValue $value]
        lappend sizes $key=[expr {$number eq "" ? $value : [format %.6g $number]}]
    }
    return [list [string tolower $model] $nodes $sizes]
}

proc normalise {nodes model parameters} {
    if {![isMos $model] || [llength $nodes] != 4} {
        return [list $nodes $parameters]
    }
    lassign $nodes drain gate source bulk
    if {[string compare $drain $source] <= 0} {
        return [list $nodes $parameters]
    }
    set partners {ad as as ad pd ps ps pd}
    set exchanged [dict create]
    foreach {key value} $parameters {
        if {[dict exists $partners $key]} {
            set key [dict get $partners $key]
        }
        dict set exchanged $key $value
    }
    return [list [list $source $gate $drain $bulk] $exchanged]
}

proc multiplier {parameters line} {
    if {![dict exists $parameters m]} {
        return 1.0
    }
    set value [spiceValue [dict get $parameters m]]
    if {$value eq "" || $value <= 0} {
        fail "bad m in '$line'"
    }
    return $value
}

# Areas and perimeters are summed over a group and shared out again by m, which keeps the
# junction totals of the separate instances.
proc addInstance {line} {
    lassign [parseInstance $line] name nodes model parameters
    lassign [normalise $nodes $model $parameters] nodes parameters
    set count [multiplier $parameters $line]
    set key [instanceKey $nodes $model $parameters]
    foreach node $nodes {
        dict set ::block used $node 1
        dict incr ::uses $node
    }
    if {![dict exists $::block groups $key]} {
        set areas [dict create]
        foreach area $::areaKeys {
            if {[dict exists $parameters $area]} {
                set value [spiceValue [dict get $parameters $area]]
                if {$value eq ""} {
                    fail "bad $area in '$line'"
                }
                dict set areas $area [expr {$value * $count}]
            }
        }
        dict set ::block groups $key [llength [dict get $::block items]]
        dict lappend ::block items [list instance $name $nodes $model $parameters $count $areas]
        return
    }

    set index [dict get $::block groups $key]
    set items [dict get $::block items]
    lassign [lindex $items $index] - firstName firstNodes firstModel firstParameters total areas
    foreach area $::areaKeys {
        set here [dict exists $parameters $area]
        if {$here != [dict exists $areas $area]} {
            fail "$name and $firstName differ in having $area"
        }
        if {$here} {
            set value [spiceValue [dict get $parameters $area]]
            dict set areas $area [expr {[dict get $areas $area] + $value * $count}]
        }
    }
    lset items $index [list instance $firstName $firstNodes $firstModel $firstParameters \
        [expr {$total + $count}] $areas]
    dict set ::block items $items
}

# CAPACITORS
proc addCoupling {one other value name} {
    if {$one eq $other} {
        return
    }
    set pair [lsort [list $one $other]]
    if {![dict exists $::block capacitors $pair]} {
        dict set ::block capacitors $pair [list $name 0.0]
    }
    lassign [dict get $::block capacitors $pair] first total
    dict set ::block capacitors $pair [list $first [expr {$total + $value}]]
}

# Capacitors between one pair of nets are summed into the first of them.
proc addCapacitor {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 4} {
        fail "cannot read capacitor '$line'"
    }
    lassign $words name plus minus valueText
    set value [spiceValue $valueText]
    if {$value eq "" || $value < 0} {
        fail "cannot read capacitor '$line'"
    }
    dict incr ::counts capacitors
    dict set ::counts capacitance [expr {[dict get $::counts capacitance] + $value}]
    addCoupling $plus $minus $value $name
}

# SERIES RESISTOR SEGMENTS
# Two rppd segments of one width that meet on a net that nothing else touches are one
# resistor, drawn in pieces with metal between their contact heads, and are written as one
# device of their summed length, as LVS and the schematic count it. Every segment would
# otherwise bring its own r3_cmc internal and thermal nodes into the deck. The joint's two
# contact heads (35e-6/w Ohm each in the kit's model) go with it, which takes up to 1.4%
# off a resistor of many segments. The joint's capacitors are shared out between the ends
# by the joint's place along the length.

proc isSegment {item} {
    if {[lindex $item 0] ne "instance"} {
        return 0
    }
    lassign $item - name nodes model parameters count
    return [expr {[string tolower $model] eq "rppd" && [llength $nodes] == 3 && $count == 1.0
        && ![dict exists $parameters m] && [dict exists $parameters l] && [dict exists $parameters w]
        && [spiceValue [dict get $parameters l]] ne "" && [spiceValue [dict get $parameters w]] ne ""}]
}

proc mergeSeries {ports} {
    set fresh 0
    while 1 {
        set items [dict get $::block items]
        set ends [dict create]
        for {set index 0} {$index < [llength $items]} {incr index} {
            set item [lindex $items $index]
            if {[isSegment $item]} {
                foreach node [lrange [lindex $item 2] 0 1] {
                    dict lappend ends $node $index
                }
            }
        }

        # a joint of two segments alike
        set found ""
        dict for {joint indices} $ends {
            if {[llength $indices] != 2 || [lindex $indices 0] == [lindex $indices 1]
                    || $joint in $ports || $joint eq "0" || [dict get $::uses $joint] != 2} {
                continue
            }
            lassign $indices first second
            set one [lindex $items $first]
            set other [lindex $items $second]
            set oneParameters [lindex $one 4]
            set otherParameters [lindex $other 4]
            if {[lindex $one 2 2] ne [lindex $other 2 2]
                    || abs([spiceValue [dict get $oneParameters w]] - [spiceValue [dict get $otherParameters w]]) > 1e-12
                    || [dict keys $oneParameters] ne [dict keys $otherParameters]} {
                continue
            }
            set alike 1
            dict for {key value} $oneParameters {
                if {$key ni {l w} && $value ne [dict get $otherParameters $key]} {
                    set alike 0
                }
            }
            if {$alike} {
                set found [list $joint $first $second]
                break
            }
        }
        if {$found eq ""} {
            return
        }

        # one device in place of the two
        lassign $found joint first second
        lassign [lindex $items $first] - name oneNodes model parameters
        lassign [lindex $items $second] - - otherNodes
        set near [lindex [lsearch -all -inline -not -exact [lrange $oneNodes 0 1] $joint] 0]
        set far [lindex [lsearch -all -inline -not -exact [lrange $otherNodes 0 1] $joint] 0]
        set oneLength [spiceValue [dict get $parameters l]]
        set otherLength [spiceValue [dict get [lindex $items $second 4] l]]
        set length [expr {$oneLength + $otherLength}]
        set share [expr {$oneLength / $length}]
        dict set parameters l [format %.6g $length]
        lset items $first [list instance $name [list $near $far [lindex $oneNodes 2]] $model $parameters 1.0 {}]
        set items [lreplace $items $second $second]
        set kept {}
        foreach item $items {
            if {!([lindex $item 0] eq "tie" && [lindex $item 2] eq $joint)} {
                lappend kept $item
            }
        }
        dict set ::block items $kept

        # joint capacitors to the ends
        set moved [dict create]
        dict for {pair entry} [dict get $::block capacitors] {
            if {$joint in $pair} {
                dict set moved $pair $entry
            }
        }
        dict for {pair entry} $moved {
            dict unset ::block capacitors $pair
            set neighbour [lindex [lsearch -all -inline -not -exact $pair $joint] 0]
            set value [lindex $entry 1]
            addCoupling $near $neighbour [expr {$value * (1.0 - $share)}] Cs$fresh
            incr fresh
            addCoupling $far $neighbour [expr {$value * $share}] Cs$fresh
            incr fresh
        }
        dict unset ::uses $joint
        dict unset ::block used $joint
        dict incr ::counts joints
    }
}

# A net that touches only capacitors and a tie of 1 TOhm or more to ground (which the
# extraction adds for DC) is a floating piece of metal. It is removed by the star-mesh
# transform, which gives each pair of its neighbours the series coupling through it and is
# exact for charge moved by the transient. The floating nodes made the ring's transient
# about 1.6 times slower.
proc foldFloating {ports} {
    set coupling [dict create]
    dict for {pair entry} [dict get $::block capacitors] {
        lassign $pair one other
        lassign $entry - value
        dict set coupling $one $other $value
        dict set coupling $other $one $value
    }
    set floating {}
    foreach net [lsort [dict keys $coupling]] {
        if {$net ni $ports && $net ne "0" && ![dict exists $::block used $net]} {
            lappend floating $net
        }
    }

    set direct 0.0
    dict for {pair entry} [dict get $::block capacitors] {
        if {[lindex $pair 0] ni $floating && [lindex $pair 1] ni $floating} {
            set direct [expr {$direct + [lindex $entry 1]}]
        }
    }

    foreach net $floating {
        set arms [dict get $coupling $net]
        dict unset coupling $net
        set total 0.0
        dict for {neighbour value} $arms {
            set total [expr {$total + $value}]
            dict unset coupling $neighbour $net
        }
        set neighbours [dict keys $arms]
        for {set i 0} {$i < [llength $neighbours]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $neighbours]} {incr j} {
                set one [lindex $neighbours $i]
                set other [lindex $neighbours $j]
                set added [expr {[dict get $arms $one] * [dict get $arms $other] / $total}]
                set value [expr {[dict exists $coupling $one $other] ? [dict get $coupling $one $other] : 0.0}]
                dict set coupling $one $other [expr {$value + $added}]
                dict set coupling $other $one [expr {$value + $added}]
            }
        }
    }

    # capacitors kept under their first names, new couplings named Cf
    set kept [dict create]
    set fresh 0
    dict for {one row} $coupling {
        dict for {other value} $row {
            set pair [lsort [list $one $other]]
            if {[dict exists $kept $pair]} {
                continue
            }
            if {[dict exists $::block capacitors $pair]} {
                set name [lindex [dict get $::block capacitors $pair] 0]
            } else {
                set name Cf$fresh
                incr fresh
            }
            dict set kept $pair [list $name $value]
        }
    }
    dict set ::block capacitors $kept
    dict set ::block floating $floating

    # Folding can only add to the capacitors between the nets that stay.
    set written 0.0
    dict for {pair entry} $kept {
        set written [expr {$written + [lindex $entry 1]}]
    }
    if {$written < $direct * (1.0 - 1e-9)} {
        fail "[format %.4g $written] F written against [format %.4g $direct] F between the nets kept"
    }
    dict incr ::counts floating [llength $floating]
}

# WRITING
# Capacitors under 10 aF are left out after the fold. The series couplings through a
# floating net come in every pair of its neighbours, which took the v2i from 1340 to 2575
# capacitors, and the 1863 under 10 aF (0.6 fF in all) made one ring transient about 1.4
# times slower.
set smallest 1e-17

proc writeBlock {ports} {
    mergeSeries $ports
    foldFloating $ports
    set text ""
    foreach item [dict get $::block items] {
        switch [lindex $item 0] {
            line {
                append text [lindex $item 1] \n
            }
            tie {
                lassign $item - line net
                if {$net ni [dict get $::block floating]} {
                    append text $line \n
                }
            }
            instance {
                lassign $item - name nodes model parameters count areas
                dict incr ::counts written
                set words [concat [list $name] $nodes [list $model]]
                foreach {key value} $parameters {
                    if {$key eq "m"} {
                        continue
                    }
                    if {$key in $::areaKeys} {
                        set value [format %.6g [expr {[dict get $areas $key] / $count}]]
                    }
                    lappend words $key=$value
                }
                if {$count != 1.0 || [dict exists $parameters m]} {
                    lappend words m=[spiceText $count]
                }
                append text [join $words] \n
            }
        }
    }
    foreach pair [lsort [dict keys [dict get $::block capacitors]]] {
        lassign [dict get $::block capacitors $pair] name value
        if {$value < $::smallest} {
            dict incr ::counts dropped
            dict set ::counts droppedCapacitance [expr {[dict get $::counts droppedCapacitance] + $value}]
            continue
        }
        dict incr ::counts writtenCapacitors
        dict set ::counts writtenCapacitance [expr {[dict get $::counts writtenCapacitance] + $value}]
        append text "$name [join $pair] [format %.6g $value]\n"
    }
    return $text
}

if {$argc != 2} {
    fail "usage: tclsh tools/merge_parallel.tcl EXTRACTED.spice OUT.spice"
}
lassign $argv inputPath outputPath
set lines [readLines $inputPath]

set counts [dict create instances 0 written 0 capacitors 0 writtenCapacitors 0 capacitance 0.0 \
    writtenCapacitance 0.0 floating 0 blocks 0 dropped 0 droppedCapacitance 0.0 joints 0]
set text "* parallel devices merged, series resistor segments joined and floating nets folded by tools/merge_parallel.tcl from [file tail $inputPath]\n"
set inside 0

foreach line $lines {
    set trimmed [string trim $line]
    set letter [string tolower [string index $trimmed 0]]
    if {[regexp -nocase {^\.subckt\s} $trimmed]} {
        if {$inside} {
            fail "nested .subckt in $inputPath"
        }
        set inside 1
        dict incr counts blocks
        set ports [lrange [regexp -all -inline {\S+} $trimmed] 2 end]
        set block [dict create items {} groups {} capacitors {} used {}]
        set uses [dict create]
        append text $line \n
        continue
    }
    if {!$inside} {
        append text $line \n
        continue
    }
    if {[regexp -nocase {^\.ends} $trimmed]} {
        set inside 0
        append text [writeBlock $ports] $line \n
        continue
    }

    switch -- $letter {
        c {
            addCapacitor $trimmed
        }
        x - m {
            dict incr counts instances
            addInstance $trimmed
        }
        r {
            set words [regexp -all -inline {\S+} $trimmed]
            set value [expr {[llength $words] == 4 ? [spiceValue [lindex $words 3]] : ""}]
            if {$value ne "" && $value >= 1e12 && [lindex $words 2] eq "0"} {
                dict lappend block items [list tie $line [lindex $words 1]]
            } else {
                foreach node [lrange $words 1 2] {
                    dict set block used $node 1
                    dict incr uses $node
                }
                dict lappend block items [list line $line]
            }
        }
        default {
            if {$trimmed ne "" && $letter ni {* .}} {
                foreach word [lrange [regexp -all -inline {\S+} $trimmed] 1 end] {
                    dict set block used $word 1
                    dict incr uses $word
                }
            }
            dict lappend block items [list line $line]
        }
    }
}
if {$inside} {
    fail "no .ends in $inputPath"
}
if {[dict get $counts blocks] == 0} {
    fail "no .subckt in $inputPath"
}

set handle [open $outputPath w]
puts -nonewline $handle $text
close $handle
set total [dict get $counts capacitance]
puts [format "%s: %d instances into %d, %d capacitors into %d, %d floating nets folded, %.2f of %.2f fF kept (%.0f%%), %d under %g aF dropped (%.2f fF), %d resistor joints merged" \
    [file tail $outputPath] [dict get $counts instances] [dict get $counts written] \
    [dict get $counts capacitors] [dict get $counts writtenCapacitors] [dict get $counts floating] \
    [expr {[dict get $counts writtenCapacitance] * 1e15}] [expr {$total * 1e15}] \
    [expr {$total > 0 ? 100.0 * [dict get $counts writtenCapacitance] / $total : 0.0}] \
    [dict get $counts dropped] [expr {$smallest * 1e18}] [expr {[dict get $counts droppedCapacitance] * 1e15}] \
    [dict get $counts joints]]
