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
check run_named [string match "*commit 0123456 on 2026-12-21 09:30 UTC, which took 6326 s (signoff/pll.toml SIGNOFF OPEN, signoff/ring.toml SIGNOFF PASS, signoff/product.toml SIGNOFF FAIL)*" $page]
foreach {name line} {
    one_corner "| lock_typical | max 100 ppm | 18.3 | n/a | n/a | loop bench | met |"
    ranges_pending "| bandwidth | min 1.5, max 3.0 MHz | 2.98 to 3.744 | 2.158 to 3.728 | 4.184 to 5.33 | model bench | pending |"
    failed_row "| phase_margin | min 50 deg | 50.25 to 57.22 | 51.95 to 60.65 | 48.77 to 54.44 | model bench | missed |"
    missing_value_reason "| ref_spur | max -35 dBc | -48.33 | -48.82 | - | loop bench | pending (no transistor run at fast \\| not yet) |"
    stretch_without_values "| quadrature | min -5, max 5 ps | - | - | - | ring_mismatch bench | stretch (the mismatch bench is not built yet) |"
    stretch_row "| supply_jitter | max 3 ps | 67.82 to 85.63 | 125.1 to 222.4 | 19.96 to 26.3 | model bench | stretch |"
    ring_row "| ring_top_band | min 2.9 GHz | 3.917 | 3.066 | 4.803 | ring bench (signoff/ring.toml), IB from the bias cell, VREG from the regulator, the IP's buffer loads, every cell extracted | met |"
    missing_value_no_reason "| pfd_enable | max 0 | 0 | - | 0 | pfd bench | missed (no value at slow) |"
    large_rounded "| die_area | max 60000 um2 | 50430 | n/a | n/a | flow bench | met |"
    small_rounded "| bias_leakage | max 1e-6 A | 1.2e-9 | 2e-9 | 2.346e-9 | bias bench | met |"
    product_run_named "From signoff/product.toml in the CI run of commit 0123456, which gave SIGNOFF FAIL. A range gives the least and greatest of the values printed at a corner, n/a marks a corner at which the row is not held, and a dash marks a figure that the run did not give."
    product_corners "| Row | Limit | Typical | Slow | Fast | Slow_cold | Fast_hot_low | Made by | Status |"
    product_met "| bandwidth | min 1.5, max 3.0 MHz | 2.215 to 2.56 | 1.81 to 2.47 | 2.33 to 2.61 | 1.93 to 2.881 | 1.72 to 2.35 | model bench | met |"
    product_missed "| phase_margin | min 50 deg | 63.1 to 64.9 | 64.2 to 66.5 | 61.8 to 63.2 | 57.4 to 61 | 48.62 to 58.3 | model bench | missed |"
    product_pending "| lock_time | max 10 us | 5.74 to 7.75 | 5.1 to 7.75 | 5.1 to 7.11 | 6.02 to 9.03 | - | model bench | pending (no lock run at fast_hot_low yet) |"
    product_one_corner "| integrated_jitter | max 10 ps | n/a | 9.617 | n/a | n/a | n/a | model bench | met |"
} {
    check $name [expr {$line in [split $page "\n"]}]
}
check text_kept [string match "*Text above the results stays.*Text below the results stays.*Text below the product table stays.*" $page]

lassign [generate $directory] status message
check second_run_same [expr {$status == 0 && [read_text [file join $directory page.md]] eq $expected}]

# REFUSED INPUTS
set directory [prepare garbled]
file copy -force [file join $cases datasheet_garbled.json] [file join $directory signoff pll report.json]
refused garbled "*signoff/pll/report.json is not JSON*"

set directory [prepare missing]
file delete [file join $directory signoff ring report.json]
refused missing "*no report */signoff/ring/report.json*"

set directory [prepare product_missing]
file delete [file join $directory signoff product report.json]
refused product_missing "*no report */signoff/product/report.json (from signoff run signoff/product.toml)*"

set directory [prepare product_not_recorded]
set path [file join $directory run.txt]
write_text $path [string map {"config product FAIL\n" ""} [read_text $path]]
refused product_not_recorded "*run.txt has no config line for product*"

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

# EVERY BLOCK
# The full page takes the ring, loop, model, logic and flow figures from the bench logs of
# the same run, ports from the top level and registers from the control logic.
proc generateFull {directory args} {
    file copy -force [file join $::cases datasheet_full_page.md] [file join $directory full.md]
    set command [list tclsh tools/datasheet.tcl -config [file join $::cases datasheet_config] \
        -signoff [file join $directory signoff] -record [file join $directory run.txt] {*}$args \
        [file join $directory full.md]]
    set status [catch {exec {*}$command 2>@1} message]
    return [list $status $message [read_text [file join $directory full.md]]]
}

proc refusedFull {name pattern args} {
    lassign [generateFull [file join $::work $name] {*}$args] status message page
    check ${name}_fails [expr {$status != 0 && [string match $pattern $message]}]
    check ${name}_page_kept [expr {$page eq [read_text [file join $::cases datasheet_full_page.md]]}]
    if {$status == 0 || ![string match $pattern $message]} {
        puts $message
    }
}

set directory [prepare full]
lassign [generateFull $directory] status message page
check full_runs [expr {$status == 0}]
if {$status != 0} {
    puts $message
}
set lines [split $page "\n"]
foreach {name line} {
    full_port "| REFIN | in | VDD | 100 MHz reference, 1.2 V square or AC-coupled sine of 0.4 Vpp or more |"
    full_supply_passives "| slow | ss | typ, wcs | 125 C | 1.14 V | 2.375 V |"
    full_results_kept "| lock_typical | max 100 ppm | 18.3 | n/a | n/a | loop bench | met |"
    full_product "| integrated_jitter | max 10 ps | n/a | 9.617 | n/a | n/a | n/a | model bench | met |"
    full_ring_band "| 6 | 2.816 | 3.200 | 3.584 | 2.394 | 2.720 | 3.046 | 3.238 | 3.680 | 4.122 |"
    full_ring_figure "| drift_pct | change from -40 to 125 C at band 4, VTUNE 0.5 V (%) | 4.5 | 4.6 | 4.7 |"
    full_layout "| ring | 15430 | pass: no violation | pass: 107 devices and 16 ports match | pass: 530.0 fF and 0 resistors of wiring |"
    full_loop "| gap_ps | transistor pair | least gap between PFD activity, P2 and P3 (ps) | 60 | 61 | 62 |"
    full_model_typical "| typical | 25 | 1 | 5 | 0.410 | 2.1 | 61 | 5.1 | 101 |"
    full_model_falling_order "| fast | 25 | 3 | 7 | 0.610 | 2.12 | 81 | 7.1 | 121 |"
    full_budget "| total | 8.25 |"
    full_register_written "| 1 | 4:0 | n_value | 24 | read/write | N, where 24 to 29 are accepted and restart the sequence, and any other value is refused and leaves N and the loop as they were |"
    full_register_assigned "| 5 | 7:4 | gain | 8 | read only | gain code in use |"
    full_register_given "| 6 | 7:0 | residual_signed | -128 | read only | kept band's 128-cycle count minus 128, two's complement, saturating at 127 |"
    full_flow "| hold_slack_fast_ns | flow bench | hold slack at fast (ns) | 0.05 |"
} {
    check $name [expr {$line in $lines}]
}
check full_run_named [expr {[regexp -all {in the CI run of commit 0123456} $page] == 7}]
check full_old_text_gone [expr {[string first "An older table" $page] < 0}]
check full_text_kept [string match "*Text above every block stays.*Text below every block stays.*" $page]

set directory [prepare full_missing_log]
file delete [file join $directory signoff pll spec loop slow command.log]
refusedFull full_missing_log "*no log of the loop bench at slow*"

set directory [prepare full_missing_figure]
set path [file join $directory signoff pll spec loop typical command.log]
write_text $path [regsub -line {^gap_ps = .*\n} [read_text $path] ""]
refusedFull full_missing_figure "*the loop bench printed no gap_ps at typical*"

set directory [prepare full_not_a_number]
set path [file join $directory signoff pll spec ring fast run.log]
write_text $path [regsub -line {^f_b3_v50_ghz = .*$} [read_text $path] "f_b3_v50_ghz = nan"]
refusedFull full_not_a_number "*f_b3_v50_ghz = nan at fast, which is not a number*"

set directory [prepare full_band_missing]
set path [file join $directory signoff pll spec ring slow run.log]
write_text $path [regsub -line {^f_b7_v80_ghz = .*\n} [read_text $path] ""]
refusedFull full_band_missing "*other bands or VTUNE points at slow*"

set directory [prepare full_model_short]
set path [file join $directory signoff pll spec model typical command.log]
write_text $path [regsub -line {^bw_mhz = 2.5000\n} [read_text $path] ""]
refusedFull full_model_short "*printed 5 bw_mhz for 6 values of N at typical*"

set directory [prepare full_port_added]
set netlist [file join $directory umber_pulse.spice]
write_text $netlist [string map {"WIDE VCC VDD VSS" "WIDE LOCKOUT VCC VDD VSS"} [read_text spice/umber_pulse.spice]]
refusedFull full_port_added "*port LOCKOUT of umber_pulse in * has no row*" -netlist $netlist

set directory [prepare full_port_removed]
set netlist [file join $directory umber_pulse.spice]
write_text $netlist [string map {"WIN1 WIN0 EN" "WIN1 EN"} [read_text spice/umber_pulse.spice]]
refusedFull full_port_removed "*port WIN0 of the datasheet is not a port of umber_pulse*" -netlist $netlist

set directory [prepare full_register_unknown]
set rtl [file join $directory ctrl.sv]
write_text $rtl [string map {"reg_read_data = {5'd0, n_refused, error, lock}" "reg_read_data = {4'd0, locked, n_refused, error, lock}"} [read_text rtl/ctrl.sv]]
refusedFull full_register_unknown "*register field locked has no description*" -rtl $rtl

set directory [prepare full_register_wide]
set rtl [file join $directory ctrl.sv]
write_text $rtl [string map {"reg_read_data = {5'd0, window, enable}" "reg_read_data = {6'd0, window, enable}"} [read_text rtl/ctrl.sv]]
refusedFull full_register_wide "*read value of ADDRESS_CONTROL is 9 bits wide, not 8*" -rtl $rtl

set directory [prepare full_unknown_block]
write_text [file join $directory page.md] "[read_text [file join $directory page.md]]\n<!-- jitter: written by make datasheet -->\n<!-- end of jitter -->\n"
lassign [generate $directory] status message
check full_unknown_block_fails [expr {$status != 0 && [string match "*names the block jitter*" $message]}]

puts "datasheet tests failed: $failures"
exit [expr {$failures > 0}]
