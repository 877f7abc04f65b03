#!/usr/bin/env tclsh
# usage: tclsh tools/datasheet.tcl ?-config DIR? ?-signoff DIR? ?-record FILE? ?FILE ...?

package require json

set startMarker "<!-- results:"
set endMarker "<!-- end of results -->"

proc fail {message} {
    puts stderr "datasheet: $message"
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

# LIMITS FILES
# Only what the table needs is kept: the corners and the [[spec]] rows. Every other line
# must still parse, so that a row is never lost to a line that was not understood.
proc stripComment {line} {
    set quoted 0
    for {set index 0} {$index < [string length $line]} {incr index} {
        set char [string index $line $index]
        if {$quoted && $char eq "\\"} {
            incr index
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $char eq "#"} {
            return [string range $line 0 [expr {$index - 1}]]
        }
    }
    return $line
}

proc bracketDepth {text} {
    set text [regsub -all {"(?:[^"\\]|\\.)*"} $text {""}]
    return [expr {[regexp -all {\[} $text] - [regexp -all {\]} $text]}]
}

proc tomlString {text} {
    return [subst -nocommands -novariables $text]
}

proc tomlValue {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} {
        return [tomlString $body]
    }
    if {[string index $text 0] eq "\["} {
        set items {}
        foreach {whole body} [regexp -all -inline {"((?:[^"\\]|\\.)*)"} $text] {
            lappend items [tomlString $body]
        }
        return $items
    }
    if {[string is double -strict $text] || $text in {true false}
            || [regexp {^\{.*\}$} $text]} {
        return $text
    }
    fail "$where: value not read: $text"
}

proc readLimits {path} {
    set corners {}
    set specs {}
    set table ""
    set lineNumber 0
    set pending ""
    foreach line [split [readText $path] "\n"] {
        incr lineNumber
        set line [string trim [stripComment $line]]
        if {$pending ne ""} {
            append pending " " $line
            if {[bracketDepth $pending] > 0} {
                continue
            }
            set line $pending
            set pending ""
        }
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.]+)\s*\]\]$} $line -> name]} {
            if {$table eq "spec"} {
                lappend specs $current
            }
            set table $name
            set current [dict create]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.]+)\s*\]$} $line -> name]} {
            if {$table eq "spec"} {
                lappend specs $current
            }
            set table $name
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $line -> key text]} {
            fail "$path:$lineNumber: line not read: $line"
        }
        if {[bracketDepth $text] > 0} {
            set pending $line
            continue
        }
        set value [tomlValue $text "$path:$lineNumber"]
        if {$table eq "corner" && $key eq "name"} {
            lappend corners $value
        }
        if {$table eq "spec"} {
            if {$key in {min max}} {
                set value [string trim $text]
            }
            dict set current $key $value
        }
    }
    if {$pending ne ""} {
        fail "$path: array not closed at the end"
    }
    if {$table eq "spec"} {
        lappend specs $current
    }
    foreach spec $specs {
        if {![dict exists $spec name] || ![dict exists $spec figure]} {
            fail "$path: a \[\[spec\]\] row has no name or no figure"
        }
    }
    return [list $corners $specs]
}

# PENDING LIST
proc readPending {path} {
    set rows {}
    foreach line [split [readText $path] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
            fail "$path: pending row without a reason: $line"
        }
        lappend rows $key $reason
    }
    return $rows
}

# Keys of the sign-off command (CONFIG:spec or CONFIG:spec:ITEM) cover a failed row and
# give its reason. A project key named after the row or its bench gives a reason only.
proc pendingKey {config row} {
    foreach {key reason} $::pendingRows {
        set parts [split $key :]
        if {[llength $parts] < 2 || [lindex $parts 1] ne "spec"} {
            continue
        }
        set name [lindex $parts 0]
        if {![string match $name $config] && ![string match $name-* $config]} {
            continue
        }
        if {[llength $parts] == 2} {
            return $reason
        }
        set item [join [lrange $parts 2 end] :]
        if {[string match $item $row] || [string match $item $row/*]} {
            return $reason
        }
    }
    return ""
}

proc pendingReason {config row bench} {
    set reason [pendingKey $config $row]
    if {$reason ne ""} {
        return $reason
    }
    foreach name [list $row $bench] {
        foreach {key text} $::pendingRows {
            if {$key eq $name} {
                return $text
            }
        }
    }
    return ""
}

# RUN RECORD
proc readRecord {path} {
    set record [dict create configs {}]
    set lineNumber 0
    foreach line [split [readText $path] "\n"] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^commit ([0-9a-f]{7,40})$} $line -> commit]} {
            dict set record commit $commit
        } elseif {[regexp {^date (\d{4}-\d\d-\d\d)T(\d\d:\d\d)(:\d\d)?Z$} $line -> day time]} {
            dict set record date "$day $time UTC"
        } elseif {[regexp {^seconds (\d+)$} $line -> seconds]} {
            dict set record seconds $seconds
        } elseif {[regexp {^config (\S+) (PASS|OPEN|PARTIAL|FAIL|ERROR|none)$} $line -> name verdict]} {
            dict set record configs $name $verdict
        } else {
            fail "$path:$lineNumber: line not read: $line"
        }
    }
    foreach key {commit date seconds} {
        if {![dict exists $record $key]} {
            fail "$path: no $key line"
        }
    }
    return $record
}

# REPORT OF ONE CONFIGURATION
proc readCsvLine {line} {
    set fields {}
    set field ""
    set quoted 0
    for {set index 0} {$index < [string length $line]} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char eq "\"" && [string index $line [expr {$index + 1}]] eq "\""} {
                append field "\""
                incr index
            } elseif {$char eq "\""} {
                set quoted 0
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    lappend fields $field
    return $fields
}

# The report gives each row's status. Its figures hold the worst value alone, so the values
# at each corner come from spec/values.csv of the same run, which signoff writes for datasheets.
proc readReport {directory config rows corners} {
    set path [file join $directory $config report.json]
    if {![file isfile $path]} {
        fail "no report $path (from signoff run signoff/$config.toml)"
    }
    set text [readText $path]
    if {[catch {json::json2dict $text} report] || [catch {dict size $report}]} {
        fail "$path is not JSON"
    }
    if {![dict exists $report checks spec items]} {
        fail "$path has no spec check"
    }
    if {[dict exists $report name] && [dict get $report name] ne $config} {
        fail "$path is the report of [dict get $report name], not $config"
    }
    if {![dict exists $report verdict]} {
        fail "$path has no verdict"
    }

    set items [dict create]
    set values [dict create]
    foreach item [dict get $report checks spec items] {
        if {[catch {dict get $item name} name] || [catch {dict get $item status} status]} {
            fail "$path: a spec item without a name or a status"
        }
        if {$name eq "corners"} {
            continue
        }
        if {![regexp {^[^/: @]+} $name row] || $row ni $rows} {
            fail "$path has the item $name, whose row the limits of $config do not hold"
        }
        if {$status ni {pass fail n/a open pending}} {
            fail "$path: item $name has the status $status, which is not read"
        }
        set text [expr {[dict exists $item text] ? [dict get $item text] : ""}]
        dict lappend items $row [list $status $text]
    }

    set path [file join $directory $config spec values.csv]
    set lines [split [string trimright [readText $path] "\n"] "\n"]
    set header [readCsvLine [lindex $lines 0]]
    foreach column {row where value} {
        set at($column) [lsearch -exact $header $column]
        if {$at($column) < 0} {
            fail "$path: no column $column"
        }
    }
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set fields [readCsvLine $line]
        set row [lindex $fields $at(row)]
        set where [lindex $fields $at(where)]
        set value [lindex $fields $at(value)]
        if {$row ni $rows} {
            fail "$path names row $row, which the limits of $config do not hold"
        }
        if {![regexp {^[A-Za-z0-9_]+} $where corner] || $corner ni $corners} {
            fail "$path:$lineNumber: no corner of $config in \"$where\""
        }
        if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
            fail "$path:$lineNumber: value \"$value\" is not a number"
        }
        dict lappend values $row,$corner $value
    }
    # A stretch row, and a row whose bench is not built yet, has no item but a note of the
    # spec check.
    set unmeasured [dict create]
    if {[dict exists $report checks spec notes]} {
        foreach note [dict get $report checks spec notes] {
            if {![regexp {^(?:stretch )?row ([^ ,]+), (not measured|met|missed)[^:]*: (.*)$} $note -> row verdict text]
                    || $row ni $rows || [dict exists $items $row]} {
                continue
            }
            switch -- $verdict {
                "not measured" {dict set unmeasured $row $text}
                met {dict lappend items $row [list pass $text]}
                missed {dict lappend items $row [list fail $text]}
            }
        }
    }
    return [dict create verdict [dict get $report verdict] items $items values $values unmeasured $unmeasured]
}

# FIGURES
# Four significant digits at most, without trailing zeros or an exponent where a plain
# number is as short.
proc formatValue {value} {
    set value [expr {double($value)}]
    if {$value == 0} {
        return 0
    }
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 1e4 && $magnitude < 1e15} {
        set scale [expr {10 ** (int(floor(log10($magnitude))) - 3)}]
        return [format %.0f [expr {round($value / $scale) * $scale}]]
    }
    set text [format %.4g $value]
    if {[regexp {^(-?[0-9.]+)e([-+])0*([0-9]+)$} $text -> mantissa sign exponent]} {
        set sign [expr {$sign eq "-" ? "-" : ""}]
        return ${mantissa}e$sign$exponent
    }
    return $text
}

proc formatValues {values} {
    set numbers [lsort -real $values]
    set least [formatValue [lindex $numbers 0]]
    set greatest [formatValue [lindex $numbers end]]
    if {$least eq $greatest} {
        return $least
    }
    return "$least to $greatest"
}

proc cell {text} {
    return [string map {| \\|} $text]
}

proc limitText {spec} {
    set parts {}
    foreach key {min max} {
        if {[dict exists $spec $key]} {
            lappend parts "$key [dict get $spec $key]"
        }
    }
    set text [join $parts ", "]
    if {[dict exists $spec unit] && [dict get $spec unit] ne ""} {
        append text " [dict get $spec unit]"
    }
    return $text
}

# TABLE
proc tableRow {config spec columns report} {
    set row [dict get $spec name]
    set bench [lindex [split [dict get $spec figure] .] 0]
    set held [expr {[dict exists $spec corners] ? [dict get $spec corners] : $columns}]
    set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}]
    set values [dict get $report values]

    set cells [list $row [limitText $spec]]
    set missing {}
    foreach corner $columns {
        if {$corner ni $held} {
            lappend cells n/a
        } elseif {[dict exists $values $row,$corner]} {
            lappend cells [formatValues [dict get $values $row,$corner]]
        } else {
            lappend cells -
            lappend missing $corner
        }
    }
    set madeBy "$bench bench"
    if {$config ne "pll"} {
        append madeBy " (signoff/$config.toml)"
    }
    lappend cells $madeBy

    set statuses {}
    if {[dict exists $report items $row]} {
        foreach item [dict get $report items $row] {
            lappend statuses [lindex $item 0]
        }
    } elseif {[dict exists $report unmeasured $row]} {
        set statuses unmeasured
    } else {
        fail "the report of $config has no spec item for row $row"
    }
    if {$stretch} {
        set status stretch
    } elseif {"open" in $statuses || "pending" in $statuses} {
        set status pending
    } elseif {"fail" in $statuses} {
        set status [expr {[pendingKey $config $row] ne "" ? "pending" : "missed"}]
    } elseif {"pass" in $statuses} {
        set status met
    } elseif {"unmeasured" in $statuses} {
        set status "not measured"
    } else {
        set status "not judged"
    }
    if {[llength $missing] > 0} {
        set reason [pendingReason $config $row $bench]
        if {$reason eq "" && "unmeasured" in $statuses} {
            set reason [dict get $report unmeasured $row]
        }
        if {$reason eq ""} {
            set reason "no value at [join $missing {, }]"
        }
        append status " ($reason)"
    }
    lappend cells $status

    set line "|"
    foreach text $cells {
        append line " [cell $text] |"
    }
    return $line
}

proc runLine {record verdicts} {
    set parts {}
    foreach {config verdict} $verdicts {
        lappend parts "signoff/$config.toml SIGNOFF $verdict"
    }
    set commit [string range [dict get $record commit] 0 6]
    return "These results are from the `.ci/run` of commit $commit on [dict get $record date],\
        which took [dict get $record seconds] s ([join $parts {, }]), and were written by\
        `make datasheet` (tools/datasheet.tcl) from its sign-off reports. A range gives the\
        least and greatest of the values printed at a corner, n/a marks a corner at which\
        the row is not held, and a dash marks a figure that the run did not give."
}

proc replaceBlock {path block} {
    set text [readText $path]
    set lines [split $text "\n"]
    set first [lsearch -all [lmap line $lines {string match "$::startMarker*" $line}] 1]
    set last [lsearch -all -exact $lines $::endMarker]
    if {[llength $first] != 1 || [llength $last] != 1 || $first >= $last} {
        fail "$path needs one \"$::startMarker ...\" line and one \"$::endMarker\" line after it"
    }
    return [join [concat [lrange $lines 0 $first] [list "" {*}[split $block "\n"] ""] \
        [lrange $lines $last end]] "\n"]
}

# OPTIONS
set configDir signoff
set signoffDir build/signoff
set recordPath build/ci/run.txt
set outputs {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -config - -signoff - -record {
            if {$index + 1 >= [llength $argv]} {
                fail "$word needs a value"
            }
            set value [lindex $argv [incr index]]
            switch -- $word {
                -config {set configDir $value}
                -signoff {set signoffDir $value}
                -record {set recordPath $value}
            }
        }
        default {
            if {[string index $word 0] eq "-"} {
                fail "unknown option $word (usage: tclsh tools/datasheet.tcl ?-config DIR? ?-signoff DIR? ?-record FILE? ?FILE ...?)"
            }
            lappend outputs $word
        }
    }
}
if {[llength $outputs] == 0} {
    set outputs {README.md doc/datasheet.md}
}

# READ EVERY INPUT
lassign [readLimits [file join $configDir pll.limits.toml]] pllCorners pllLocked
lassign [readLimits [file join $configDir ring.limits.toml]] ringCorners ringLocked
lassign [readLimits [file join $configDir pll.toml]] projectCorners pllProject
set pendingRows [readPending [file join $configDir pending]]
set record [readRecord $recordPath]

set columns $pllCorners
foreach corner $ringCorners {
    if {$corner ni $columns} {
        fail "corner $corner of signoff/ring.limits.toml is not a corner of signoff/pll.limits.toml"
    }
}

set tables [list pll [concat $pllLocked $pllProject] ring $ringLocked]
set verdicts {}
foreach {config specs} $tables {
    set names [lmap spec $specs {dict get $spec name}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        fail "a row name of $config is given twice"
    }
    set corners [expr {$config eq "pll" ? $pllCorners : $ringCorners}]
    set reports($config) [readReport $signoffDir $config $names $corners]
    set verdict [dict get $reports($config) verdict]
    if {![dict exists $record configs $config]} {
        fail "$recordPath has no config line for $config"
    }
    set recorded [dict get $record configs $config]
    if {$recorded ne $verdict} {
        fail "$recordPath gives $config the verdict $recorded, but its report gives $verdict"
    }
    lappend verdicts $config $verdict
}

# WRITE THE TABLE
set header "| Row | Limit |"
set rule "|---|---|"
foreach corner $columns {
    append header " [string totitle $corner] |"
    append rule "---|"
}
append header " Made by | Status |"
append rule "---|---|"
set table [list $header $rule]
foreach spec $pllLocked {
    lappend table [tableRow pll $spec $columns $reports(pll)]
}
foreach spec $ringLocked {
    lappend table [tableRow ring $spec $columns $reports(ring)]
}
foreach spec $pllProject {
    lappend table [tableRow pll $spec $columns $reports(pll)]
}
set block "[runLine $record $verdicts]\n\n[join $table \n]"

# Every file is checked and written to a side copy before any is replaced.
foreach path $outputs {
    set texts($path) [replaceBlock $path $block]
}
foreach path $outputs {
    set handle [open $path.datasheet w]
    puts -nonewline $handle $texts($path)
    close $handle
}
foreach path $outputs {
    file rename -force $path.datasheet $path
}
puts "datasheet: [join $outputs {, }] from commit [dict get $record commit]"
