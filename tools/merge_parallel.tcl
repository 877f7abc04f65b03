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

# MERGING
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
    set parameters $exchanged
    return [list [list $source $gate $drain $bulk] $parameters]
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

if {$argc != 2} {
    fail "usage: tclsh tools/merge_parallel.tcl EXTRACTED.spice OUT.spice"
}
lassign $argv inputPath outputPath
set lines [readLines $inputPath]

# Each output line is a literal line or a group of instances or of capacitors, in the order
# in which the first of the group came.
set output {}
set groups [dict create]
set capacitors [dict create]
set inside 0
set blocks 0
set counts [dict create instances 0 capacitors 0 capacitance 0.0]

foreach line $lines {
    set trimmed [string trim $line]
    set letter [string tolower [string index $trimmed 0]]
    if {[regexp -nocase {^\.subckt\s} $trimmed]} {
        if {$inside} {
            fail "nested .subckt in $inputPath"
        }
        set inside 1
        incr blocks
        lappend output [list line $line]
        continue
    }
    if {[regexp -nocase {^\.ends} $trimmed]} {
        set inside 0
        set groups [dict create]
        set capacitors [dict create]
        lappend output [list line $line]
        continue
    }
    if {!$inside || $trimmed eq "" || $letter in {* .}} {
        lappend output [list line $line]
        continue
    }

    if {$letter eq "c"} {
        set words [regexp -all -inline {\S+} $trimmed]
        if {[llength $words] != 4} {
            fail "cannot read capacitor '$line'"
        }
        lassign $words name plus minus valueText
        set value [spiceValue $valueText]
        if {$value eq ""} {
            fail "cannot read capacitor '$line'"
        }
        dict incr counts capacitors
        dict set counts capacitance [expr {[dict get $counts capacitance] + $value}]
        set key [lsort [list $plus $minus]]
        if {[dict exists $capacitors $key]} {
            set index [dict get $capacitors $key]
            lassign [lindex $output $index] - name plus minus total
            lset output $index [list capacitor $name $plus $minus [expr {$total + $value}]]
            continue
        }
        dict set capacitors $key [llength $output]
        lappend output [list capacitor $name $plus $minus $value]
        continue
    }

    if {$letter ne "x" && $letter ne "m"} {
        lappend output [list line $line]
        continue
    }
    dict incr counts instances
    lassign [parseInstance $trimmed] name nodes model parameters
    lassign [normalise $nodes $model $parameters] nodes parameters
    set count [multiplier $parameters $line]
    set key [instanceKey $nodes $model $parameters]
    if {![dict exists $groups $key]} {
        set areas [dict create]
        foreach area $areaKeys {
            if {[dict exists $parameters $area]} {
                set value [spiceValue [dict get $parameters $area]]
                if {$value eq ""} {
                    fail "bad $area in '$line'"
                }
                dict set areas $area [expr {$value * $count}]
            }
        }
        dict set groups $key [llength $output]
        lappend output [list instance $name $nodes $model $parameters $count $areas]
        continue
    }

    # Areas and perimeters are summed over the group and shared out again by m, which
    # keeps the junction totals of the separate instances.
    set index [dict get $groups $key]
    lassign [lindex $output $index] - firstName firstNodes firstModel firstParameters total areas
    foreach area $areaKeys {
        set here [dict exists $parameters $area]
        if {$here != [dict exists $areas $area]} {
            fail "$name and $firstName differ in having $area"
        }
        if {$here} {
            dict set areas $area [expr {[dict get $areas $area] + [spiceValue [dict get $parameters $area]] * $count}]
        }
    }
    lset output $index [list instance $firstName $firstNodes $firstModel $firstParameters \
        [expr {$total + $count}] $areas]
}
if {$inside} {
    fail "no .ends in $inputPath"
}
if {$blocks == 0} {
    fail "no .subckt in $inputPath"
}

# WRITING
set written 0
set writtenCapacitors 0
set writtenCapacitance 0.0
set text "* parallel devices merged by tools/merge_parallel.tcl from [file tail $inputPath]\n"
foreach item $output {
    switch [lindex $item 0] {
        line {
            append text [lindex $item 1] \n
        }
        capacitor {
            lassign $item - name plus minus value
            incr writtenCapacitors
            set writtenCapacitance [expr {$writtenCapacitance + $value}]
            append text "$name $plus $minus [format %.6g $value]\n"
        }
        instance {
            lassign $item - name nodes model parameters count areas
            incr written
            set words [concat [list $name] $nodes [list $model]]
            foreach {key value} $parameters {
                if {$key eq "m"} {
                    continue
                }
                if {$key in $areaKeys} {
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

# Capacitance in and out must agree, to guard the merge against a dropped line.
set capacitance [dict get $counts capacitance]
if {abs($writtenCapacitance - $capacitance) > 1e-6 * max($capacitance, 1e-18)} {
    fail "capacitance written [format %.4g $writtenCapacitance] F against [format %.4g $capacitance] F read"
}

set handle [open $outputPath w]
puts -nonewline $handle $text
close $handle
puts [format "%s: %d instances into %d, %d capacitors into %d, %.2f fF kept" \
    [file tail $outputPath] [dict get $counts instances] $written [dict get $counts capacitors] \
    $writtenCapacitors \
    [expr {$capacitance * 1e15}]]
