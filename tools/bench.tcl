#!/usr/bin/env tclsh
# Runs one bench at one corner outside the sign-off command, with the same environment.
#
#   tclsh tools/bench.tcl ?-schematic? ?-config CONFIG? BENCH CORNER RUNDIR ?NAME=VALUE ...?
#
# BENCH is a deck in benches/ (ring, pfd, ...), a path to a deck, or one of the command
# benches (loop, reff, model).
# The cells are those of the configuration (signoff/pll.toml unless -config names another):
# a drawn cell's extraction where a [[cell]] entry names one (extracted or netlist), and
# build/netlist for the rest. -schematic takes every cell from build/netlist, with the
# estimated wire loads.
# The corner is read from the locked limits, so the header matches the one that sign-off writes.
# CORNER may also name a crossing of tools/crossing_table.tcl, which takes its supplies from
# the limits' slow or fast corner. NAME=VALUE pairs become .param lines ahead of a deck's
# control section, where they override the deck's own value of that parameter.

proc fail {message} {
    puts stderr "bench: $message"
    exit 1
}

set schematic 0
set configPath signoff/pll.toml
while {[string match -* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        -schematic {
            set schematic 1
            set argv [lrange $argv 1 end]
        }
        -config {
            set configPath [lindex $argv 1]
            set argv [lrange $argv 2 end]
        }
        default {
            fail "unknown option [lindex $argv 0]"
        }
    }
}
if {[llength $argv] < 3} {
    fail "usage: tclsh tools/bench.tcl ?-schematic? ?-config CONFIG? BENCH CORNER RUNDIR ?NAME=VALUE ...?"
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

# CORNER OR CROSSING
source [file join [file dirname [info script]] corner_settings.tcl]
if {[catch {corner_settings $corner} found]} {
    fail $found
}
set process [dict get $found process]
file mkdir $runDir
set runDir [file normalize $runDir]

# HEADER
set handle [open [file join $runDir header.spice] w]
puts -nonewline $handle [corner_header $found $models]
close $handle
set parameters {}
dict for {key value} $found {
    if {[string match param.* $key]} {
        dict set parameters [string range $key 6 end] $value
    }
}

# DRAWN CELLS FROM THE CONFIGURATION
# Each [[cell]] entry of the configuration with an extracted or netlist key replaces that
# cell's schematic netlist, as in a sign-off run.
if {[catch {open $configPath} handle]} {
    fail "cannot read $configPath"
}
set configuration [read $handle]
close $handle
set extracted {}
set entry {}
foreach line [concat [split $configuration \n] {[end]}] {
    if {[regexp {^\s*\[} $line]} {
        foreach key {extracted netlist} {
            if {[dict exists $entry name] && [dict exists $entry $key] && [dict get $entry $key] ne ""} {
                dict set extracted [dict get $entry name] [dict get $entry $key]
            }
        }
        set entry [expr {[regexp {^\s*\[\[cell\]\]\s*$} $line] ? {kind cell} : {}}]
    } elseif {[dict exists $entry kind] && [regexp {^\s*(name|extracted|netlist)\s*=\s*"([^"]*)"} $line -> key value]} {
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
