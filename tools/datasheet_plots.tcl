#!/usr/bin/env tclsh
# usage: tclsh tools/datasheet_plots.tcl ?-build DIR? ?-out DIR?

proc fail {message} {
    puts stderr "datasheet plots: $message"
    exit 1
}

proc readText {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc writeText {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The last "name = value" line of a bench log
proc printed {path name} {
    set value ""
    foreach line [split [readText $path] "\n"] {
        if {[regexp "^\\s*$name\\s+=\\s+(\\S+)\\s*\$" $line -> found]} {
            set value $found
        }
    }
    if {![string is double -strict $value]} {
        fail "$path prints no number for $name"
    }
    return $value
}

proc python {args} {
    set command [list env PYTHONPATH=[file join $::root python] $::python {*}$args]
    if {[catch {exec {*}$command 2>@1} output]} {
        fail "[join $args] failed: $output"
    }
    return $output
}

# OPTIONS
set root [pwd]
set buildDir build
set outDir doc
foreach {option value} $argv {
    switch -- $option {
        -build {set buildDir $value}
        -out {set outDir $value}
        default {fail "unknown option $option (usage: tclsh tools/datasheet_plots.tcl ?-build DIR? ?-out DIR?)"}
    }
}
if {[llength $argv] % 2} {
    fail "[lindex $argv end] needs a value"
}
set python [expr {[info exists env(PYTHON)] && $env(PYTHON) ne "" ? $env(PYTHON) : "python3"}]
set spec [file join $buildDir signoff pll spec]
if {![regexp -line {^commit ([0-9a-f]{7})} [readText [file join $buildDir ci run.txt]] -> commit]} {
    fail "[file join $buildDir ci run.txt] has no commit line"
}
set corners [regexp -all -inline {\[\[corner\]\]\s*name\s*=\s*"(\w+)"} [readText signoff/pll.limits.toml]]
set corners [lmap {whole name} $corners {set name}]
if {[llength $corners] == 0} {
    fail "signoff/pll.limits.toml names no corner"
}

# TUNING CURVES
set logs {}
foreach corner $corners {
    lappend logs --log $corner=[file join $spec ring $corner run.log]
}
python -m umber_pulse.plot tuning {*}$logs --out [file join $outDir tuning_curves.png] \
    --title "Ring bench at v2i code 15, CI run of $commit"

# LOCK TRANSIENT
# The model bench keeps each N's lock deck with its fitted parameters but no waveforms, so
# the deck of N = 29 at typical is run again with a wrdata line after its measures.
set source [file join $spec model typical]
set work [file join $buildDir datasheet lock]
file delete -force $work
file mkdir $work
foreach name {lock29.sp vcoband.osdi ctrl_cosim29} {
    if {![file isfile [file join $source $name]]} {
        fail "no $name in $source"
    }
    file copy [file join $source $name] $work
}
set deck [readText [file join $work lock29.sp]]
set anchor "echo \"lock_us = \$&lock_us\"\n"
if {[string first $anchor $deck] < 0} {
    fail "[file join $source lock29.sp] does not print lock_us as expected"
}
set deck [string map [list $anchor "${anchor}set wr_singlescale\nset wr_vecnames\nwrdata lock.data v(vtune) v(b2) v(b1) v(b0) v(preset) v(lock)\n"] $deck]
writeText [file join $work lock29.sp] $deck
if {[catch {exec sh -c "cd '$work' && exec ngspice -b lock29.sp > lock29.log 2>&1"} message]} {
    fail "the lock deck failed again ([file join $work lock29.log]): $message"
}
set again [printed [file join $work lock29.log] lock_us]
set recorded [printed [file join $spec model typical command.log] lock_us_29]
if {abs($again - $recorded) > 0.01} {
    fail "the lock deck gave $again us now against $recorded us in the run"
}
if {![regexp -line {^\.param vdd=(\S+)} $deck -> vdd]} {
    fail "[file join $source lock29.sp] sets no vdd"
}
python -m umber_pulse.plot lock --data [file join $work lock.data] --out [file join $outDir lock_transient.png] \
    --vdd $vdd \
    --title "Model lock run from enable, typical, N = 29, CI run of $commit ($again us)"

# PHASE NOISE
# The budget is computed again from the files that the model bench left at slow, and must
# give the run's own total.
set output [python -m umber_pulse.budget [file join $spec model slow] --plot [file join $outDir phase_noise.png] \
    --title "Noise budget at slow, N = 29, CI run of $commit (estimate)"]
if {![regexp -line {^rj_ps = (\S+)$} $output -> total]} {
    fail "the noise budget printed no rj_ps"
}
set recorded [printed [file join $spec model slow command.log] rj_ps]
if {abs($total - $recorded) > 0.001} {
    fail "the noise budget gives $total ps now against $recorded ps in the run"
}

puts "datasheet plots: tuning_curves.png, lock_transient.png and phase_noise.png in $outDir from commit $commit"
