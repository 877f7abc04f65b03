# CORNER SETTINGS
# A corner of the locked limits, or a crossing of tools/crossing_table.tcl with the supplies
# of the limits' corner that it names, as a dict (name, process, res, cap, hbt, temp, vdd and
# param.NAME for each further parameter). Errors are raised for the caller to report.
source [file join [file dirname [info script]] crossing_table.tcl]

proc corner_settings {corner {limitsPath signoff/pll.limits.toml}} {
    global crossings
    set handle [open $limitsPath]
    set limits [read $handle]
    close $handle

    # CORNERS OF THE LIMITS
    set cornerTable {}
    foreach block [regexp -all -inline -indices {\[\[corner\]\]} $limits] {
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

    # CROSSINGS
    if {[dict exists $cornerTable $corner]} {
        return [dict get $cornerTable $corner]
    }
    if {![dict exists $crossings $corner]} {
        error "no corner or crossing $corner in $limitsPath or tools/crossing_table.tcl"
    }
    set crossing [dict get $crossings $corner]
    set supplyCorner [dict get $crossing supply]
    if {![dict exists $cornerTable $supplyCorner]} {
        error "crossing $corner takes its supplies from $supplyCorner, which the limits lack"
    }
    set found [dict get $cornerTable $supplyCorner]
    dict set found name $corner
    foreach key {process res cap hbt temp} {
        dict set found $key [dict get $crossing $key]
    }
    return $found
}

# Header as sign-off writes it: the kit's corner sections, seed, temperature and parameters.
# The diode models follow the MOS section.
proc corner_header {settings models} {
    set process [dict get $settings process]
    set dio [dict get {tt dio_tt ss dio_ss ff dio_ff sf dio_tt fs dio_tt} $process]
    set header "* [dict get $settings name]\n"
    foreach {file section} [list \
            cornerMOSlv.lib mos_$process cornerMOShv.lib mos_$process \
            cornerRES.lib res_[dict get $settings res] cornerCAP.lib cap_[dict get $settings cap] \
            cornerHBT.lib hbt_[dict get $settings hbt] cornerDIO.lib $dio] {
        append header ".lib [file join $models $file] $section\n"
    }
    append header ".include [file join $models sg13g2_bondpad.lib]\n"
    append header ".option seed=1\n"
    append header ".temp [dict get $settings temp]\n"
    append header ".param vdd=[dict get $settings vdd]\n"
    dict for {key value} $settings {
        if {[string match param.* $key]} {
            append header ".param [string range $key 6 end]=$value\n"
        }
    }
    return $header
}
