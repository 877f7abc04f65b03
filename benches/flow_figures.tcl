# Figures of flow/report.tcl, one "name value" a line, and comment lines. Every name must be
# there exactly once with a number, or the report is refused.
set flow_report_names {
    setup_slack_slow hold_slack_slow setup_slack_fast hold_slack_fast
    max_slew_violations max_capacitance_violations max_fanout_violations antenna_violations
    die_area_um2 core_area_um2 cells cell_area_um2 power_typical_mw
}

proc read_flow_report {path} {
    if {[catch {open $path r} handle]} {
        error "cannot read $path"
    }
    set text [read $handle]
    close $handle

    set figures [dict create]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 3 && [lindex $fields 0] in {setup_slack hold_slack}} {
            set fields [list [join [lrange $fields 0 1] _] [lindex $fields 2]]
        }
        lassign $fields name value
        if {[llength $fields] != 2 || $name ni $::flow_report_names} {
            error "unread line in $path: $line"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "no number for $name in $path: $line"
        }
        if {[dict exists $figures $name]} {
            error "$name twice in $path"
        }
        dict set figures $name $value
    }
    foreach name $::flow_report_names {
        if {![dict exists $figures $name]} {
            error "no $name in $path"
        }
    }
    return $figures
}

# The router's report holds one "violation type" line for each violation it left, with
# indented detail lines, and is empty when none is left. Its count must agree with the
# route step's metric.
proc count_route_violations {report metrics} {
    if {[catch {open $report r} handle]} {
        error "cannot read $report"
    }
    set count 0
    while {[gets $handle line] >= 0} {
        if {[regexp {^\s*violation type:} $line]} {
            incr count
        } elseif {[string trim $line] ne "" && ![regexp {^\s} $line]} {
            close $handle
            error "unread line in $report: $line"
        }
    }
    close $handle

    if {[catch {open $metrics r} handle]} {
        error "cannot read $metrics"
    }
    set text [read $handle]
    close $handle
    set found [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)} $text]
    if {[llength $found] != 2 || ![string is digit -strict [lindex $found 1]]} {
        error "no single count of routing violations in $metrics"
    }
    if {[lindex $found 1] != $count} {
        error "$report lists $count routing violations, $metrics [lindex $found 1]"
    }
    return $count
}
