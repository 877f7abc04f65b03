#!/usr/bin/env tclsh
# Runs one bench at one corner outside the sign-off command, with the same environment.
#
#   tclsh tools/bench.tcl ?-schematic? BENCH CORNER RUNDIR ?NAME=VALUE ...?
#
# BENCH is a deck in benches/ (ring, pfd, ...), a path to a deck, or one of the command
# benches (loop, reff).
# The cells are those of signoff/pll.toml: a drawn cell's extraction where a [[cell]] entry
# names one, and build/netlist for the rest. -schematic takes every cell from build/netlist,
# with the estimated wire loads.
# The corner is read from the locked limits, so the header matches the one that sign-off writes.
# CORNER may also name a crossing of tools/crossing_table.tcl, which takes its supplies from
# the limits' slow or fast corner. NAME=VALUE pairs become .param lines ahead of a deck's
# control section, where they override the deck's own value of that parameter.

proc fail {message} {
    puts stderr "bench: $message"
    exit 1
}

set schematic 0
if {[lindex $argv 0] eq "-schematic"} {
    set schematic 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] < 3} {
    fail "usage: tclsh tools/bench.tcl ?-schematic? BENCH CORNER RUNDIR ?NAME=VALUE ...?"
}
lassign $argv bench corner runDir
set overrides {}
foreach pair [lrange $argv 3 end] {
    if {![regexp {^(\w+)=([-0-9.eE+]+)$} $pair -> name value]} {
        fail "not a NAME=VALUE parameter: $pair"
    }
    lappend overrides $name $value
}
set root [pwd]
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set models [file join $kit libs.tech ngspice models]

# CORNER FROM THE LIMITS
set handle [open signoff/pll.limits.toml]
set limits [read $handle]
close $handle
set cornerTable {}
foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $limits] 0 end] {
    set start [lindex $block 1]
    set rest [string range $limits [expr {$start + 1}] end]
    set next [string first {[[} $rest]
    if {$next >= 0} {
        set rest [string range $rest 0 [expr {$next - 1}]]
    }
    set entry {res typ cap typ hbt typ}
    foreach line [split $rest \n] {
        if {[regexp {^\s*(\w+)\s*=\s*"([^"]*)"} $line -> key value]} {
            dict set entry $key $value
        } elseif {[regexp {^\s*params\s*=\s*\{(.*)\}} $line -> params]} {
            foreach pair [split $params ,] {
                if {[regexp {(\w+)\s*=\s*([-0-9.eE+]+)} $pair -> key value]} {
                    dict set entry param.$key $value
                }
            }
        } elseif {[regexp {^\s*(\w+)\s*=\s*([-0-9.eE+]+)\s*$} $line -> key value]} {
            dict set entry $key $value
        }
    }
    if {[dict exists $entry name]} {
        dict set cornerTable [dict get $entry name] $entry
    }
}

# CROSSING FROM ITS TABLE
source [file join [file dirname [info script]] crossing_table.tcl]
if {[dict exists $cornerTable $corner]} {
    set found [dict get $cornerTable $corner]
} elseif {[dict exists $crossings $corner]} {
    set crossing [dict get $crossings $corner]
    set supplyCorner [dict get $crossing supply]
    if {![dict exists $cornerTable $supplyCorner]} {
        fail "crossing $corner takes its supplies from $supplyCorner, which the limits lack"
    }
    set found [dict get $cornerTable $supplyCorner]
    dict set found name $corner
    foreach key {process res cap hbt temp} {
        dict set found $key [dict get $crossing $key]
    }
} else {
    fail "no corner or crossing $corner in signoff/pll.limits.toml or tools/crossing_table.tcl"
}

set process [dict get $found process]
set dio [dict get {tt dio_tt ss dio_ss ff dio_ff sf dio_tt fs dio_tt} $process]
file mkdir $runDir
set runDir [file normalize $runDir]

# HEADER
set header "* $corner\n"
foreach {file section} [list \
        cornerMOSlv.lib mos_$process cornerMOShv.lib mos_$process \
        cornerRES.lib res_[dict get $found res] cornerCAP.lib cap_[dict get $found cap] \
        cornerHBT.lib hbt_[dict get $found hbt] cornerDIO.lib $dio] {
    append header ".lib [file join $models $file] $section\n"
}
append header ".include [file join $models sg13g2_bondpad.lib]\n"
append header ".option seed=1\n"
append header ".temp [dict get $found temp]\n"
append header ".param vdd=[dict get $found vdd]\n"
set parameters {}
dict for {key value} $found {
    if {[string match param.* $key]} {
        set name [string range $key 6 end]
        append header ".param $name=$value\n"
        dict set parameters $name $value
    }
}
set handle [open [file join $runDir header.spice] w]
puts -nonewline $handle $header
close $handle

# DRAWN CELLS FROM THE CONFIGURATION
# Each [[cell]] entry of signoff/pll.toml with an extracted key replaces that cell's
# schematic netlist, as in a sign-off run.
set handle [open signoff/pll.toml]
set configuration [read $handle]
close $handle
set extracted {}
set entry {}
foreach line [concat [split $configuration \n] {[end]}] {
    if {[regexp {^\s*\[} $line]} {
        if {[dict exists $entry name] && [dict exists $entry extracted]
                && [dict get $entry extracted] ne ""} {
            dict set extracted [dict get $entry name] [dict get $entry extracted]
        }
        set entry [expr {[regexp {^\s*\[\[cell\]\]\s*$} $line] ? {kind cell} : {}}]
    } elseif {[dict exists $entry kind] && [regexp {^\s*(name|extracted)\s*=\s*"([^"]*)"} $line -> key value]} {
        dict set entry $key $value
    }
}

# CELLS
set cells "* The cells from build/netlist"
if {!$schematic && [dict size $extracted]} {
    append cells ", with [join [lsort [dict keys $extracted]] {, }] from their extraction"
}
append cells "\n.include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n"
set netlists [lsort [glob -nocomplain build/netlist/*.spice]]
if {![llength $netlists]} {
    fail "build/netlist is empty; run make netlist"
}
foreach netlist $netlists {
    set cell [file rootname [file tail $netlist]]
    if {!$schematic && [dict exists $extracted $cell]} {
        set netlist [dict get $extracted $cell]
        if {![file exists $netlist]} {
            fail "no $netlist for the drawn cell $cell; run make extract"
        }
    }
    append cells ".include [file normalize $netlist]\n"
}
set handle [open [file join $runDir cells.spice] w]
puts -nonewline $handle $cells
close $handle
file copy -force [file join $kit libs.tech ngspice .spiceinit] [file join $runDir .spiceinit]

# ENVIRONMENT
set env(PDK) ihp-sg13g2
set env(SIGNOFF_CORNER) $corner
set env(SIGNOFF_PROCESS) $process
set env(SIGNOFF_VDD) [dict get $found vdd]
set env(SIGNOFF_TEMP) [dict get $found temp]
set env(SIGNOFF_RES) [dict get $found res]
set env(SIGNOFF_CAP) [dict get $found cap]
set env(SIGNOFF_HBT) [dict get $found hbt]
set env(SIGNOFF_SEED) 1
dict for {name value} $parameters {
    set env(SIGNOFF_[string toupper $name]) $value
}
set env(SIGNOFF_DIR) $runDir
set env(SIGNOFF_HEADER) [file join $runDir header.spice]
set env(SIGNOFF_NETLIST) [file join $runDir cells.spice]
set env(PYTHONPATH) [file join $root python]

# RUN
switch -- $bench {
    loop {
        set command [list tclsh benches/loop.tcl]
    }
    reff {
        set command [list python3 -m umber_pulse.reff]
    }
    model {
        set command [list tclsh benches/model.tcl]
    }
    default {
        set deckPath benches/$bench.sp
        if {[string match *.sp $bench] && [file exists $bench]} {
            set deckPath $bench
            set bench [file rootname [file tail $bench]]
        }
        if {![file exists $deckPath]} {
            fail "no bench $bench (no $deckPath)"
        }
        set handle [open $deckPath]
        set deck [split [read $handle] \n]
        close $handle
        set composed [lindex $deck 0]\n
        append composed ".include [file join $runDir header.spice]\n"
        append composed ".include [file join $runDir cells.spice]\n"
        # Decks name the project root as $ROOT, which the sign-off command fills in too
        set body [string map [list {$ROOT} $root] [join [lrange $deck 1 end] \n]]
        if {[llength $overrides]} {
            set control [string first "\n.control" $body]
            if {$control < 0} {
                fail "$deckPath has no control section for the parameters $overrides"
            }
            set lines ""
            foreach {name value} $overrides {
                append lines "\n.param $name=$value"
            }
            set body [string replace $body $control $control "$lines\n"]
        }
        append composed $body
        set handle [open [file join $runDir $bench.sp] w]
        puts -nonewline $handle $composed
        close $handle
        cd $runDir
        set command [list ngspice -b $bench.sp]
    }
}
set status [catch {exec -ignorestderr {*}$command |& tee [file join $runDir run.log] >@ stdout} result]
if {$status} {
    fail "$bench at $corner failed: [lindex [split $result \n] end]"
}
