#!/usr/bin/env tclsh
# Usage: tclsh tools/crossings.tcl run ?CROSSING ...? ?BENCH ...? | report OUTPUT ?RUNS? ?--previous FILE?
#
# run:    the named block benches (all by default) at the named crossings (all by default), one
#         ngspice at a time, each in build/crossings/CROSSING/BENCH with its exit status and
#         CPU time.
# report: judges the printed figures of those runs (in RUNS, build/crossings by default)
#         against the rows that hold them at the corners and writes the Markdown file OUTPUT.
#         With --previous, a bench that has no run at any crossing keeps its section and its
#         misses from FILE, an earlier report, and the report names it as carried.

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

set root [pwd]
source [file join $root tools crossing_table.tcl]
set runRoot [file join $root build crossings]

# The ring runs first, because the divider is clocked 5% above the ring's saturated
# frequency at the same crossing.
set benches {ring mmd pulsegen div23_cml div23_tspc cml2cmos cmos2cml cmlbuf v2i lpf pfd refrx ldo bias}
set crossingOrder {passives_fast_mos_slow slow_cold fast_hot_low passives_slow_mos_fast}
if {[lsort $crossingOrder] ne [lsort [dict keys $crossings]]} {
    fail "the run order does not list the crossings of tools/crossing_table.tcl"
}

proc readText {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# FIGURES OF ONE LOG
# A figure is a line "name = number", as the sign-off command reads it; the last one wins.
# Measure lines pad the name to a column, which marks the names that are only steps.
proc figures {logPath {stepsName ""}} {
    if {$stepsName ne ""} {
        upvar $stepsName steps
    }
    set steps {}
    set result {}
    if {![file exists $logPath]} {
        return $result
    }
    foreach line [split [readText $logPath] \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)(\s*)=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(\s|$)} $line -> name pad value]} {
            dict set result $name $value
            if {[string length $pad] > 1} {
                lappend steps $name
            }
        }
    }
    return $result
}

proc writeText {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# RUN
proc runOne {crossing bench args} {
    global root runRoot
    set runDir [file join $runRoot $crossing $bench]
    file delete -force $runDir
    file mkdir $runDir
    set timing [file join $runDir time.txt]
    set command [list /usr/bin/time -f "%U %S" -o $timing tclsh tools/bench.tcl $bench $crossing $runDir {*}$args]
    puts "crossings: $bench at $crossing $args"
    set status [catch {exec -ignorestderr {*}$command > [file join $runDir bench.log] 2>@1} message]
    set cpu ""
    if {[file exists $timing]} {
        foreach line [split [readText $timing] \n] {
            if {[regexp {^([0-9.]+) ([0-9.]+)$} $line -> user system]} {
                set cpu [format %.0f [expr {$user + $system}]]
            }
        }
    }
    set state [expr {$status ? "failed" : "ran"}]
    if {[catch {exec git -C $root describe --always --dirty --abbrev=7} commit]} {
        set commit unknown
    }
    writeText [file join $runDir status.txt] "status $state\ncpu_s $cpu\nparameters {$args}\ncommit $commit\n"
    puts "crossings: $bench at $crossing $state, $cpu s of CPU"
}

proc runCrossing {crossing chosen} {
    global runRoot
    foreach bench $chosen {
        set extra {}
        if {$bench eq "mmd"} {
            set ring [figures [file join $runRoot $crossing ring run.log]]
            if {[dict exists $ring f_sat_ghz]} {
                set clock [format %.4g [expr {1.05e9 * [dict get $ring f_sat_ghz]}]]
                set extra [list fclock_max=$clock]
            }
        }
        runOne $crossing $bench {*}$extra
    }
}

# ROWS
# Rows of kind spec from the sign-off configuration and its locked limits, keyed by figure.
# Rows held at named corners only are left out, because a crossing is none of them.
proc rows {} {
    global root
    set result {}
    foreach file {signoff/pll.limits.toml signoff/pll.toml} {
        set text [readText [file join $root $file]]
        foreach block [lrange [split [string map [list {[[} \x01] $text] \x01] 1 end] {
            if {![string match {spec]]*} $block]} {
                continue
            }
            set row [dict create file $file]
            foreach line [split $block \n] {
                if {[regexp {^\s*(\w+)\s*=\s*"([^"]*)"} $line -> key value]} {
                    dict set row $key $value
                } elseif {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]} {
                    dict set row $key $value
                } elseif {[regexp {^\s*corners\s*=} $line]} {
                    dict set row corners 1
                } elseif {[regexp {^\s*stretch\s*=\s*true} $line]} {
                    dict set row stretch 1
                }
            }
            if {[dict exists $row corners] || [dict exists $row stretch] || ![dict exists $row figure]} {
                continue
            }
            dict lappend result [dict get $row figure] $row
        }
    }
    return $result
}

proc limitText {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$unit"
    } elseif {[dict exists $row min]} {
        return ">= [dict get $row min]$unit"
    }
    return "<= [dict get $row max]$unit"
}

proc judge {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return missed
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return missed
    }
    return met
}

proc number {value} {
    if {$value == 0} {
        return 0
    }
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 1000 || $magnitude < 0.01} {
        return [format %.3g $value]
    }
    return [format %.4g $value]
}

# REPORT
# Sections and misses of an earlier report, keyed by bench
proc previousReport {path} {
    set sections {}
    set misses {}
    set text [readText $path]
    foreach line [split $text \n] {
        if {[regexp {^- (\w+) at } $line -> bench]} {
            dict lappend misses $bench [string range $line 2 end]
        }
    }
    set parts [split [string map [list "\n### " \x01] $text] \x01]
    foreach part [lrange $parts 1 end] {
        set bench [lindex [split $part \n] 0]
        set body [string trim [join [lrange [split $part \n] 1 end] \n]]
        regsub {^Not rerun for this report\.[^\n]*\n+} $body {} body
        dict set sections $bench $body
    }
    return [list $sections $misses]
}

proc report {output {previous ""}} {
    global crossings crossingOrder benches runRoot
    set rowTable [rows]
    set carriedSections {}
    set carriedMisses {}
    if {$previous ne ""} {
        if {![file exists $previous]} {
            fail "no earlier report $previous"
        }
        lassign [previousReport $previous] carriedSections carriedMisses
    }
    set carried {}
    foreach bench $benches {
        if {![llength [glob -nocomplain [file join $runRoot * $bench status.txt]]] && [dict exists $carriedSections $bench]} {
            lappend carried $bench
        }
    }

    set text "<!-- generated by tools/crossings.tcl (make crossings) from the runs in build/crossings; do not edit -->\n"
    append text "# Crossing runs\n\n"
    append text "Each block's shortest bench was run once at four crossings of the corner ranges, outside the sign-off command, by `make crossings` (tools/crossings.tcl, one ngspice process at a time). "
    append text "A printed figure is judged against the row that holds it at the corners. "
    append text "Rows held at named corners only and stretch rows are left out. "
    append text "A bench that exits non-zero or was not run counts as a miss, and so does a row whose figure a finished run did not print.\n\n"
    if {[llength $carried]} {
        append text "The benches [join $carried {, }] were not rerun for this report. Their figures and misses are carried from the previous version of this document.\n\n"
    }

    append text "## Crossings\n\n"
    append text "| Crossing | MOS | Resistors | Capacitors | HBT | Temperature | Supplies | Reason |\n"
    append text "|---|---|---|---|---|---|---|---|\n"
    foreach crossing $crossingOrder {
        set entry [dict get $crossings $crossing]
        set header [file join $runRoot $crossing ring header.spice]
        set supplies "[dict get $entry supply] corner's"
        if {[file exists $header]} {
            set headerText [readText $header]
            if {[regexp {\.param vdd=([0-9.]+)} $headerText -> vdd] && [regexp {\.param vcc=([0-9.]+)} $headerText -> vcc]} {
                set supplies "vdd $vdd V, vcc $vcc V"
            }
        }
        append text "| $crossing | [dict get $entry process] | [dict get $entry res] | [dict get $entry cap] | [dict get $entry hbt] | [dict get $entry temp] C | $supplies | [dict get $entry reason] |\n"
    }
    append text "\n"

    # summary first, then the figures of every bench
    set summary {}
    set details ""
    set misses 0
    foreach bench $benches {
        append details "### $bench\n\n"
        if {$bench in $carried} {
            append details "Not rerun for this report. The figures are those of the previous version.\n\n"
            append details "[dict get $carriedSections $bench]\n\n"
            if {[dict exists $carriedMisses $bench]} {
                foreach item [dict get $carriedMisses $bench] {
                    lappend summary $item
                    incr misses
                }
            }
            continue
        }
        set commits {}
        append details "| Figure | [join $crossingOrder { | }] | Row |\n"
        append details "|---|[string repeat ---| [llength $crossingOrder]]---|\n"
        set allFigures {}
        set logs {}
        foreach crossing $crossingOrder {
            set runDir [file join $runRoot $crossing $bench]
            set status "not run"
            set cpu ""
            set parameters {}
            if {[file exists [file join $runDir status.txt]]} {
                set statusText [readText [file join $runDir status.txt]]
                regexp {status (\S+)} $statusText -> status
                regexp {cpu_s (\S*)} $statusText -> cpu
                regexp {parameters \{([^\}]*)\}} $statusText -> parameters
                if {[regexp {commit (\S+)} $statusText -> commit] && $commit ni $commits} {
                    lappend commits $commit
                }
            }
            set found [figures [file join $runDir run.log] steps]
            dict set logs $crossing [dict create status $status cpu $cpu figures $found parameters $parameters]
            foreach name [dict keys $found] {
                if {$name ni $allFigures && ($name ni $steps || [dict exists $rowTable $bench.$name])} {
                    lappend allFigures $name
                }
            }
        }
        foreach figure [dict keys $rowTable] {
            if {[string match $bench.* $figure] && [string range $figure [string length $bench.] end] ni $allFigures} {
                lappend allFigures [string range $figure [string length $bench.] end]
            }
        }
        foreach name $allFigures {
            set heldBy {}
            if {[dict exists $rowTable $bench.$name]} {
                set heldBy [dict get $rowTable $bench.$name]
            }
            set line "| $name |"
            foreach crossing $crossingOrder {
                set log [dict get $logs $crossing]
                set found [dict get $log figures]
                if {[dict exists $found $name]} {
                    set value [dict get $found $name]
                    set cell [number $value]
                    foreach row $heldBy {
                        if {[judge $row $value] eq "missed"} {
                            set cell "**$cell missed**"
                            incr misses
                            lappend summary "$bench at $crossing: row [dict get $row name] ([limitText $row]) missed, $name = [number $value]"
                            break
                        }
                    }
                } elseif {[llength $heldBy] && [dict get $log status] eq "ran"} {
                    set cell "**none**"
                    incr misses
                    lappend summary "$bench at $crossing: $name not printed, so row [dict get [lindex $heldBy 0] name] missed"
                } else {
                    set cell ""
                }
                append line " $cell |"
            }
            set rowNames {}
            foreach row $heldBy {
                lappend rowNames "[dict get $row name] ([limitText $row])"
            }
            append line " [join $rowNames {, }] |\n"
            append details $line
        }
        set runLine "| run |"
        set cpuLine "| CPU s |"
        foreach crossing $crossingOrder {
            set log [dict get $logs $crossing]
            set status [dict get $log status]
            if {$status eq "ran"} {
                append runLine " ran |"
            } else {
                append runLine " **$status** |"
                incr misses
                lappend summary "$bench at $crossing: bench $status"
            }
            append cpuLine " [dict get $log cpu] |"
        }
        append details "$runLine |\n$cpuLine |\n"
        set notes {}
        foreach crossing $crossingOrder {
            set parameters [dict get [dict get $logs $crossing] parameters]
            if {$parameters ne ""} {
                lappend notes "$crossing: [join $parameters {, }]"
            } elseif {$bench eq "mmd" && [dict get [dict get $logs $crossing] status] ne "not run"} {
                lappend notes "$crossing: no ring f_sat_ghz, so the clock followed the supply rule of the deck"
            }
        }
        if {[llength $notes]} {
            append details "\nParameters set for the run: [join $notes {; }].\n"
        }
        if {[llength $commits]} {
            append details "\nRun at commit [join $commits {, }].\n"
        }
        append details "\n"
    }

    append text "## Misses\n\n"
    if {[llength $summary]} {
        foreach item $summary {
            append text "- $item\n"
        }
    } else {
        append text "Every row was met at every crossing.\n"
    }
    append text "\n## Figures\n\n"
    append text "A bold figure misses its row. Intermediate measures that no row holds are left out. The divider (mmd) is clocked 5% above the ring's f_sat_ghz at the same crossing, as at the corners.\n\n"
    append text $details
    writeText $output $text
    puts "crossings: [llength $summary] misses written to $output"
}

# MAIN
set mode [lindex $argv 0]
switch -- $mode {
    run {
        set chosen {}
        set chosenBenches {}
        foreach name [lrange $argv 1 end] {
            if {[dict exists $crossings $name]} {
                lappend chosen $name
            } elseif {$name in $benches} {
                lappend chosenBenches $name
            } else {
                fail "$name is neither a crossing of tools/crossing_table.tcl nor a block bench"
            }
        }
        if {![llength $chosen]} {
            set chosen $crossingOrder
        }
        if {![llength $chosenBenches]} {
            set chosenBenches $benches
        }
        foreach crossing $chosen {
            runCrossing $crossing $chosenBenches
        }
    }
    report {
        set arguments [lrange $argv 1 end]
        set previous ""
        set at [lsearch -exact $arguments --previous]
        if {$at >= 0} {
            set previous [lindex $arguments [expr {$at + 1}]]
            if {$previous eq ""} {
                fail "--previous needs a file"
            }
            set arguments [lreplace $arguments $at [expr {$at + 1}]]
        }
        if {[llength $arguments] ni {1 2}} {
            fail "usage: tclsh tools/crossings.tcl report OUTPUT ?RUNS? ?--previous FILE?"
        }
        if {[llength $arguments] == 2} {
            set runRoot [file normalize [lindex $arguments 1]]
        }
        report [lindex $arguments 0] $previous
    }
    default {
        fail "usage: tclsh tools/crossings.tcl run ?CROSSING ...? ?BENCH ...? | report OUTPUT ?RUNS? ?--previous FILE?"
    }
}
