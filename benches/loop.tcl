#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

proc setting {name default} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {
        return $env($name)
    }
    return $default
}

# SETTINGS
set root [file normalize [pwd]]
set kit [file join [setting PDK_ROOT /opt/pdk] ihp-sg13g2]
set standins [expr {[lsearch -exact $argv --standins] >= 0}]
set modulus [setting N 29]
# Two runs by default, as CI runs it: the settling run of CYCLES periods with the fitted
# oscillator and divider, and ten periods on transistors alone started near lock. With
# LOOP_RUNS=transistor every one of the CYCLES periods runs on transistors (make loop).
set arrangement [setting LOOP_RUNS two]
if {$arrangement ni {two transistor}} {
    fail "LOOP_RUNS = $arrangement, not two or transistor"
}
set cycles [setting CYCLES 40]
set last [expr {$cycles >= 20 ? 10 : $cycles / 2}] ;# settled periods at the end
set transistorCycles [expr {$arrangement eq "two" ? 11 : $cycles}] ;# ten after the step, and the edge that ends them
set fref 100e6
set startErrorPs 50
set startTolerancePs 10 ;# settling run's start error against startErrorPs
set settleTime 8e-9 ;# start-up of ring and divider before the open-loop run counts
set maxPasses 3 ;# settling runs for the figures

if {$modulus < 24 || $modulus > 29} {
    fail "N = $modulus is outside 24 to 29"
}
if {$cycles < 11} {
    fail "CYCLES = $cycles, but the correction is taken after ten periods"
}
set period [expr {1.0 / $fref}]
# STEPS
# The whole-IP runs of the two-run arrangement take 60 points a VCO cycle. Against 100
# points a 40 ns stretch of the closed loop at typical took 30% less CPU and put every DIV
# and PFD edge within 1.6 ps and VTUNE within 13 uV. At 50 points a whole-IP search took
# more CPU than at 100, and at slow it stopped on a Newton failure. The settling run with
# the fitted oscillator and divider takes 50 points, and the 40-cycle transistor run 200.
set shortStep [expr {$period / $modulus / 60.0}]
set modelStep [expr {$period / $modulus / 50.0}]
set maxStep [expr {$arrangement eq "two" ? $shortStep : $period / $modulus / 200.0}]
set bandShift 0.1 ;# VTUNE step for the tuning slope of the kept band, V
set gainTable [file join $root models gain_table.csv]

# ENVIRONMENT
if {[info exists env(SIGNOFF_HEADER)]} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VCC SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set work [file normalize $env(SIGNOFF_DIR)]
    set corner $env(SIGNOFF_CORNER)
    set vdd $env(SIGNOFF_VDD)
    set vcc $env(SIGNOFF_VCC)
} elseif {$standins} {
    # Typical corner for a test run outside the sign-off command
    set work [file normalize [setting SIGNOFF_DIR [file join $root build loop-standins]]]
    file mkdir $work
    set corner typical
    set vdd 1.2
    set vcc 2.5
    set header [file join $work header.spice]
    set models [file join $kit libs.tech ngspice models]
    set handle [open $header w]
    foreach {library section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
            cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt} {
        puts $handle ".lib [file join $models $library] $section"
    }
    puts $handle ".temp 25\n.param vdd=$vdd vcc=$vcc"
    close $handle
    set netlist {}
} else {
    fail "run under the sign-off command or make loop, or give --standins"
}
file mkdir $work
if {![info exists env(SPICE_USERINIT_DIR)] && ![file exists [file join $work .spiceinit]]} {
    file copy [file join $kit libs.tech ngspice .spiceinit] [file join $work .spiceinit]
}
set env(PDK) ihp-sg13g2

# CELLS
# The stand-ins replace the listed blocks (all of them by default) and never enter a sign-off run.
set cellFiles {}
if {$standins} {
    set standinDir [file join $root tests cases standins]
    set chosen [lindex $argv [expr {[lsearch -exact $argv --standins] + 1}]]
    if {$chosen eq "" || [string match --* $chosen]} {
        set chosen {refrx pfd pulsegen lpf ldo bias v2i ring cmlbuf mmd}
    } else {
        set chosen [split $chosen ,]
    }
    foreach cell {refrx pfd pulsegen lpf ldo bias v2i ring cmlbuf div23_cml div23_tspc cml2cmos cmos2cml} {
        if {$cell in $chosen} {
            lappend cellFiles [file join $standinDir $cell.spice]
        } elseif {!("mmd" in $chosen && $cell in {div23_cml div23_tspc cml2cmos cmos2cml})} {
            lappend cellFiles [file join $root build netlist $cell.spice]
        }
    }
    lappend cellFiles [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {"mmd" in $chosen} {
        lappend cellFiles [file join $standinDir mmd.spice]
    } else {
        lappend cellFiles [file join $root spice mmd.spice]
    }
} else {
    # The divider's own DIV gates are kit cells that no leaf cell uses, so the sign-off
    # netlist leaves them out. Including the whole library again only redefines cells.
    lappend cellFiles $netlist [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] \
        [file join $root spice mmd.spice]
}
lappend cellFiles [file join $root spice umber_pulse.spice]
foreach path $cellFiles {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# FILES
proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Every run has its own folder in the work folder, in which ngspice runs a plain deck of
# benches/ that includes the loop_params.spice written there.
proc run_folder {name} {
    global work kit env
    set folder [file join $work $name]
    file mkdir $folder
    if {![info exists env(SPICE_USERINIT_DIR)] && ![file exists [file join $folder .spiceinit]]} {
        file copy [file join $kit libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    }
    return $folder
}

# Every run folder also gets the divider's held state, which the whole-IP decks include
# (empty for the stand-ins and the band decks, whose divider needs none).
proc write_params {name text} {
    global header cellFiles dividerState
    set lines "* numbers of this run, written by benches/loop.tcl\n.include $header\n"
    foreach file $cellFiles {
        append lines ".include $file\n"
    }
    set folder [run_folder $name]
    write_file [file join $folder loop_params.spice] "$lines$text"
    if {$dividerState ne ""} {
        file copy -force $dividerState [file join $folder loop_divider_state.spice]
    } else {
        write_file [file join $folder loop_divider_state.spice] "* no divider state, written by benches/loop.tcl\n"
    }
}
set dividerState {}

proc bits {value width} {
    global vdd
    set levels {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend levels [expr {($value >> $bit) & 1 ? $vdd : 0}]
    }
    return $levels
}

# RUNS
# A run is started in its folder and polled. ngspice hands its output to the log at once,
# which ends the pipe long before the run, so a run has ended when its process is a zombie.
# Its CPU time is read from /proc then, before its pipe is closed and the process reaped.
# LOOP_JOBS caps the runs at once (default 3, the most that the bench starts), and the
# others wait their turn in start order. The CPU figures do not change with it.
set ticks [exec getconf CLK_TCK]
set running {}
set finished {}
set queued {}
set reserved 0 ;# slots held by a run outside start, the divider state's
set jobs [setting LOOP_JOBS 3]
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "LOOP_JOBS = $jobs, not a count of one or more"
}
proc start {name deck} {
    global running finished queued jobs reserved
    dict unset finished $name
    if {[dict size $running] + $reserved >= $jobs} {
        dict set queued $name $deck
        return
    }
    launch $name $deck
}

proc launch {name deck} {
    global running root work
    cd [file join $work $name]
    file delete -force run.log
    set pipe [open "|ngspice -b [file join $root benches $deck] -o run.log 2>@1" r]
    cd $work
    fconfigure $pipe -blocking 0
    dict set running $name $pipe
}

# State and CPU seconds of a process
proc process_state {id} {
    global ticks
    if {[catch {open /proc/$id/stat} handle]} {
        return [list X 0.0]
    }
    set text [read $handle]
    close $handle
    set fields [split [string trim [string range $text [expr {[string last ) $text] + 1}] end]]]
    return [list [lindex $fields 0] [expr {([lindex $fields 11] + [lindex $fields 12]) / double($ticks)}]]
}

proc close_run {name {killed 0}} {
    global running finished
    set pipe [dict get $running $name]
    set id [lindex [pid $pipe] 0]
    if {$killed} {
        catch {exec kill $id}
    }
    while 1 {
        lassign [process_state $id] state seconds
        if {$state in {Z X}} {
            break
        }
        after 200
    }
    fconfigure $pipe -blocking 1
    set output [read $pipe]
    set status [catch {close $pipe} message]
    dict set finished $name [list $status "$output$message" $seconds]
    dict unset running $name
}

proc poll {} {
    global running queued jobs reserved
    dict for {name pipe} $running {
        read $pipe
        if {[lindex [process_state [lindex [pid $pipe] 0]] 0] eq "Z"} {
            close_run $name
        }
    }
    while {[dict size $queued] && [dict size $running] + $reserved < $jobs} {
        set name [lindex [dict keys $queued] 0]
        set deck [dict get $queued $name]
        dict unset queued $name
        launch $name $deck
    }
}

proc reserve_slot {} {
    global running reserved jobs
    while {[dict size $running] + $reserved >= $jobs} {
        after 1000
        poll
    }
    incr reserved
}

proc wait_runs {names} {
    global running queued
    while 1 {
        poll
        set waiting 0
        foreach name $names {
            if {[dict exists $running $name] || [dict exists $queued $name]} {
                set waiting 1
            }
        }
        if {!$waiting} {
            return
        }
        after 1000
    }
}

# Measures of a finished run, or a failure
proc check_run {name wanted} {
    global work finished
    lassign [dict get $finished $name] status output seconds
    set log [read_file [file join $work $name run.log]]
    if {$status} {
        fail "ngspice failed on $name: [lindex [split [string trim $output] \n] end]"
    }
    regsub -all -line {^\s*Error: measure.*$|^.*meas\w*\s.*failed!.*$} $log {} checked
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\y} {Timestep too small} {simulation\(s\) aborted}
            {(?m)^Undefined parameter} {(?m)^Too (few|many) parameters for subcircuit}} {
        if {[regexp $pattern $checked found]} {
            fail "$name: ngspice printed \"$found\", see $name/run.log"
        }
    }
    set values [dict create cpu $seconds]
    foreach {all key value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)} $log] {
        dict set values [string tolower $key] $value
    }
    foreach key $wanted {
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
            fail "$name: measure $key failed, see $name/run.log"
        }
    }
    return $values
}

proc cpu_of {name} {
    global finished
    return [lindex [dict get $finished $name] 2]
}

# OPERATING POINT PATHS
# A whole-IP deck whose operating point fails is run again along the next path, and the
# path that served last is tried first on the next deck. clamp holds every node of the two
# partial solutions by .ic while the operating point is found, which leaves ngspice only
# the device-internal nodes, nodeset offers them as .nodeset lines, and open holds every
# node of the open-loop run's own operating point. Each goes with the plain Newton pass
# or straight to gmin stepping. The first plain pass can run an npn13G2 into a NaN
# temperature, while gmin stepping alone failed at the fast corner. The .ic holds are
# released at t = 0, so the simulated circuit is the whole IP. A path whose operating point
# the transient cannot leave counts as failed too: at slow the clamp path's point stopped
# the first time step on an HBT of the divider's first cell.
set opPaths {{clamp ""} {nodeset ""} {clamp ".options noopiter"} {nodeset ".options noopiter"}}
set opLog {}
set ipSeconds {}

proc hints {kind} {
    global work vcc standins
    if {$standins} {
        return ""
    }
    set text ".include [file join $work $kind.spice]\n"
    append text ".ic v(xdut.ckdp)=[expr {$vcc - 0.15}] v(xdut.ckdn)=[expr {$vcc - 0.5}]\n"
    return $text
}

proc paths_for {first} {
    global opPaths standins
    if {$standins} {
        return {{none ""}}
    }
    set paths [list $first]
    foreach path $opPaths {
        if {$path ni $paths} {
            lappend paths $path
        }
    }
    return $paths
}

proc start_ip {name deck} {
    global ipParams ipPaths ipDeck
    set path [lindex [dict get $ipPaths $name] 0]
    dict set ipPaths $name [lrange [dict get $ipPaths $name] 1 end]
    dict set ipDeck $name [list $deck $path]
    lassign $path kind options
    write_params $name "[dict get $ipParams $name]$options\n[hints $kind]"
}

# Takes in a finished whole-IP run. Returns 1 when it is done and 0 when it was started
# again along the next path.
proc settle_ip {name} {
    global ipPaths ipDeck opLog ipSeconds work lastPath
    lassign [dict get $ipDeck $name] deck path
    if {![dict exists $ipSeconds $name]} {
        dict set ipSeconds $name 0.0
    }
    dict set ipSeconds $name [expr {[dict get $ipSeconds $name] + [cpu_of $name]}]
    set log [read_file [file join $work $name run.log]]
    if {[regexp {Initial Transient Solution} $log] && ![regexp {initial timepoint|simulation\(s\) aborted} $log]} {
        lappend opLog "$name [join $path { }]"
        if {[lindex $path 0] ne "open"} {
            set lastPath $path
        }
        return 1
    }
    lappend opLog "$name [join $path { }] failed"
    file rename -force [file join $work $name run.log] [file join $work $name run[llength $opLog].log]
    if {![llength [dict get $ipPaths $name]]} {
        fail "no operating point for $name along any path, see $name/run.log"
    }
    start_ip $name $deck
    start $name $deck
    return 0
}

proc run_ip {name deck} {
    start_ip $name $deck
    start $name $deck
    while 1 {
        wait_runs [list $name]
        if {[settle_ip $name]} {
            return
        }
    }
}

cd $work
set cpu {}
set path {}
set lastPath [lindex $opPaths 0]

# BAND AND GAIN
# The band and its residual r = |C - 128| (the kept band's count of DIV cycles in 128 REF
# cycles against 128) come from the logic's own search rule (tools/band_rule.tcl) on the
# band frequencies at VTUNE = VREG/2. The gain code comes from the gain table for N and
# the band, raised by one at r >= raise1 and by two at r >= raise2, up to 15. The eight
# bands run as two decks side by side, beside the divider's operating point, with the v2i
# at code 8, which does not move the frequency at VREG/2.
set target [expr {$modulus * $fref}]
set half [expr {$vdd / 2}]
set modulusParam [expr {$standins ? ".param modulus=$modulus\n" : ""}]
foreach {name first} {bands_low 0 bands_high 4} {
    write_params $name "$modulusParam.param shift=0 gain=8\n.csparam first=$first count=4\n"
    start $name loop_bands.sp
}
set stage [list bands_low bands_high]

# DIVIDER STATE
# With its clock held apart the divider's latch chain has many operating points, and gmin
# stepping picked one by the order of the netlists' devices. The divider alone counts from
# a supply ramp beside the band decks, and every named divider node is held at one instant
# of that count by .ic in every whole-IP deck (benches/loop_divider_state.tcl).
set stateSeconds {}
if {!$standins} {
    source [file join $root benches loop_divider_state.tcl]
    set stateFolder [run_folder divider_state]
    reserve_slot
    if {[catch {divider_state::write $stateFolder [list $header $netlist \
            [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]] $modulus} state]} {
        fail "divider state: $state"
    }
    incr reserved -1
    set dividerState [dict get $state file]
    dict set cpu divider_state [dict get $state cpu]
    set stateSeconds [dict get $state cpu]
}
wait_runs $stage
set bandRun [dict merge [check_run bands_low {}] [check_run bands_high {}]]
set stageSeconds {}
foreach name $stage {
    dict set cpu $name [cpu_of $name]
    lappend stageSeconds [cpu_of $name]
}
lappend path [tcl::mathfunc::max {*}$stageSeconds {*}$stateSeconds]

set handle [open [file join $work loop.summary] w]
foreach candidate {0 1 2 3 4 5 6 7} {
    foreach key [list first$candidate last$candidate gate$candidate vreg$candidate] {
        if {![dict exists $bandRun $key] || ![string is double -strict [dict get $bandRun $key]]} {
            fail "bands: measure $key failed, see bands_low/run.log and bands_high/run.log"
        }
    }
    set frequency [expr {6.0 / ([dict get $bandRun last$candidate] - [dict get $bandRun first$candidate])}]
    dict set bandFrequency $candidate $frequency
    puts $handle [format "band %d  %.4f GHz at VTUNE %.4f V (VREG %.4f V)" $candidate [expr {$frequency * 1e-9}] \
        [dict get $bandRun gate$candidate] [dict get $bandRun vreg$candidate]]
}
close $handle
source [file join $root tools band_rule.tcl]
set kept [band_rule [dict values $bandFrequency] $modulus $fref]
set band [dict get $kept band]
set bandCount [dict get $kept count]
set residual [dict get $kept residual]
if {$residual > 16} {
    fail "the search keeps band $band with a residual of $residual, beyond the logic's reach"
}
set vmid [dict get $bandRun gate$band]

source [file join $root tools gain_table_read.tcl]
set table [gain_table_read $gainTable 1]
lassign [dict get $table $modulus,$band] tableGain raise1 raise2
set gain [gain_table_code $table $modulus $band $residual]

# TUNING LAW AND OPERATING POINT HINTS
# The kept band once more with the v2i gate moved bandShift up and down gives the band's
# tuning law as the parabola through three points, beside the operating point of the IP
# without its divider at the kept band and gain. The ring's slope changes along VTUNE (at
# slow a straight line from VREG/2 placed the first voltage 14 mV below lock).
set stage {}
foreach {name shift} [list slope_up $bandShift slope_down [expr {-$bandShift}]] {
    write_params $name "$modulusParam.param shift=$shift gain=$gain\n.csparam first=$band count=1\n"
    start $name loop_bands.sp
    lappend stage $name
}
if {!$standins} {
    set top [read_file [file join $root spice umber_pulse.spice]]
    if {![regsub -line {^xmmd .*$} $top {} top]} {
        fail "no xmmd instance in spice/umber_pulse.spice"
    }
    regsub {\.subckt umber_pulse } $top {.subckt umber_nodivider } top
    regsub {\.ends} $top "rdiv DIV VSS 10k\nrmo2 MO2 VSS 10k\nrmo3 MO3 VSS 10k\nrmo4 MO4 VSS 10k\nrib7 IB7 VSS 20k\nrib8 IB8 VSS 20k\nrib9 IB9 VSS 20k\nrib10 IB10 VSS 20k\nrib11 IB11 VSS 20k\n.ends" top
    write_file [file join $work nodivider.spice] "* umber_pulse without its divider, written by benches/loop.tcl\n$top"
    write_params hint_ip ".include [file join $work nodivider.spice]\n.param modulus=$modulus band=$band gain=$gain\n"
    start hint_ip loop_hint_ip.sp
    lappend stage hint_ip
}
wait_runs $stage
set lawPoints [list [list $vmid [dict get $bandFrequency $band]]]
foreach name {slope_up slope_down} {
    set values [check_run $name [list first$band last$band gate$band]]
    lappend lawPoints [list [dict get $values gate$band] [expr {6.0 / ([dict get $values last$band] - [dict get $values first$band])}]]
}
set stageSeconds {}
foreach name $stage {
    dict set cpu $name [cpu_of $name]
    lappend stageSeconds [cpu_of $name]
}
lappend path [tcl::mathfunc::max {*}$stageSeconds]

# Band frequency on the parabola through the three points, and its slope
proc band_law {v} {
    global lawPoints
    set value 0.0
    set slope 0.0
    foreach point $lawPoints {
        lassign $point vi fi
        set others {}
        foreach other $lawPoints {
            if {$other ne $point} {
                lappend others [lindex $other 0]
            }
        }
        lassign $others va vb
        set denominator [expr {($vi - $va) * ($vi - $vb)}]
        set value [expr {$value + $fi * ($v - $va) * ($v - $vb) / $denominator}]
        set slope [expr {$slope + $fi * (2 * $v - $va - $vb) / $denominator}]
    }
    return [list $value $slope]
}

# Voltage at which a tuning law (a command prefix returning frequency and slope) gives
# frequency, by Newton steps from start
proc solve_law {law frequency start} {
    set v $start
    for {set step 0} {$step < 20} {incr step} {
        lassign [{*}$law $v] value slope
        if {$slope <= 0} {
            fail "the tuning law does not rise at [format %.4f $v] V ([format %.4g $slope] Hz/V)"
        }
        set move [expr {($frequency - $value) / $slope}]
        set v [expr {max(0.15, min(0.9, $v + $move))}]
        if {abs($move) < 1e-7} {
            break
        }
    }
    return $v
}
set tuning [lindex [band_law $vmid] 1]
set vfirst [solve_law band_law $target $vmid]
set handle [open [file join $work loop.summary] a]
puts $handle "corner $corner N $modulus cycles $cycles"
puts $handle [format "kept band %d  count %d  residual %d  table gain %d raise %d %d  gain %d" \
    $band $bandCount $residual $tableGain $raise1 $raise2 $gain]
puts $handle [format "slope %.4f GHz/V  first lock voltage %.4f V" [expr {$tuning * 1e-9}] $vfirst]
close $handle

# Node voltages of a hint deck, from its print all
proc hint_voltages {name} {
    global work
    set voltages {}
    foreach line [split [read_file [file join $work $name hint.txt]] \n] {
        if {[regexp {^([A-Za-z_][\w.]*) = (\S+)$} $line -> node value] && ![string match *#* $node]
                && ![string match n.* $node] && [string is double -strict $value]} {
            dict set voltages $node $value
        }
    }
    if {![dict size $voltages]} {
        fail "$name: no node voltages in its operating point"
    }
    return $voltages
}

# Nodes that every deck sets itself or that follow VTUNE: the filter, the v2i and the
# divider clock. The hint deck solves a plain operating point, which ignores the .ic on C3,
# so its filter voltages (C3 at 0.70 V for 0.56 V asked at typical, VTUNE at 1.10 V at
# slow) would start every run at one VTUNE. A v2i held at the voltages of another VTUNE
# kicked VTUNE 42 mV down through its gate when the holds were released at t = 0 (slow).
proc own_node {node} {
    return [expr {[string match xdut.xlpf.* $node] || [string match xdut.xv2i.* $node]
        || $node in {xdut.vtune xdut.itune xdut.ckdp xdut.ckdn}}]
}

# Writes the node voltages as .ic lines, leaving out the nodes that each deck sets itself
proc write_holds {path voltages} {
    set handle [open $path w]
    puts $handle "* operating-point holds, written by benches/loop.tcl"
    dict for {node value} $voltages {
        if {![own_node $node]} {
            puts $handle ".ic v($node)=$value"
        }
    }
    close $handle
}

if {!$standins} {
    check_run hint_ip {}
    set hinted {}
    dict for {node value} [hint_voltages hint_ip] {
        if {[string match xdut.* $node] && ![string match xdut.xmmd.* $node]} {
            dict set hinted $node $value
        }
    }
    set handle [open [file join $work nodeset.spice] w]
    puts $handle "* operating-point hints, written by benches/loop.tcl"
    dict for {node value} $hinted {
        if {![own_node $node]} {
            puts $handle ".nodeset v($node)=$value"
        }
    }
    close $handle
    write_holds [file join $work clamp.spice] $hinted
}

# OPEN-LOOP RUN
# The whole IP with the PFD off and C3, VTUNE and N1 started at the first lock voltage.
# It gives the first DIV edge after start-up and the DIV period that follows, which is the
# output frequency at that voltage, the divider's edges for the fit, the receiver delay
# from a REF edge that the PFD ignores, and its own operating point for the closed-loop runs.
set openRef [expr {$settleTime + 2e-9}]
set ipParams {}
proc ip_numbers {state refstart enable pfdon stop extra} {
    global modulus band gain period half
    set text [format ".param modulus=%d band=%d gain=%d period=%.12g\n" $modulus $band $gain $period]
    append text [format ".param c3=%.9g vtune=%.9g n1=%.9g refstart=%.12g enable=%.12g pfdon=%d\n" \
        [dict get $state c3] [dict get $state vtune] [dict get $state n1] $refstart $enable $pfdon]
    append text [format ".csparam tstop=%.12g half=%.6g refwatch=%.12g %s\n" $stop $half \
        [expr {$refstart - 1e-9}] $extra]
    return $text
}
dict set ipParams open [ip_numbers [dict create c3 $vfirst vtune $vfirst n1 $vfirst] $openRef 1e-9 0 [expr {$settleTime + 2.2 * $period}] \
    [format "tstep=%.6g tmax=%.6g period=%.12g startup=%.12g tcheck=%.12g" [expr {$shortStep * 10}] $shortStep \
        $period $settleTime [expr {$settleTime + $period + 1e-9}]]]
set ipPaths [dict create open [paths_for $lastPath]]
run_ip open loop_open.sp
set openRun [check_run open {div1 div2 quietvtune quietn1 itune vtuneavg sourcerise refrise}]
dict set cpu open [dict get $ipSeconds open]
lappend path [dict get $ipSeconds open]
set div1 [dict get $openRun div1]
set divPeriod [expr {[dict get $openRun div2] - $div1}]
set openFrequency [expr {$modulus / $divPeriod}]
set openPpm [expr {($period / $divPeriod - 1.0) * 1e6}]
set receiver [expr {[dict get $openRun refrise] - [dict get $openRun sourcerise]}]

# The open-loop run's own operating point, every node but the filter's and the divider
# clock, held by .ic for the closed-loop runs.
proc raw_point {path} {
    set text [read_file $path]
    set start [string first "Variables:" $text]
    set values [string first "Values:" $text]
    if {$start < 0 || $values < 0} {
        fail "$path holds no variables"
    }
    set names {}
    foreach line [split [string range $text $start $values] \n] {
        if {[regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index name]} {
            lappend names $name
        }
    }
    set numbers [regexp -all -inline {\S+} [string range $text [expr {$values + 7}] end]]
    set point {}
    foreach name $names number [lrange $numbers 1 [llength $names]] {
        if {[regexp {^v\((xdut\.[^#]+)\)$} $name -> node] && [string is double -strict $number]} {
            dict set point [string tolower $node] $number
        }
    }
    if {![dict size $point]} {
        fail "$path: no node voltages of the IP"
    }
    return $point
}
if {!$standins} {
    write_holds [file join $work open.spice] [raw_point [file join $work open open_op.raw]]
}

# OSCILLATOR AND DIVIDER FIT
# The open-loop run gives the frequency at the VTUNE that it held over its DIV period and
# the divider's phases and edges. The band decks give the shape of the tuning law: a
# whole-IP level that follows a VTUNE step still carries the ring's settling, which gave
# the model three times the ring's slope at slow. One step along the fitted law corrects
# the voltage, and C3 moves by as much as the VTUNE that the law asks for.
source [file join $root benches settle.tcl]
set vheld [dict get $openRun vtuneavg]
set points {}
foreach offset {-0.05 0.05 0.0} {
    set v [expr {$vheld + $offset}]
    lappend points [list $v [expr {$openFrequency + [lindex [band_law $v] 0] - [lindex [band_law $vheld] 0]}]]
}
if {[catch {settle::fit $points [file join $work open fit.data] $settleTime} model]} {
    fail "oscillator and divider fit: $model"
}
proc model_law {v} {
    global model
    set dv [expr {$v - [dict get $model v0]}]
    return [list [settle::frequency $model $v] [expr {[dict get $model kv] + 2 * [dict get $model k2] * $dv}]]
}
set vlock [expr {$vfirst + [solve_law model_law $target $vheld] - $vheld}]
# The ring runs from t = 0, so its first DIV edge moves with the frequency step.
set lockDiv [expr {$div1 * $openFrequency / $target}]
set osdi [file join $work vcodiv.osdi]
if {[catch {exec openvaf [file join $root models vcodiv.va] -o $osdi 2>@1} message]} {
    fail "openvaf: $message"
}
set handle [open [file join $work loop.summary] a]
puts $handle [format "open-loop run  %.1f s  %+.1f ppm at C3 %.6f V (VTUNE %.6f V)  first DIV edge %.1f ps  receiver %.1f ps" \
    [dict get $cpu open] $openPpm $vfirst $vheld [expr {$div1 * 1e12}] [expr {$receiver * 1e12}]]
puts $handle [format "fit  slope %.4f GHz/V  DIV edge %.3f cycles  lock voltage %.6f V" \
    [expr {[dict get $model kv] * 1e-9}] [dict get $model divtau] $vlock]
close $handle

set env(PYTHONPATH) [file join $root python]

# Runs the figure extraction and returns its figures as a dict
proc figures_of {arguments} {
    global modulus fref vdd
    if {[catch {exec python3 -m umber_pulse.loop_figures --n $modulus --fref $fref --vdd $vdd \
            {*}$arguments 2>@1} text]} {
        fail "loop figures: $text"
    }
    set figures {}
    foreach {all key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set figures $key $value
    }
    return $figures
}

# SETTLING RUNS
# The fitted oscillator and divider with every other block on transistors, from REF placed
# skew ahead of the model's first DIV edge, with the filter started at state. The run is
# timed 2 ns past its last REF edge, because at slow the PFD activity of that edge starts
# 0.4 ns after REF. The filter voltages are printed 0.7 ns ahead of REF one period (end)
# and six periods (early) before the last REF edge.
set modelDivEdge [expr {$settleTime + 2e-9}]
proc start_settle {name skew state periods maxstep} {
    global modelDivEdge period receiver model modulus gain vdd vcc openRun settleFirst
    set firstRef [expr {$modelDivEdge - $skew}]
    set refEdge [expr {$firstRef - $receiver}]
    set options [dict create model $model modulus $modulus gain $gain vdd $vdd vcc $vcc ic $state \
        itune [dict get $openRun itune] refedge $refEdge period $period \
        enable [expr {$refEdge - 50e-12 - 1e-9}] divedge $modelDivEdge \
        stop [expr {$firstRef + $periods * $period + 2e-9}] maxstep $maxstep \
        early [expr {$firstRef + ($periods - 6) * $period - 0.7e-9}] \
        probe [expr {$firstRef + ($periods - 1) * $period - 0.7e-9}]]
    if {[catch {settle::parameters $options} text]} {
        fail "settling run $name: $text"
    }
    settle_start $name $text $settleFirst
}

# Settling decks: the first plain Newton pass of the transistor blocks can run an npn13G2
# into a NaN temperature (slow corner, wired netlists), where going straight to gmin
# stepping converges. A deck whose operating point fails is run again with the other
# choice, and the choice that served is tried first on the next deck. The CPU time of a
# failed attempt counts in the deck's own.
set settleOptions {"" ".options noopiter"}
set settleFirst 0
set settleTries {}
set settleTried {}
set settleSpent {}
proc settle_start {name text choice} {
    global settleOptions settleTries
    dict set settleTries $name [list $text $choice]
    write_params $name "$text[lindex $settleOptions $choice]\n"
    start $name loop_settle.sp
}

# Takes in a finished settling deck. Returns 1 when its operating point was found and 0
# when it was started again with the other choice.
proc settle_op {name} {
    global settleOptions settleTries settleTried settleSpent settleFirst work opLog
    lassign [dict get $settleTries $name] text choice
    set log [read_file [file join $work $name run.log]]
    if {[regexp {Initial Transient Solution} $log] && ![regexp {initial timepoint|simulation\(s\) aborted} $log]} {
        set settleFirst $choice
        lappend opLog "$name settle $choice"
        return 1
    }
    lappend opLog "$name settle $choice failed"
    dict set settleSpent $name [expr {[settle_cpu $name]}]
    file rename -force [file join $work $name run.log] [file join $work $name run[llength $opLog].log]
    dict lappend settleTried $name $choice
    set next [expr {($choice + 1) % [llength $settleOptions]}]
    if {$next in [dict get $settleTried $name]} {
        fail "no operating point for $name with or without the plain Newton pass, see $name/run*.log"
    }
    settle_start $name $text $next
    return 0
}

# CPU of a settling deck with its failed attempts
proc settle_cpu {name} {
    global settleSpent
    set spent [expr {[dict exists $settleSpent $name] ? [dict get $settleSpent $name] : 0.0}]
    return [expr {$spent + [cpu_of $name]}]
}

proc end_state {result} {
    return [dict create vtune [dict get $result endvtune] n1 [dict get $result endn1] c3 [dict get $result endn3]]
}

# Measures and figures of a finished settling run, with its start error against its own
# settled skew
proc settle_result {name periods last} {
    set values [check_run $name {refrise earlyvtune earlyn1 earlyn3 endvtune endn1 endn3}]
    set figures [figures_of [list --data [file join $name settle.data] --cycles $periods --last $last \
        --start-error-ps 0]]
    return [dict merge $values $figures]
}

# LOCK STATE AND SKEW
# In lock VTUNE sits some millivolts above C3, because of the charge that the R3 switch
# leaves on C2, and C3 (12 pF behind R3 for 0.8 ns a period) moves to its lock level over
# microseconds, which no run of the bench can wait for. A settling run started from one
# filter state therefore drifts for all of its 40 periods. Two short settling runs side by
# side start from REF at the model's first DIV edge with VTUNE and N1 where the model runs
# at N x fref, one with C3 there too and one with C3 lockStep below. Past the fast transient
# the drift of C3 over their last five periods is nearly linear in its start, so the start
# of no drift is interpolated, and the skew of the last five periods and the filter
# voltages one period before the end are taken there by the same weights.
# The runs take 60 periods, because with the trimmed v2i the loop needs about 55 to carry
# the phase from the model's DIV edge to the in-lock skew of about 0.8 ns (typical), and
# over 25 periods the skew still rose by 12 ps a period, so the C3 drift held the fast
# transient and its interpolation missed the lock state.
set lockCycles 60
set lockStep 4e-3
set lockStateStep [expr {$period / $modulus / 25.0}]
set vzero [expr {$vlock - ([settle::frequency $model $vlock] - $target) / [dict get $model kv]}]
set lockStarts [dict create lock_high $vzero lock_low [expr {$vzero - $lockStep}]]
dict for {name c3} $lockStarts {
    start_settle $name 0.0 [dict create vtune $vzero n1 $vzero c3 $c3] $lockCycles $lockStateStep
}
foreach name [dict keys $lockStarts] {
    wait_runs [list $name]
    while {![settle_op $name]} {
        wait_runs [list $name]
    }
}
set handle [open [file join $work loop.summary] a]
dict for {name c3} $lockStarts {
    set values [settle_result $name $lockCycles 5]
    dict set values skewdrift [expr {[dict get $values settled_ps] - [dict get $values previous_settled_ps]}]
    set earlier [figures_of [list --data [file join $name settle.data] --cycles [expr {$lockCycles - 5}] --last 5 \
        --start-error-ps 0]]
    dict set values earlier_ps [dict get $earlier previous_settled_ps]
    dict set values drift [expr {[dict get $values endn3] - [dict get $values earlyn3]}]
    dict set lockRuns $name $values
    dict set cpu $name [settle_cpu $name]
    puts $handle [format "%s  C3 from %.5f V  %.1f s  skew %.2f ps  skew drift %.2f ps  C3 drift %.1f uV  end VTUNE %.5f  N1 %.5f  C3 %.5f V" \
        $name $c3 [settle_cpu $name] [dict get $values settled_ps] [dict get $values skewdrift] \
        [expr {[dict get $values drift] * 1e6}] [dict get $values endvtune] [dict get $values endn1] [dict get $values endn3]]
}
lappend path [expr {max([settle_cpu lock_high], [settle_cpu lock_low])}]
set high [dict get $lockRuns lock_high]
set low [dict get $lockRuns lock_low]
if {[dict get $high drift] == [dict get $low drift]} {
    fail "the C3 drift of the two lock-state runs does not depend on C3's start"
}
set weight [expr {[dict get $high drift] / ([dict get $high drift] - [dict get $low drift])}]
proc interpolated {key} {
    global high low weight
    return [expr {[dict get $high $key] + $weight * ([dict get $low $key] - [dict get $high $key])}]
}
set lockDrift [interpolated skewdrift]

# SETTLED SKEW
# After 60 periods the interpolated skew is still on its way in, so a settling run started
# from it settled tens of ps further on. The rest of the way is taken as the geometric tail
# of the last three five-period means, with the ratio of their two steps. A ratio outside
# 0 to 0.9 (an overshoot, or steps lost in noise) leaves the interpolated skew as it is.
set earlierDrift [expr {[interpolated previous_settled_ps] - [interpolated earlier_ps]}]
set tailRatio [expr {$earlierDrift != 0 ? $lockDrift / $earlierDrift : 0.0}]
set tail [expr {$tailRatio > 0 && $tailRatio < 0.9 ? $lockDrift * $tailRatio / (1 - $tailRatio) : 0.0}]
set lockSkew [expr {([interpolated settled_ps] + $tail) * 1e-12}]
set lockState [dict create vtune [interpolated endvtune] n1 [interpolated endn1] c3 [interpolated endn3]]
# Both runs placed REF at the model's first DIV edge, and their first DIV minus REF error
# is the amount by which the model's DIV moves while VTUNE leaves its .ic value. Each
# settling run's REF is placed that much earlier.
set placement [expr {([interpolated start_error_ps] + [interpolated settled_ps]) * 1e-12}]
puts $handle [format "lock state  C3 start %.5f V (weight %.3f)  skew %.2f ps  skew drift %.2f ps  tail %.2f ps (ratio %.3f)  VTUNE %.5f  N1 %.5f  C3 %.5f V" \
    [expr {$vzero - $weight * $lockStep}] $weight [expr {$lockSkew * 1e12}] $lockDrift $tail $tailRatio \
    [dict get $lockState vtune] [dict get $lockState n1] [dict get $lockState c3]]

# CLOSED LOOP ON TRANSISTORS
# REF placed offset ahead of the first DIV edge that the open-loop run gives at the lock
# voltage, less the lock skew. Every node of the IP starts from the open-loop run's own
# operating point but the filter's, which start at the lock voltage.
proc loop_numbers {state skew offset loopCycles loopLast} {
    global lockDiv receiver period maxStep
    set firstRef [expr {$lockDiv - $skew - $offset}]
    set refStart [expr {$firstRef - $receiver - 50e-12}]
    set stop [expr {$firstRef + $loopCycles * $period + 1e-9}]
    set extra [format "tstep=%.6g tmax=%.6g windowstart=%.12g windowend=%.12g" [expr {$maxStep * 10}] $maxStep \
        [expr {$firstRef + ($loopCycles - $loopLast) * $period}] [expr {$firstRef + $loopCycles * $period}]]
    return [ip_numbers $state $refStart [expr {$refStart - 1e-9}] 1 $stop $extra]
}

set step [expr {$startErrorPs * 1e-12}]
set passes {}
set settleLane 0.0

if {$arrangement eq "two"} {
    # The pair and the settling run for the figures start side by side from the lock state.
    # The pair's REF edges sit 50 ps either side of the lock skew, so its correction, taken
    # from the difference of the two runs, holds no error of that skew. The settling run
    # starts 50 ps off it, and is run again from its own settled skew and end state while
    # its start lies more than startTolerancePs from that.
    set pairNames {loop_plus loop_minus}
    dict set ipParams loop_plus [loop_numbers $lockState $lockSkew $step $transistorCycles [expr {$transistorCycles - 1}]]
    dict set ipParams loop_minus [loop_numbers $lockState $lockSkew [expr {-$step}] $transistorCycles [expr {$transistorCycles - 1}]]
    foreach name $pairNames {
        dict set ipPaths $name [paths_for $lastPath]
        if {!$standins} {
            dict set ipPaths $name [linsert [dict get $ipPaths $name] 0 {open ""}]
        }
        start_ip $name loop_pair.sp
        start $name loop_pair.sp
    }
    set pass 1
    set skew [expr {$lockSkew + $step}]
    start_settle settle1 [expr {$skew - $placement}] $lockState $cycles $modelStep
    dict set passes settle1 [dict create skew $skew placement $placement]
    set chosen ""
    set pending $pairNames
    while {[llength $pending] || $chosen eq ""} {
        poll
        set current settle$pass
        if {$chosen eq "" && [dict exists $finished $current] && ![dict exists $running $current]
                && ![dict exists $passes $current result] && [settle_op $current]} {
            set result [settle_result $current $cycles $last]
            set settleLane [expr {$settleLane + [settle_cpu $current]}]
            dict set passes $current result $result
            puts $handle [format "%s  %.1f s  from skew %.2f ps  settled %.2f ps  start error %.2f ps" $current \
                [settle_cpu $current] [expr {[dict get $passes $current skew] * 1e12}] [dict get $result settled_ps] \
                [dict get $result start_error_ps]]
            if {abs([dict get $result start_error_ps] - $startErrorPs) <= $startTolerancePs} {
                set chosen $current
            } elseif {$pass >= $maxPasses} {
                fail "no settling run started within $startTolerancePs ps of $startErrorPs ps off its own settled skew in $maxPasses runs (last [dict get $result start_error_ps] ps)"
            } else {
                set first [expr {([dict get $result start_error_ps] + [dict get $result settled_ps]) * 1e-12}]
                set placement [expr {$first - [dict get $passes $current skew] + [dict get $passes $current placement]}]
                incr pass
                set skew [expr {[dict get $result settled_ps] * 1e-12 + $step}]
                start_settle settle$pass [expr {$skew - $placement}] [end_state $result] $cycles $modelStep
                dict set passes settle$pass [dict create skew $skew placement $placement]
            }
        }
        foreach name $pending {
            if {[dict exists $finished $name] && ![dict exists $running $name]} {
                if {[settle_ip $name]} {
                    set pending [lsearch -all -inline -not -exact $pending $name]
                }
            }
        }
        after 1000
    }
    set loops [dict create]
    foreach name $pairNames {
        dict set loops $name [check_run $name {ivcc ivdd sourcerise refrise}]
        dict set cpu $name [dict get $ipSeconds $name]
    }
    lappend path [expr {max([dict get $cpu loop_plus], [dict get $cpu loop_minus], $settleLane)}]
    set settle [dict get $passes $chosen result]
} else {
    # make loop: one run of CYCLES periods on transistors from the lock state, startErrorPs
    # off the lock skew
    dict set ipParams loop_plus [loop_numbers $lockState $lockSkew $step $cycles $last]
    dict set ipPaths loop_plus [paths_for $lastPath]
    if {!$standins} {
        dict set ipPaths loop_plus [linsert [dict get $ipPaths loop_plus] 0 {open ""}]
    }
    run_ip loop_plus loop_pair.sp
    set loops [dict create loop_plus [check_run loop_plus {ivcc ivdd sourcerise refrise}]]
    dict set cpu loop_plus [dict get $ipSeconds loop_plus]
    lappend path [dict get $cpu loop_plus]
}
dict for {name values} $loops {
    puts $handle [format "%s  %.1f s  receiver %.1f ps" $name [dict get $cpu $name] \
        [expr {([dict get $values refrise] - [dict get $values sourcerise]) * 1e12}]]
}
puts $handle "operating points: [join $opLog {; }]"
close $handle
set passNumber 0
dict for {name entry} $passes {
    incr passNumber
    dict set cpu [expr {$passNumber == 1 ? "settle" : "settle$passNumber"}] [settle_cpu $name]
}

# FIGURES
# Two runs: lock and TIE come from the settling run that started within startTolerancePs
# of its step. Count, spur and gaps are the worse of the two transistor runs, and the
# correction and the transistor loop's own lock skew come from the difference of their
# phase errors, in which the lock skew cancels.
set plus [dict get $loops loop_plus]
set power [expr {-([dict get $plus ivcc] * $vcc + [dict get $plus ivdd] * $vdd) * 1e3}]
if {$arrangement eq "two"} {
    set pairFigures [figures_of [list --data [file join loop_plus loop.data] --minus [file join loop_minus loop.data] \
        --cycles $transistorCycles --last [expr {$transistorCycles - 1}] --start-error-ps $startErrorPs \
        --model [file join $chosen settle.data] --model-cycles $cycles --model-last $last]]
    foreach name {lock_ppm tie_pp_ps} {
        puts "$name = [dict get $settle $name]"
    }
    foreach name {count_error correction_pct spur_dbc gap_ps start_error_plus_ps start_error_minus_ps
            lock_skew_ps step_error_pct} {
        puts "$name = [dict get $pairFigures $name]"
    }
    puts "settle_first_start_error_ps = [format %.4g [dict get $passes settle1 result start_error_ps]]"
    puts "settle_start_error_ps = [format %.4g [dict get $settle start_error_ps]]"
    puts "settle_lock_skew_ps = [format %.4g [dict get $settle settled_ps]]"
    puts "settle_runs = [dict size $passes]"
} else {
    dict for {name value} [figures_of [list --data [file join loop_plus loop.data] --cycles $cycles --last $last \
            --start-error-ps $startErrorPs]] {
        puts "$name = $value"
    }
}
puts "lock_state_skew_ps = [format %.4g [expr {$lockSkew * 1e12}]]"
puts "lock_state_skew_drift_ps = [format %.3g $lockDrift]"
puts "lock_state_skew_tail_ps = [format %.3g $tail]"
puts "lock_state_tail_ratio = [format %.3g $tailRatio]"
puts "settle_placement_ps = [format %.4g [expr {$placement * 1e12}]]"
puts "lock_state_c3_weight = [format %.3g $weight]"
puts "lock_c3_v = [format %.6g [dict get $lockState c3]]"
puts "lock_vtune_v = [format %.6g [dict get $lockState vtune]]"
puts "power_mw = [format %.4g $power]"
puts "band = $band"
puts "gain = $gain"
puts "residual = $residual"
puts "band_count = $bandCount"
puts "open_freq_ppm = [format %.4g $openPpm]"
puts "fit_slope_ghz_v = [format %.4g [expr {[dict get $model kv] * 1e-9}]]"
puts "fit_curvature_ghz_v2 = [format %.4g [expr {[dict get $model k2] * 1e-9}]]"
puts "fit_div_edge_cycles = [format %.4g [dict get $model divtau]]"
puts "first_lock_v = [format %.6g $vfirst]"
puts "vlock_v = [format %.6g $vlock]"
puts "vmid_v = [format %.6g $vmid]"
puts "receiver_ps = [format %.4g [expr {$receiver * 1e12}]]"
set bandSeconds 0.0
foreach name {bands_low bands_high slope_up slope_down} {
    set bandSeconds [expr {$bandSeconds + [dict get $cpu $name]}]
}
set hintSeconds 0.0
foreach name {hint_ip divider_state} {
    if {[dict exists $cpu $name]} {
        set hintSeconds [expr {$hintSeconds + [dict get $cpu $name]}]
    }
}
puts "cpu_bands_s = [format %.1f $bandSeconds]"
puts "cpu_hints_s = [format %.1f $hintSeconds]"
dict for {name seconds} $cpu {
    puts "cpu_${name}_s = [format %.1f $seconds]"
}
puts "cpu_total_s = [format %.1f [tcl::mathop::+ {*}[dict values $cpu]]]"
puts "cpu_path_s = [format %.1f [tcl::mathop::+ {*}$path]]"
