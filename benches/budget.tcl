# Sourced by the model bench after its figures, with its cases and per-period models.

# SETTINGS
set budgetN 29
set kickCharge 1e-15  ;# into PH0P alone
set kickSpacing 4
set kickCount 40
set stepsPerPeriod 100
set senseOhms 1
set frozenPoints 8  ;# over half a cycle

set case [dict get $cases $budgetN]
set model [dict get $case model]
set fout [expr {$budgetN * $fref}]
set budgetStart [child_seconds]

# V2I AND FILTER
set parameters [dict create vlock [dict get $case lock]]
foreach bit {3 2 1 0} level [bits [dict get $case code] 4] {
    dict set parameters gbit$bit $level
}
set noise [simulate budget_noise budget_noise.sp $parameters {itune_a r1_rms_v r2_rms_v r3_rms_v}]
if {[dict get $noise itune_a] <= 0} {
    fail "budget: the v2i gives no tuning current at the lock point"
}

# RING
# Every point of the ring run appends its spectra, so old files must go first.
file delete -force budget_ring_noise.data budget_ring_noise_p.data budget_ring_noise_n.data budget_kicks.data
set ring [simulate budget_ring budget_ring.sp [dict create band [dict get $case band] \
    itune [dict get $noise itune_a] fvco $fout kick $kickCharge spacing $kickSpacing \
    kicks $kickCount steps $stepsPerPeriod points $frozenPoints] {kick_period kick_start ring_noise_done}]

# ESTIMATE
set inputs "n = $budgetN\nfout = $fout\n"
foreach key {gain leak a21 a22 a32 a33 tP2 tP3 period kappa} {
    append inputs "$key = [dict get $model $key]\n"
}
append inputs "kick_charge = $kickCharge\nkicks = $kickCount\npoints = $frozenPoints\nsense_ohms = $senseOhms\n"
append inputs "kick_period = [dict get $ring kick_period]\nkick_start = [dict get $ring kick_start]\n"
foreach key {r1_rms_v r2_rms_v r3_rms_v} {
    append inputs "$key = [dict get $noise $key]\n"
}
write_file budget_inputs.txt $inputs

set command [list python3 -m umber_pulse.budget $work]
if {[info exists env(BUDGET_PLOT)]} {
    lappend command --plot $env(BUDGET_PLOT) --title "$corner corner, N = $budgetN, estimate"
}
set env(PYTHONPATH) [file join $root python]
if {[catch {exec {*}$command 2>@1} output]} {
    fail "budget: [lindex [split $output \n] end]"
}
puts $output
puts [format "budget_cpu_s = %.1f" [expr {[child_seconds] - $budgetStart}]]
