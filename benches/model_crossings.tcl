#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "model_crossings: $message"
    exit 1
}

# SETTINGS
set root [file normalize [pwd]]
set crossingNames {slow_cold fast_hot_low}
set moduli {24 25 26 27 28 29}
foreach name {SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        fail "$name is not set; run under the sign-off command"
    }
}
set work [file normalize $env(SIGNOFF_DIR)]
set models [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
    ihp-sg13g2 libs.tech ngspice models]
source [file join $root tools corner_settings.tcl]

# The budget is the slow corner's and is not wanted here.
unset -nocomplain env(BUDGET_PLOT)

# RUNS
# The model bench runs at each crossing in turn, on the sign-off netlist with the crossing's
# own header, MODEL_JOBS decks at a time.
set results {}
foreach crossing $crossingNames {
    if {[catch {corner_settings $crossing [file join $root signoff pll.limits.toml]} settings]} {
        fail $settings
    }
    set runDir [file join $work $crossing]
    file mkdir $runDir
    set header [file join $runDir header.spice]
    set handle [open $header w]
    puts -nonewline $handle [corner_header $settings $models]
    close $handle

    set env(SIGNOFF_CORNER) $crossing
    set env(SIGNOFF_PROCESS) [dict get $settings process]
    set env(SIGNOFF_VDD) [dict get $settings vdd]
    set env(SIGNOFF_TEMP) [dict get $settings temp]
    foreach key {res cap hbt} {
        set env(SIGNOFF_[string toupper $key]) [dict get $settings $key]
    }
    dict for {key value} $settings {
        if {[string match param.* $key]} {
            set env(SIGNOFF_[string toupper [string range $key 6 end]]) $value
        }
    }
    set env(SIGNOFF_DIR) $runDir
    set env(SIGNOFF_HEADER) $header

    set log [file join $runDir run.log]
    if {[catch {exec tclsh [file join $root benches model.tcl] > $log 2>@1} message]} {
        fail "model bench at $crossing failed, see $log: [lindex [split [string trim $message] \n] end]"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle

    # FIGURES OF ONE CROSSING
    set figures [dict create]
    foreach {all key value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $text] {
        dict lappend figures $key $value
    }
    foreach key {bw_mhz pm_deg lock_us} {
        if {![dict exists $figures $key] || [llength [dict get $figures $key]] != [llength $moduli]} {
            fail "$crossing: the model bench printed no $key for every N, see $log"
        }
    }
    set names {lock_code_mismatches model_cpu_s}
    foreach n $moduli {
        lappend names band_$n code_$n lock_v_$n
    }
    foreach key $names {
        if {![dict exists $figures $key]} {
            fail "$crossing: the model bench printed no $key, see $log"
        }
    }
    dict for {key values} $figures {
        if {[lsearch -exact $names $key] < 0 && [lsearch -exact {bw_mhz pm_deg lock_us} $key] < 0} {
            continue
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                fail "$crossing: $key = $value is not a number, see $log"
            }
        }
    }
    foreach width [dict get $figures bw_mhz] {
        if {$width <= 0} {
            fail "$crossing: bandwidth $width MHz, see $log"
        }
    }
    dict set results $crossing $figures
}

# FIGURES
foreach crossing $crossingNames {
    set figures [dict get $results $crossing]
    foreach n $moduli width [dict get $figures bw_mhz] margin [dict get $figures pm_deg] \
            lock [dict get $figures lock_us] {
        puts "band_${crossing}_$n = [dict get $figures band_$n]"
        puts "code_${crossing}_$n = [dict get $figures code_$n]"
        puts "lock_v_${crossing}_$n = [dict get $figures lock_v_$n]"
        puts "bw_mhz_${crossing}_$n = $width"
        puts "pm_deg_${crossing}_$n = $margin"
        puts "lock_us_${crossing}_$n = $lock"
    }
}
set widths {}
set margins {}
set cpu 0.0
foreach crossing $crossingNames {
    set figures [dict get $results $crossing]
    lappend widths {*}[dict get $figures bw_mhz]
    lappend margins {*}[dict get $figures pm_deg]
    set cpu [expr {$cpu + [dict get $figures model_cpu_s]}]
    puts "lock_code_mismatches_$crossing = [dict get $figures lock_code_mismatches]"
    puts "model_cpu_s_$crossing = [dict get $figures model_cpu_s]"
}
foreach width $widths {
    puts "bw_mhz = $width"
}
foreach margin $margins {
    puts "pm_deg = $margin"
}
puts [format "bw_min_mhz = %.4f" [tcl::mathfunc::min {*}$widths]]
puts [format "bw_max_mhz = %.4f" [tcl::mathfunc::max {*}$widths]]
puts [format "pm_min_deg = %.3f" [tcl::mathfunc::min {*}$margins]]
puts [format "crossings_cpu_s = %.1f" $cpu]
