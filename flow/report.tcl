# usage: openroad -no_init -exit flow/report.tcl, with FLOW_RESULTS, FLOW_SOURCE and
# FLOW_REPORT set by the flow bench.

set platform $env(FLOW_HOME)/platforms/ihp-sg13g2
set results $env(FLOW_RESULTS)
set out [open $env(FLOW_REPORT) w]

# CORNERS
# Slack is judged at slow and fast, as the flow repaired it; typical serves the power estimate.
define_corners slow fast typical
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typical $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_db $results/6_final.odb
read_sdc $env(FLOW_SOURCE)/ctrl.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# SLACK
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    puts $out [format "setup_slack %s %.4f" $corner [expr {[sta::worst_slack_scene $scene max] * 1e9}]]
    puts $out [format "hold_slack %s %.4f" $corner [expr {[sta::worst_slack_scene $scene min] * 1e9}]]
}

# ELECTRICAL
# The fanout count crashes OpenSTA unless a check report has run first, so the violators are
# reported to the log ahead of the counts.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts $out "max_slew_violations [sta::max_slew_violation_count]"
puts $out "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $out "max_fanout_violations [sta::max_fanout_violation_count]"
puts $out "antenna_violations [check_antennas]"

# AREA AND CELLS
set block [ord::get_db_block]
set micron [expr {double([$block getDefUnits])}]
set die [$block getDieArea]
set core [$block getCoreArea]
puts $out [format "die_area_um2 %.1f" [expr {[$die dx] * [$die dy] / $micron / $micron}]]
puts $out [format "core_area_um2 %.1f" [expr {[$core dx] * [$core dy] / $micron / $micron}]]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[string match sg13g2_fill_* [$master getName]]} continue
    incr cells
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / $micron / $micron}]
}
puts $out "cells $cells"
puts $out [format "cell_area_um2 %.1f" $cell_area]

# POWER
# DIV runs at REF in lock, so both clocks are set to 100 MHz for the estimate, with the
# tool's default switching activity.
create_clock -name ref -period 10.0 [get_ports clk]
create_clock -name div -period 10.0 [get_ports div]
set_propagated_clock [all_clocks]
set power [sta::design_power [sta::find_scene typical]]
puts $out [format "power_typical_mw %.4f" [expr {[lindex $power 3] * 1e3}]]

close $out
