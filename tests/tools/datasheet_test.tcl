#!/usr/bin/env tclsh
# usage: tclsh tests/tools/datasheet_test.tcl

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set cases [file join $root tests cases]
set work [file join $root build datasheet-test]
file delete -force $work
file mkdir $work

source [file join $root tests check.tcl]

# Each run gets its own copy of the reports and the page, so that a damaged copy can be
# checked for a page left as it was.
proc prepare {name} {
    set directory [file join $::work $name]
    file mkdir $directory
    file copy [file join $::cases datasheet_signoff] [file join $directory signoff]
    file copy [file join $::cases datasheet_run.txt] [file join $directory run.txt]
    file copy [file join $::cases datasheet_page.md] [file join $directory page.md]
    return $directory
}

proc generate {directory args} {
    set command [list tclsh tools/datasheet.tcl -config [file join $::cases datasheet_config] \
        -signoff [file join $directory signoff] -record [file join $directory run.txt]]
    if {[llength $args] == 0} {
        set args [list [file join $directory page.md]]
    }
    set status [catch {exec {*}$command {*}$args 2>@1} message]
    return [list $status $message]
}

proc refused {name pattern} {
    set directory [file join $::work $name]
    lassign [generate $directory] status message
    set page [read_text [file join $directory page.md]]
    check ${name}_fails [expr {$status != 0 && [string match $pattern $message]}]
    check ${name}_page_kept [expr {$page eq [read_text [file join $::cases datasheet_page.md]]}]
}

# WHOLE TABLE
set directory [prepare good]
lassign [generate $directory] status message
set page [read_text [file join $directory page.md]]
set expected [read_text [file join $cases datasheet_expected.md]]
check runs [expr {$status == 0}]
check whole_page [expr {$page eq $expected}]
if {$page ne $expected} {
    puts $message
    catch {exec diff [file join $cases datasheet_expected.md] [file join $directory page.md]} difference
    puts $difference
}
check run_named [string match "*commit 0123456 on 2026-12-21 09:30 UTC, which took 6326 s (signoff/pll.toml SIGNOFF OPEN, signoff/ring.toml SIGNOFF PASS)*" $page]
foreach {name line} {
    one_corner "| lock_typical | max 100 ppm | 18.3 | n/a | n/a | loop bench | met |"
    ranges_pending "| bandwidth | min 1.5, max 3.0 MHz | 2.98 to 3.744 | 2.158 to 3.728 | 4.184 to 5.33 | model bench | pending |"
    failed_row "| phase_margin | min 50 deg | 50.25 to 57.22 | 51.95 to 60.65 | 48.77 to 54.44 | model bench | missed |"
    missing_value_reason "| ref_spur | max -35 dBc | -48.33 | -48.82 | - | loop bench | pending (no transistor run at fast \\| not yet) |"
    stretch_without_values "| quadrature | min -5, max 5 ps | - | - | - | ring_mismatch bench | stretch (the mismatch bench is not built yet) |"
    stretch_row "| supply_jitter | max 3 ps | 67.82 to 85.63 | 125.1 to 222.4 | 19.96 to 26.3 | model bench | stretch |"
    ring_row "| ring_top_band | min 2.9 GHz | 3.917 | 3.066 | 4.803 | ring bench (signoff/ring.toml) | met |"
    missing_value_no_reason "| pfd_enable | max 0 | 0 | - | 0 | pfd bench | missed (no value at slow) |"
    large_rounded "| die_area | max 60000 um2 | 50430 | n/a | n/a | flow bench | met |"
    small_rounded "| bias_leakage | max 1e-6 A | 1.2e-9 | 2e-9 | 2.346e-9 | bias bench | met |"
} {
    check $name [expr {$line in [split $page "\n"]}]
}
check text_kept [string match "*Text above the results stays.*Text below the results stays.*" $page]

lassign [generate $directory] status message
check second_run_same [expr {$status == 0 && [read_text [file join $directory page.md]] eq $expected}]

# REFUSED INPUTS
set directory [prepare garbled]
file copy -force [file join $cases datasheet_garbled.json] [file join $directory signoff pll report.json]
refused garbled "*signoff/pll/report.json is not JSON*"

set directory [prepare missing]
file delete [file join $directory signoff ring report.json]
refused missing "*no report */signoff/ring/report.json*"

set directory [prepare no_spec]
set path [file join $directory signoff ring report.json]
write_text $path [string map {"\"spec\": \{" "\"lvs\": \{"} [read_text $path]]
refused no_spec "*signoff/ring/report.json has no spec check*"

set directory [prepare unknown_row]
set path [file join $directory signoff pll spec values.csv]
write_text $path "[read_text $path]band_middle,typical,3.1,GHz,schematic\n"
refused unknown_row "*names row band_middle, which the limits of pll do not hold*"

set directory [prepare unknown_item]
set path [file join $directory signoff pll report.json]
write_text $path [string map {"\"name\": \"die_area\"" "\"name\": \"die_height\""} [read_text $path]]
refused unknown_item "*has the item die_height, whose row the limits of pll do not hold*"

set directory [prepare row_not_run]
set path [file join $directory signoff ring report.json]
write_text $path [string map {"\"name\": \"ring_top_band\"" "\"name\": \"corners\""} [read_text $path]]
refused row_not_run "*the report of ring has no spec item for row ring_top_band*"

set directory [prepare bad_value]
set path [file join $directory signoff ring spec values.csv]
write_text $path [string map {4.8027 nan} [read_text $path]]
refused bad_value "*value \"nan\" is not a number*"

set directory [prepare other_verdict]
set path [file join $directory run.txt]
write_text $path [string map {"config ring PASS" "config ring FAIL"} [read_text $path]]
refused other_verdict "*gives ring the verdict FAIL, but its report gives PASS*"

set directory [prepare no_record]
file delete [file join $directory run.txt]
refused no_record "*no file */run.txt*"

# Nothing is written while one page of two lacks its markers.
set directory [prepare no_markers]
set other [file join $directory other.md]
write_text $other "# Other page\n\nNo markers here.\n"
lassign [generate $directory [file join $directory page.md] $other] status message
check no_markers_fails [expr {$status != 0 && [string match "*other.md needs one*" $message]}]
check no_markers_first_page_kept \
    [expr {[read_text [file join $directory page.md]] eq [read_text [file join $cases datasheet_page.md]]}]

puts "datasheet tests failed: $failures"
exit [expr {$failures > 0}]
