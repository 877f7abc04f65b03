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
    set ::cornerEntries($path) {}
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
            } elseif {$table eq "corner"} {
                lappend ::cornerEntries($path) $current
            }
            set table $name
            set current [dict create]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.]+)\s*\]$} $line -> name]} {
            if {$table eq "spec"} {
                lappend specs $current
            } elseif {$table eq "corner"} {
                lappend ::cornerEntries($path) $current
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
        if {$table eq "corner"} {
            if {$key eq "name"} {
                lappend corners $value
            }
            dict set current $key $value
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
    } elseif {$table eq "corner"} {
        lappend ::cornerEntries($path) $current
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
# A bench whose deck runs in other conditions than the IP names them after itself, by
# configuration and bench.
set benchConditions {
    ring,ring "IB from the bias cell, VREG from the regulator, the IP's buffer loads, every cell extracted"
}

set legend "A range gives the least and greatest of the values printed at a corner, n/a marks\
    a corner at which the row is not held, and a dash marks a figure that the run did not give."

proc tableRow {config spec columns report home} {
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
    if {$config ne $home} {
        append madeBy " (signoff/$config.toml)"
    }
    if {[dict exists $::benchConditions $config,$bench]} {
        append madeBy ", [dict get $::benchConditions $config,$bench]"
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

# Rows come in pairs of configuration and [[spec]] row. Made by names the configuration only
# where it is not the table's own (home).
proc resultsTable {home columns rows} {
    set header "| Row | Limit |"
    set rule "|---|---|"
    foreach corner $columns {
        append header " [string totitle $corner] |"
        append rule "---|"
    }
    append header " Made by | Status |"
    append rule "---|---|"
    set table [list $header $rule]
    foreach {config spec} $rows {
        lappend table [tableRow $config $spec $columns $::reports($config) $home]
    }
    return [join $table "\n"]
}

proc runLine {record verdicts} {
    set parts {}
    foreach {config verdict} $verdicts {
        lappend parts "signoff/$config.toml SIGNOFF $verdict"
    }
    set commit [string range [dict get $record commit] 0 6]
    return "These results are from the `.ci/run` of commit $commit on [dict get $record date],\
        which took [dict get $record seconds] s ([join $parts {, }]), and were written by\
        `make datasheet` (tools/datasheet.tcl) from its sign-off reports. $::legend"
}

# BENCH LOGS OF THE RUN
# Every figure a bench prints is a line "name = value". A name can repeat (the model bench
# prints one bandwidth per N), so each keeps the list of its values in order.
proc benchLog {bench corner} {
    foreach name {run.log command.log} {
        set path [file join $::signoffDir pll spec $bench $corner $name]
        if {[file isfile $path]} {
            return $path
        }
    }
    fail "no log of the $bench bench at $corner in [file join $::signoffDir pll spec $bench $corner]"
}

proc readFigures {bench corner} {
    set key $bench,$corner
    if {[info exists ::figureCache($key)]} {
        return $::figureCache($key)
    }
    set figures [dict create]
    foreach line [split [readText [benchLog $bench $corner]] "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    set ::figureCache($key) $figures
    return $figures
}

proc figureValues {bench corner name} {
    set figures [readFigures $bench $corner]
    if {![dict exists $figures $name]} {
        fail "the $bench bench printed no $name at $corner ([benchLog $bench $corner])"
    }
    set values [dict get $figures $name]
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
            fail "the $bench bench printed $name = $value at $corner, which is not a number"
        }
    }
    return $values
}

proc figure {bench corner name} {
    return [lindex [figureValues $bench $corner $name] end]
}

proc markdownTable {header rows} {
    set lines [list "| [join [lmap text $header {cell $text}] { | }] |"]
    lappend lines "|[string repeat ---| [llength $header]]"
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            fail "a table row has [llength $row] cells for [llength $header] columns: $row"
        }
        lappend lines "| [join [lmap text $row {cell $text}] { | }] |"
    }
    return [join $lines "\n"]
}

proc runName {} {
    return "the CI run of commit [string range [dict get $::record commit] 0 6]"
}

# PORTS
# The table is checked against the top level's own port list, so a port that is added,
# renamed or removed there stops the datasheet until this table follows.
set portTable {
    REFIN {REFIN} in VDD "100 MHz reference, 1.2 V square or AC-coupled sine of 0.4 Vpp or more"
    P3..P0 {P3 P2 P1 P0} in VDD "N - 16"
    B2..B0 {B2 B1 B0} in VDD "band code, higher is faster"
    GAIN3..GAIN0 {GAIN3 GAIN2 GAIN1 GAIN0} in VDD "loop gain code of the v2i, 0 is the lowest transconductance, steps of 1.08"
    "WIN1, WIN0" {WIN1 WIN0} in VDD "lock-window code"
    EN {EN} in VDD "bias and regulator enable"
    PRESET {PRESET} in VDD "sets every filter node to VREG/2"
    PFDEN {PFDEN} in VDD "PFD enable (low holds UP and DN low)"
    "CKIP, CKIN" {CKIP CKIN} out VCC "0 degree differential CML clock, figures for an 8.1 by 8.1 um cap_cmim on each output (the loop decks' load), a lighter load lowers the ring's frequency"
    "CKQP, CKQN" {CKQP CKQN} out VCC "90 degree differential CML clock, figures for an 8.1 by 8.1 um cap_cmim on each output (the loop decks' load), a lighter load lowers the ring's frequency"
    REF {REF} out VDD "squared reference for the control logic"
    DIV {DIV} out VDD "divider output"
    WIDE {WIDE} out VDD "lock-window flag, retimed on REF's falling edge and synchronised by ctrl with two flops"
    "VCC, VDD, VSS" {VCC VDD VSS} supply "" "2.5 V and 1.2 V, both within 5%"
}

proc topPorts {path} {
    set text [regsub -all {\n\+} [readText $path] " "]
    if {![regexp -line {^\.subckt\s+umber_pulse\s+(.*)$} $text -> ports]} {
        fail "$path has no .subckt umber_pulse line"
    }
    return [regexp -all -inline {\S+} $ports]
}

proc portsBlock {path} {
    set ports [topPorts $path]
    set listed {}
    set rows {}
    foreach {label members direction rail function} $::portTable {
        foreach port $members {
            if {$port ni $ports} {
                fail "port $port of the datasheet is not a port of umber_pulse in $path"
            }
            lappend listed $port
        }
        lappend rows [list $label $direction $rail $function]
    }
    foreach port $ports {
        if {$port ni $listed} {
            fail "port $port of umber_pulse in $path has no row in the datasheet's port table"
        }
    }
    return "The ports are those of the subcircuit umber_pulse in $path.\n\n[markdownTable {Port Direction Rail Function} $rows]"
}

# OPERATING CONDITIONS
proc suppliesBlock {path} {
    set rows {}
    foreach entry $::cornerEntries($path) {
        set vcc [expr {[dict exists $entry params]
            && [regexp {vcc\s*=\s*([-0-9.eE+]+)} [dict get $entry params] -> value] ? $value : ""}]
        if {$vcc eq ""} {
            fail "$path: corner [dict get $entry name] has no vcc parameter"
        }
        foreach key {name process vdd temp} {
            if {![dict exists $entry $key]} {
                fail "$path: a corner has no $key"
            }
        }
        set passives {}
        foreach key {res cap hbt} {
            lappend passives [expr {[dict exists $entry $key] ? [dict get $entry $key] : "typ"}]
        }
        set passives [lsort -unique $passives]
        lappend rows [list [dict get $entry name] [dict get $entry process] [join $passives ", "] \
            "[dict get $entry temp] C" [format "%.2f V" [dict get $entry vdd]] [format "%.3f V" $vcc]]
    }
    return "The corners are those of the specification's limits ($path), at which every bench runs.\n\n[markdownTable {Corner MOS {Resistors, capacitors and HBT} Temperature VDD VCC} $rows]"
}

# REGISTERS
# Addresses, fields and their bits come from the read multiplexer of rtl/ctrl.sv, reset values
# from its reset branches and the access from its write case. Only the wording is kept here,
# with the reset of a field that is assigned rather than registered (a value, or the register
# that it follows out of reset).
set fieldText {
    enable "1 starts the sequence, 0 returns to idle (preset on, PFD and bias off, error cleared)" enable
    window "WIN code, applied at once" window
    n_value "N, where 24 to 29 are accepted and restart the sequence, and any other value is refused and leaves N and the loop as they were" n_value
    band_forced "band used with the band override" band_forced
    band_override "band override, a write restarts the sequence" band_override
    gain_forced "gain code used with the gain override" gain_forced
    gain_override "gain override, applied at once" gain_override
    lock "lock" 0
    error "the band search found no band" error
    n_refused "the last N written was refused, cleared by the next accepted N" n_refused
    band "band in use" band
    gain "gain code in use" gain_chosen
    residual_signed "kept band's 128-cycle count minus 128, two's complement, saturating at 127" -128
}
set fieldInfo [dict create]
foreach {name meaning reset} $fieldText {
    dict set fieldInfo $name [list $meaning $reset]
}

proc registersBlock {path} {
    set text [readText $path]
    set widths [dict create]
    foreach {whole range name} [regexp -all -inline {logic\s+(?:\[(\d+):0\]\s+)?([A-Za-z_]\w*)} $text] {
        dict set widths $name [expr {$range eq "" ? 1 : $range + 1}]
    }
    set addresses [dict create]
    foreach {whole name value} [regexp -all -inline {localparam\s+logic\s+\[2:0\]\s+(ADDRESS_\w+)\s*=\s*3'd(\d)} $text] {
        dict set addresses $name $value
    }
    set resets [dict create]
    foreach {whole part} [regexp -all -inline {if \(!reset_n\) begin(.*?)\n\s*end else} $text] {
        foreach {whole name base value} [regexp -all -inline {(\w+)\s*<=\s*\d+'([dbh])(\w+);} $part] {
            set number [dict get {d {} b 0b h 0x} $base]$value
            dict set resets $name [expr {$number}]
        }
    }
    if {![regexp {if \(reg_write\)\s+case \(reg_address\)(.*?)endcase} $text -> writePart]} {
        fail "$path: no register write case (if (reg_write) case (reg_address)) found"
    }
    set written [dict create]
    foreach {whole name} [regexp -all -inline {(\w+)\s*<=\s*reg_write_data} $writePart] {
        dict set written $name 1
    }
    if {![regexp {always_comb\s+case \(reg_address\)(.*?)endcase} $text -> readPart]} {
        fail "$path: no read multiplexer (always_comb case (reg_address)) found"
    }
    set rows {}
    foreach line [split $readPart "\n"] {
        if {![regexp {^\s*(ADDRESS_\w+):\s*reg_read_data\s*=\s*(.+);} $line -> name value]} {
            continue
        }
        if {![dict exists $addresses $name]} {
            fail "$path: $name has no address"
        }
        set bit 8
        foreach part [split [string trim $value "{} "] ,] {
            set part [string trim $part]
            if {[regexp {^(\d+)'[db]\d+$} $part -> width]} {
                incr bit -$width
                continue
            }
            if {![dict exists $widths $part]} {
                fail "$path: the register field $part has no declared width"
            }
            set width [dict get $widths $part]
            incr bit -$width
            if {![dict exists $::fieldInfo $part]} {
                fail "$path: the register field $part has no description in the datasheet"
            }
            lassign [dict get $::fieldInfo $part] meaning resetFrom
            if {[string is integer -strict $resetFrom]} {
                set reset $resetFrom
            } elseif {[dict exists $resets $resetFrom]} {
                set reset [dict get $resets $resetFrom]
            } else {
                fail "$path: no reset value of $resetFrom, which the field $part takes out of reset"
            }
            set bits [expr {$width == 1 ? $bit : "[expr {$bit + $width - 1}]:$bit"}]
            set access [expr {[dict exists $written $part] ? "read/write" : "read only"}]
            lappend rows [list [dict get $addresses $name] $bits $part $reset $access $meaning]
        }
        if {$bit != 0} {
            fail "$path: the read value of $name is [expr {8 - $bit}] bits wide, not 8"
        }
    }
    if {[llength $rows] == 0} {
        fail "$path: no register is read back"
    }
    return "Registers are written on the rising edge of REF (reg_write with reg_address and reg_write_data), and reg_read_data follows reg_address without a clock. Bits that are not listed read 0, and writes to read-only fields and to address 7 are ignored. The table is read from $path.\n\n[markdownTable {Address Bits Field Reset Access Function} $rows]"
}

# RING BENCH
set ringFigures {
    f_fixed_ghz "frequency at band 4, VTUNE 0.5 V" GHz
    f_sat_ghz "band 7 at VTUNE 1.0 V, v2i saturated" GHz
    kv_ghz_per_v "slope at band 4, VTUNE 0.5 V" GHz/V
    drift_pct "change from -40 to 125 C at band 4, VTUNE 0.5 V" %
    overlap_pct "least overlap of adjacent bands" %
    power_ring_mw "power of the ring's VCC feed, bias left out" mW
    power_buf_mw "power of the four output buffers" mW
    vce_max_v "largest collector-emitter voltage" V
    vcc_sens_pct_per_v "frequency change per volt of VCC at band 4, VTUNE 0.5 V" %/V
}

proc ringPoints {corner} {
    set points {}
    dict for {name values} [readFigures ring $corner] {
        if {[regexp {^f_b(\d+)_v(\d\d)_ghz$} $name -> band vtune]} {
            lappend points [list $band $vtune]
        }
    }
    if {[llength $points] == 0} {
        fail "the ring bench printed no f_bN_vXX_ghz at $corner"
    }
    return [lsort -unique $points]
}

proc ringBlock {} {
    set points [ringPoints [lindex $::columns 0]]
    foreach corner $::columns {
        if {[ringPoints $corner] ne $points} {
            fail "the ring bench printed other bands or VTUNE points at $corner than at [lindex $::columns 0]"
        }
    }
    set bands [lsort -integer -unique [lmap point $points {lindex $point 0}]]
    set vtunes [lsort -unique [lmap point $points {lindex $point 1}]]
    set header Band
    foreach corner $::columns {
        foreach vtune $vtunes {
            lappend header "$corner [format %.1f [expr {$vtune / 100.0}]] V"
        }
    }
    set rows {}
    foreach band $bands {
        set row $band
        foreach corner $::columns {
            foreach vtune $vtunes {
                lappend row [format %.3f [figure ring $corner f_b${band}_v${vtune}_ghz]]
            }
        }
        lappend rows $row
    }
    set figureRows {}
    foreach {name text unit} $::ringFigures {
        set row [list $name "$text ($unit)"]
        foreach corner $::columns {
            lappend row [formatValue [figure ring $corner $name]]
        }
        lappend figureRows $row
    }
    return "Frequencies in GHz from the ring bench (v2i at gain code 15, ring and four buffers, schematic netlists with estimated wire loads) in [runName]. doc/tuning_curves.png plots them.\n\n[markdownTable $header $rows]\n\n[markdownTable [concat Figure Meaning $::columns] $figureRows]"
}

# LAYOUT
proc layoutBlock {} {
    set path [file join $::signoffDir ring report.json]
    set report [json::json2dict [readText $path]]
    foreach check {drc lvs pex} {
        if {![dict exists $report checks $check items]} {
            fail "$path has no $check check"
        }
        foreach item [dict get $report checks $check items] {
            set text($check,[dict get $item name]) "[dict get $item status]: [dict get $item text]"
        }
    }
    set rows {}
    foreach item [dict get $report checks lvs items] {
        set cell [dict get $item name]
        set area -
        if {[dict exists $report checks lvs figures $cell.area_um2 value]} {
            set area [formatValue [dict get $report checks lvs figures $cell.area_um2 value]]
        }
        foreach check {drc pex} {
            if {![info exists text($check,$cell)]} {
                fail "$path: the $check check has no item for $cell"
            }
        }
        lappend rows [list $cell $area $text(drc,$cell) $text(lvs,$cell) $text(pex,$cell)]
    }
    return "From signoff/ring.toml in [runName] (DRC in the kit's KLayout deck, LVS and the project's own extraction).\n\n[markdownTable {Cell {Area (um2)} DRC LVS Extraction} $rows]"
}

# LOOP BENCH
set loopFigures {
    lock_ppm "settling run" "frequency error over the last ten periods (ppm)"
    tie_pp_ps "settling run" "peak-to-peak TIE over the last ten periods (ps)"
    count_error "transistor pair" "VCO cycles per period against N"
    correction_pct "transistor pair" "phase error removed in ten periods (%)"
    spur_dbc "transistor pair" "reference spur (dBc)"
    gap_ps "transistor pair" "least gap between PFD activity, P2 and P3 (ps)"
    power_mw "+50 ps transistor run" "power from both supplies (mW)"
    step_error_pct "pair against settling run" "step response error (%)"
    settle_start_error_ps "settling run" "start error against its own settled skew (ps)"
    settle_runs "settling run" "runs until the start lay within 10 ps of 50 ps"
    lock_skew_ps "transistor pair" "lock skew (ps)"
    start_error_plus_ps "transistor pair" "+50 ps run's start against the pair's lock skew (ps)"
    start_error_minus_ps "transistor pair" "-50 ps run's start against the pair's lock skew (ps)"
    open_freq_ppm "open-loop run" "DIV frequency error at the fitted voltage (ppm)"
    vlock_v "fit and one step" "lock voltage (V)"
    band "band decks" "band kept by the search rule"
    gain "band decks" "gain code"
    residual "band decks" "residual count"
    cpu_path_s "every run" "CPU time on the longest path (s)"
}

proc loopBlock {} {
    set rows {}
    foreach {name run text} $::loopFigures {
        set row [list $name $run $text]
        foreach corner $::columns {
            lappend row [formatValue [figure loop $corner $name]]
        }
        lappend rows $row
    }
    return "From the loop bench at N = 29 in [runName].\n\n[markdownTable [concat Figure Run Meaning $::columns] $rows]"
}

# MODEL BENCH
proc modelBlock {} {
    set rows {}
    foreach corner $::columns {
        set order {}
        dict for {name printed} [readFigures model $corner] {
            if {[regexp {^band_(\d+)$} $name -> n]} {
                lappend order $n
            }
        }
        if {[llength $order] == 0} {
            fail "the model bench printed no band_N at $corner"
        }
        # Bandwidth, phase margin and supply jitter are printed once per N in the order of the
        # per-N lines; the budget prints one more bandwidth at slow.
        foreach name {bw_mhz pm_deg supply_dj_ps} {
            set values($name) [figureValues model $corner $name]
            if {[llength $values($name)] < [llength $order]} {
                fail "the model bench printed [llength $values($name)] $name for [llength $order] values of N at $corner"
            }
        }
        set index 0
        set cornerRows {}
        foreach n $order {
            lappend cornerRows [list $corner $n [figure model $corner band_$n] [figure model $corner code_$n] \
                [format %.3f [figure model $corner lock_v_$n]] \
                [formatValue [lindex $values(bw_mhz) $index]] [formatValue [lindex $values(pm_deg) $index]] \
                [formatValue [figure model $corner lock_us_$n]] [formatValue [lindex $values(supply_dj_ps) $index]]]
            incr index
        }
        lappend rows {*}[lsort -integer -index 1 $cornerRows]
    }
    set text "From the model bench in [runName]: the per-period model fitted to each corner's block netlists, with each N's band and gain code as the logic picks them. These are model figures, and the supply jitter is for 20 mV of 1 MHz ripple on VCC.\n\n[markdownTable {Corner N Band {Gain code} {Lock point (V)} {Bandwidth (MHz)} {Phase margin (deg)} {Lock time (us)} {Supply jitter (ps)}} $rows]"

    set budgetRows {}
    foreach {label name} {"ring, white" rj_ring_white_ps_29 "ring, flicker" rj_ring_flicker_ps_29 v2i rj_v2i_ps_29 R1 rj_r1_ps_29 R2 rj_r2_ps_29 R3 rj_r3_ps_29 total rj_ps} {
        lappend budgetRows [list $label [formatValue [figure model slow $name]]]
    }
    append text "\n\nThe noise budget at slow, N = 29, integrates from 100 kHz to 50 MHz. It is an estimate from device noise and the ring's ISF, because ngspice has no periodic noise analysis. doc/phase_noise.png plots it.\n\n[markdownTable {Source {Random jitter (ps rms)}} $budgetRows]"
    return $text
}

# LOGIC AND FLOW
proc logicBlock {} {
    set rows {}
    foreach {bench name text} {
        logic failures "failed cases of the logic bench"
        logic listed_misses "listed misses, which do not fail it"
        logic reset_unknown "unknown outputs after reset in Icarus"
        flow setup_slack_slow_ns "setup slack at slow, 5% derate (ns)"
        flow setup_slack_fast_ns "setup slack at fast, 5% derate (ns)"
        flow hold_slack_slow_ns "hold slack at slow (ns)"
        flow hold_slack_fast_ns "hold slack at fast (ns)"
        flow route_violations "router violations"
        flow antenna_violations "antenna violations"
        flow die_area_um2 "die area (um2)"
        flow core_area_um2 "core area (um2)"
        flow cell_area_um2 "standard cell area (um2)"
        flow cells "standard cells"
        flow power_typical_mw "power estimate at typical, default activity (mW)"
    } {
        lappend rows [list $name "$bench bench" $text [formatValue [figure $bench typical $name]]]
    }
    return "From the logic and flow benches in [runName]. Both run once, at the corners of their own settings.\n\n[markdownTable {Figure Bench Meaning Value} $rows]"
}

# PLOTS
proc plotsBlock {} {
    set commit [string range [dict get $::record commit] 0 6]
    set rows [list \
        [list doc/tuning_curves.png "tuning curves of every band at the three corners" \
            "the ring bench's printed frequencies in [runName]"] \
        [list doc/lock_transient.png "VTUNE, band and lock from enable at typical, N = 29" \
            "the model bench's lock deck of [runName] (lock29.sp with that run's fitted parameters), simulated again with its waveforms written"] \
        [list doc/phase_noise.png "phase noise at the output by source, slow, N = 29" \
            "the noise budget (python/umber_pulse/budget.py) on the model bench's files of [runName] at slow"] \
        [list doc/ring_layout.png "the drawn ring" "`make plot` (tools/layout_plot.py) from the own extraction's GDS"]]
    return "The first three plots are written by `make datasheet` from the same run as the tables.\n\n[markdownTable {Plot Shows {Made from}} $rows]"
}

# PAGE BLOCKS
# A block runs from a line "<!-- NAME: ..." to the line "<!-- end of NAME -->". The results
# block must be on every page; the others are written wherever they stand.
set blockNames {results product ports supplies registers ring layout loop model logic plots}

proc replaceBlocks {path blocks} {
    set lines [split [readText $path] "\n"]
    set found {}
    foreach line $lines {
        if {[regexp {^<!-- ([a-z]+): } $line -> name]} {
            if {$name ni $::blockNames} {
                fail "$path names the block $name, which make datasheet does not write"
            }
            if {$name in $found} {
                fail "$path holds the block $name twice"
            }
            lappend found $name
        }
    }
    if {"results" ni $found} {
        fail "$path needs one \"$::startMarker ...\" line and one \"$::endMarker\" line after it"
    }
    foreach name $found {
        set first [lsearch -regexp $lines "^<!-- $name: "]
        set last [lsearch -exact $lines "<!-- end of $name -->"]
        if {$last < 0 || $first >= $last} {
            fail "$path needs one \"<!-- $name: ...\" line and one \"<!-- end of $name -->\" line after it"
        }
        if {![dict exists $blocks $name]} {
            dict set blocks $name [{*}[dict get $::blockMakers $name]]
        }
        set lines [concat [lrange $lines 0 $first] [list "" {*}[split [dict get $blocks $name] "\n"] ""] \
            [lrange $lines $last end]]
    }
    return [join $lines "\n"]
}

# OPTIONS
set configDir signoff
set buildDir build
set signoffDir ""
set recordPath ""
set netlistPath spice/umber_pulse.spice
set rtlPath rtl/ctrl.sv
set outputs {}
set usage "usage: tclsh tools/datasheet.tcl ?-build DIR? ?-config DIR? ?-signoff DIR? ?-record FILE? ?-netlist FILE? ?-rtl FILE? ?FILE ...?"
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -build - -config - -signoff - -record - -netlist - -rtl {
            if {$index + 1 >= [llength $argv]} {
                fail "$word needs a value"
            }
            set value [lindex $argv [incr index]]
            switch -- $word {
                -build {set buildDir $value}
                -config {set configDir $value}
                -signoff {set signoffDir $value}
                -record {set recordPath $value}
                -netlist {set netlistPath $value}
                -rtl {set rtlPath $value}
            }
        }
        default {
            if {[string index $word 0] eq "-"} {
                fail "unknown option $word ($usage)"
            }
            lappend outputs $word
        }
    }
}
if {$signoffDir eq ""} {
    set signoffDir [file join $buildDir signoff]
}
if {$recordPath eq ""} {
    set recordPath [file join $buildDir ci run.txt]
}
if {[llength $outputs] == 0} {
    set outputs {README.md doc/datasheet.md}
}
if {![file isdirectory $signoffDir]} {
    fail "no sign-off reports in $signoffDir; the datasheet is written from a whole CI run (.ci/run), whose build folder BUILD=DIR names"
}

# READ EVERY INPUT
set pllLimits [file join $configDir pll.limits.toml]
lassign [readLimits $pllLimits] pllCorners pllLocked
lassign [readLimits [file join $configDir ring.limits.toml]] ringCorners ringLocked
lassign [readLimits [file join $configDir pll.toml]] projectCorners pllProject
lassign [readLimits [file join $configDir ring.toml]] ringProjectCorners ringProject
lassign [readLimits [file join $configDir product.toml]] productCorners productSpecs
set pendingRows [readPending [file join $configDir pending]]
set record [readRecord $recordPath]

set columns $pllCorners
foreach corner $ringCorners {
    if {$corner ni $columns} {
        fail "corner $corner of signoff/ring.limits.toml is not a corner of signoff/pll.limits.toml"
    }
}

set tables [list pll [concat $pllLocked $pllProject] ring [concat $ringLocked $ringProject] \
    product $productSpecs]
set configCorners [dict create pll $pllCorners ring $ringCorners product $productCorners]
set verdicts {}
foreach {config specs} $tables {
    set names [lmap spec $specs {dict get $spec name}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        fail "a row name of $config is given twice"
    }
    set reports($config) [readReport $signoffDir $config $names [dict get $configCorners $config]]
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

# RESULTS TABLES
set rows {}
foreach {config specs} [list pll $pllLocked ring $ringLocked pll $pllProject ring $ringProject] {
    foreach spec $specs {
        lappend rows $config $spec
    }
}
set blocks [dict create results "[runLine $record $verdicts]\n\n[resultsTable pll $columns $rows]"]

set rows {}
foreach spec $productSpecs {
    lappend rows product $spec
}
dict set blocks product "From signoff/product.toml in [runName], which gave SIGNOFF\
    [dict get $verdicts product]. $legend\n\n[resultsTable product $productCorners $rows]"

set blockMakers [dict create \
    ports [list portsBlock $netlistPath] \
    supplies [list suppliesBlock $pllLimits] \
    registers [list registersBlock $rtlPath] \
    ring ringBlock layout layoutBlock loop loopBlock model modelBlock logic logicBlock plots plotsBlock]

# Every file is checked and written to a side copy before any is replaced.
foreach path $outputs {
    set texts($path) [replaceBlocks $path $blocks]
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
