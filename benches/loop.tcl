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
# oscillator and divider, then ten periods on transistors alone started in lock. With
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
set tolerance 0.3e-3 ;# lock voltage, V
set maxRuns 8
set settleTime 8e-9 ;# start-up of ring and divider before a search run counts

if {$modulus < 24 || $modulus > 29} {
    fail "N = $modulus is outside 24 to 29"
}
if {$cycles < 11} {
    fail "CYCLES = $cycles, but the correction is taken after ten periods"
}
set period [expr {1.0 / $fref}]
# STEPS
# The whole-IP runs of the two-run arrangement (search, fit, alignment and the transistor
# pair) take 60 points a VCO cycle. Against 100 points a 40 ns stretch of the closed loop at
# typical took 30% less CPU and put every DIV and PFD edge within 1.6 ps and VTUNE within
# 13 uV. At 50 points the search runs took more CPU than at 100, and at slow the search
# stopped on a Newton failure.
# The settling run with the fitted oscillator and divider takes 50 points for its lock and
# TIE figures, and the two lock-state runs 25, which moved their skew by 1.6 ps and VTUNE
# by 40 uV against 50 points in 110 ns at slow. The 40-cycle transistor run keeps 200.
set shortStep [expr {$period / $modulus / 60.0}]
set modelStep [expr {$period / $modulus / 50.0}]
set lockStateStep [expr {$period / $modulus / 25.0}]
set maxStep [expr {$arrangement eq "two" ? $shortStep : $period / $modulus / 200.0}]

set jobs [setting LOOP_JOBS 2] ;# transistor runs side by side, beside the settling run
set lockCycles 25 ;# periods of the two settling runs that find the lock state
set lockStep 4e-3 ;# C3 start of the second, below the lock voltage, V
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

# DECKS
proc bits {value width} {
    global vdd
    set levels {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend levels [expr {($value >> $bit) & 1 ? $vdd : 0}]
    }
    return $levels
}

# REF through 50 ohm with 100 ps edges at the given rising edges. The source rests at
# mid-supply until 5 ns before the first edge, so that the coupling capacitor of the
# receiver starts at its running charge.
proc reference {edges} {
    global vdd period
    set points [list 0 [expr {$vdd / 2}]]
    set first [lindex $edges 0]
    lappend points [expr {$first - 5e-9}] [expr {$vdd / 2}] [expr {$first - 4.9e-9}] 0
    foreach edge $edges {
        set fall [expr {$edge + $period / 2}]
        lappend points $edge 0 [expr {$edge + 100e-12}] $vdd $fall $vdd [expr {$fall + 100e-12}] 0
    }
    return "vsource SOURCE 0 PWL($points)\nrsource SOURCE REFIN 50\n"
}

proc deck_head {mode} {
    global header cellFiles modulus standins
    set text "umber-pulse loop N=$modulus ($mode)\n.include $header\n"
    foreach file $cellFiles {
        append text ".include $file\n"
    }
    if {$standins} {
        append text ".param modulus=$modulus\n"
    }
    return $text
}

proc deck_tail {stop measures saves {step ""} {controls ""}} {
    global maxStep
    if {$step eq ""} {
        set step $maxStep
    }
    set text "\n.options method=trap\n.save [join $saves]\n.control\nset num_threads=1\n$controls"
    append text "tran [expr {$step * 10}] $stop 0 $step\n"
    append text [join $measures \n]\n
    append text ".endc\n.end\n"
    return $text
}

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

# The whole IP with C3 started at vtune. A search deck leaves the PFD off, so that C3 holds
# VTUNE for the few periods it runs, and a loop deck closes the loop at the first REF edge.
# The two decks are alike up to that edge, so both find the same operating point and the
# divider starts alike. Set apart, they found different latch states and put DIV whole
# VCO periods apart. VTUNE and N1 start at the quiet levels of the last search run, set
# through the far ends of R3 and R1 because an .ic on VTUNE itself stops the operating
# point. The operating-point controls are filled in when the deck is run.
proc write_deck {path mode vtune start refEdges stop measures saves} {
    global modulus band gain vdd deckText
    set text [deck_head $mode]

    append text "\n* DEVICE\n"
    append text "xdut REFIN P3 P2 P1 P0 B2 B1 B0 GAIN2 GAIN1 GAIN0 WIN1 WIN0 EN PRESET PFDEN"
    append text " CKIP CKIN CKQP CKQN REF DIV WIDE VCC VDD VSS umber_pulse\n"
    foreach pin {CKIP CKIN CKQP CKQN REF DIV WIDE} {
        append text "xload$pin $pin 0 cap_cmim w=8.1u l=8.1u\n"
    }

    append text "\n* SUPPLIES AND CONTROL BITS\n"
    append text "vvcc VCC 0 {vcc}\nvvdd VDD 0 {vdd}\nvvss VSS 0 0\n"
    foreach pin {P3 P2 P1 P0} level [bits [expr {$modulus - 16}] 4] {
        append text "v$pin $pin 0 $level\n"
    }
    foreach pin {B2 B1 B0} level [bits $band 3] {
        append text "v$pin $pin 0 $level\n"
    }
    foreach pin {GAIN2 GAIN1 GAIN0} level [bits $gain 3] {
        append text "v$pin $pin 0 $level\n"
    }
    append text "vWIN1 WIN1 0 0\nvWIN0 WIN0 0 $vdd\nvEN EN 0 $vdd\nvPRESET PRESET 0 0\n"

    append text "\n* START-UP KICK\n"
    append text "* A 60 ps pull on one ring output moves the ring off its balanced operating point,\n"
    append text "* which an .ic on the outputs cannot do without stopping the operating point.\n"
    append text "ikick xdut.ph0n 0 PULSE(0 200u 10p 20p 20p 60p 1)\n"

    append text "\n* REFERENCE AND FILTER\n"
    if {$mode eq "search"} {
        append text "vPFDEN PFDEN 0 0\nvsource SOURCE 0 [expr {$vdd / 2}]\nrsource SOURCE REFIN 50\n"
    } else {
        set enable [expr {[lindex $refEdges 0] - 1e-9}]
        append text "vPFDEN PFDEN 0 PWL(0 0 $enable 0 [expr {$enable + 100e-12}] $vdd)\n"
        append text [reference $refEdges]
    }
    append text ".ic v(xdut.xlpf.n3)=$vtune v(xdut.xlpf.n3a)=[dict get $start vtune] v(xdut.xlpf.r1a)=[dict get $start n1]\n"
    append text [hints]

    dict set deckText [file rootname $path] "$text[deck_tail $stop $measures $saves {} @OPCONTROLS@]"
}

# Ring, v2i, buffers, bias, regulator and filter with the filter's preset asserted, so that
# VTUNE sits at VREG/2 as it does while the logic counts. A zero-volt source between VTUNE
# and the v2i gate can move the gate by shift. The divider's bias pins see its load.
proc write_band_deck {path bands shift} {
    global vdd
    set text [deck_head "band frequencies"]

    append text "\n* DEVICE\n"
    set pins {}
    for {set k 0} {$k < 16} {incr k} {
        lappend pins IB$k
    }
    append text "xbias VDD [join $pins] VREF VCC VSS bias\n"
    append text "xldo VDD VREF IB0 VREG VCC VSS ldo\n"
    append text "xlpf VSS VDD VSS VDD VSS VDD VSS VDD VDD VSS VSS VSS VTUNE VREG VDD VSS lpf\n"
    append text "vshift GATE VTUNE {shift}\n"
    append text "xv2i GATE IB1 ITUNE VCC VSS v2i\n"
    append text "xring ITUNE IB2 B2 B1 B0 PH0P PH0N PH1P PH1N PH2P PH2N PH3P PH3N VCC VDD VSS ring\n"
    append text "xbuf0 PH0P PH0N CKIP CKIN IB3 VCC VSS cmlbuf\n"
    append text "xbuf1 PH1P PH1N CKDP CKDN IB4 VCC VSS cmlbuf\n"
    append text "xbuf2 PH2P PH2N CKQP CKQN IB5 VCC VSS cmlbuf\n"
    append text "xbuf3 PH3P PH3N SPAREP SPAREN IB6 VCC VSS cmlbuf\n"
    foreach pin {CKIP CKIN CKDP CKDN CKQP CKQN} {
        append text "xload$pin $pin 0 cap_cmim w=8.1u l=8.1u\n"
    }
    for {set k 7} {$k < 12} {incr k} {
        append text "rib$k IB$k VSS 20k\n"
    }

    append text "\n* SUPPLIES AND BAND\n"
    append text "vvcc VCC 0 {vcc}\nvvdd VDD 0 {vdd}\nvvss VSS 0 0\n"
    append text ".param band=[lindex $bands 0] shift=$shift\n"
    append text ".param bit2={floor(band/4)} bit1={floor(band/2)-2*floor(band/4)} bit0={band-2*floor(band/2)}\n"
    append text "vB2 B2 0 {vdd*bit2}\nvB1 B1 0 {vdd*bit1}\nvB0 B0 0 {vdd*bit0}\n"
    append text "ikick PH0N 0 PULSE(0 200u 10p 20p 20p 60p 1)\n"

    # Each band is timed over six output periods after 3 ns of start-up, with its own
    # measure names so that a failed measure cannot pass on an earlier value.
    append text "\n.options method=trap\n.save v(ckip) v(ckin) v(gate) v(vreg)\n.control\nset num_threads=1\n"
    append text "foreach band [join $bands]\n"
    append text "  alterparam band = \$band\n  reset\n  tran 4p 9n 0 4p\n"
    append text "  meas tran first\$band when v(ckip)=v(ckin) rise=2 td=3n\n"
    append text "  meas tran last\$band when v(ckip)=v(ckin) rise=8 td=3n\n"
    append text "  meas tran gate\$band avg v(gate) from=3n to=9n\n"
    append text "  meas tran vreg\$band avg v(vreg) from=3n to=9n\n"
    append text "end\n.endc\n.end\n"
    write_file $path $text
}

# RUNS
proc child_seconds {} {
    global ticks
    set handle [open /proc/self/stat]
    set fields [split [string trim [lindex [split [read $handle] )] end]]]
    close $handle
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}
set ticks [exec getconf CLK_TCK]

# Runs ngspice on the named decks of the work folder, at most $jobs at a time, and returns
# for each its exit status, its output and its CPU time. A child's CPU time is counted
# when its pipe is closed, so the pipes are closed one by one.
proc run_decks {names} {
    global jobs
    set results {}
    set queue $names
    while {[llength $queue]} {
        set batch [lrange $queue 0 [expr {$jobs - 1}]]
        set queue [lrange $queue $jobs end]
        set pipes {}
        foreach name $batch {
            dict set pipes $name [open "|ngspice -b $name.sp -o $name.log 2>@1" r]
        }
        foreach name $batch {
            set pipe [dict get $pipes $name]
            set before [child_seconds]
            set output [read $pipe]
            set status [catch {close $pipe} message]
            dict set results $name [list $status "$output$message" [expr {[child_seconds] - $before}]]
        }
    }
    return $results
}

# Measures of a finished run, or a failure
proc check_run {name status output seconds wanted} {
    global work
    set log [read_file [file join $work $name.log]]
    if {$status} {
        fail "ngspice failed on $name: [lindex [split [string trim $output] \n] end]"
    }
    regsub -all -line {^\s*Error: measure.*$|^.*meas\w*\s.*failed!.*$} $log {} checked
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\b} {Timestep too small} {simulation\(s\) aborted}
            {(?m)^Undefined parameter} {(?m)^Too (few|many) parameters for subcircuit}} {
        if {[regexp $pattern $checked found]} {
            fail "$name: ngspice printed \"$found\", see $name.log"
        }
    }
    set values [dict create cpu $seconds]
    foreach {all key value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)} $log] {
        dict set values [string tolower $key] $value
    }
    foreach key $wanted {
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
            fail "$name: measure $key failed, see $name.log"
        }
    }
    return $values
}

proc simulate {name wanted} {
    lassign [dict get [run_decks [list $name]] $name] status output seconds
    return [check_run $name $status $output $seconds $wanted]
}

# Whole-IP decks: the operating point of the whole IP converges along one path at one
# start and along another at the next (V(C3) 0.566 V at typical ran an npn13G2 into a NaN
# temperature under the path that had served the two runs before it). A deck whose
# operating point fails is run again along the next path, and the path that served last
# is tried first on the next deck, so that search and loop decks start alike. The last
# two paths hold every hinted node by .ic while the operating point is found, which leaves
# ngspice only the device-internal nodes to solve, and release them at t = 0. The CPU
# time of failed attempts is counted in the deck's own.
set opPaths [list {"" nodeset} {"set noopiter\n" nodeset} {"option gminsteps=100\noption srcsteps=100\n" nodeset} \
    {"set noopiter\noption gminsteps=100\noption srcsteps=100\n" nodeset} {"" clamp} {"set noopiter\n" clamp}]
set opFirst 0
set opLog {}
proc simulate_ip {names wanted} {
    global deckText opPaths opFirst opLog work hintFile clampFile
    set results {}
    set spent {}
    set pending $names
    for {set attempt 0} {$attempt < [llength $opPaths] && [llength $pending]} {incr attempt} {
        set path [expr {($opFirst + $attempt) % [llength $opPaths]}]
        foreach name $pending {
            lassign [lindex $opPaths $path] controls kind
            set include [expr {$kind eq "clamp" ? $clampFile : $hintFile}]
            write_file $name.sp [string map [list @OPCONTROLS@ $controls @HINTS@ ".include $include"] \
                [dict get $deckText $name]]
        }
        set finished [run_decks $pending]
        set pending {}
        dict for {name result} $finished {
            lassign $result status output seconds
            if {![dict exists $spent $name]} {
                dict set spent $name 0.0
            }
            dict set spent $name [expr {[dict get $spent $name] + $seconds}]
            set log [read_file [file join $work $name.log]]
            if {![regexp {Initial Transient Solution} $log]} {
                lappend opLog "$name path $path failed"
                lappend pending $name
                continue
            }
            lappend opLog "$name path $path"
            set opFirst $path
            dict set results $name [check_run $name $status $output [dict get $spent $name] $wanted]
        }
    }
    if {[llength $pending]} {
        fail "no operating point for [join $pending {, }] along any of [llength $opPaths] paths, see [lindex $pending 0].log"
    }
    return $results
}

cd $work

# BAND AND GAIN
# The band is the one whose output frequency at VTUNE = VREG/2 comes nearest N x fref, as
# the logic's search keeps it, and the residual r = |C - 128| is that band's count of DIV
# cycles in 128 REF cycles against 128. The gain code comes from the gain table for N and
# the band, raised by one at r >= raise1 and by two at r >= raise2, up to 7.
set target [expr {$modulus * $fref}]
set bands {0 1 2 3 4 5 6 7}
write_band_deck bands.sp $bands 0
set bandRun [simulate bands {}]
set bandSeconds [dict get $bandRun cpu]
set best {}
set handle [open [file join $work loop.summary] w]
foreach candidate $bands {
    foreach key [list first$candidate last$candidate gate$candidate vreg$candidate] {
        if {![dict exists $bandRun $key] || ![string is double -strict [dict get $bandRun $key]]} {
            fail "bands: measure $key failed, see bands.log"
        }
    }
    set frequency [expr {6.0 / ([dict get $bandRun last$candidate] - [dict get $bandRun first$candidate])}]
    dict set bandFrequency $candidate $frequency
    puts $handle [format "band %d  %.4f GHz at VTUNE %.4f V (VREG %.4f V)" $candidate [expr {$frequency * 1e-9}] \
        [dict get $bandRun gate$candidate] [dict get $bandRun vreg$candidate]]
    if {$best eq "" || abs($frequency - $target) < abs([dict get $bandFrequency $best] - $target)} {
        set best $candidate
    }
}
close $handle
set band $best
set vmid [dict get $bandRun gate$band]
set bandCount [expr {round(128.0 * [dict get $bandFrequency $band] / $target)}]
set residual [expr {abs($bandCount - 128)}]

source [file join $root tools gain_table_read.tcl]
set table [gain_table_read $gainTable 1]
lassign [dict get $table $modulus,$band] tableGain raise1 raise2
set gain [gain_table_code $table $modulus $band $residual]

# The kept band once more with the v2i gate moved up by bandShift gives the tuning slope,
# which sets the first search voltage and the first secant step.
write_band_deck slope.sp [list $band] $bandShift
set slopeRun [simulate slope [list first$band last$band gate$band]]
set bandSeconds [expr {$bandSeconds + [dict get $slopeRun cpu]}]
set slopeFrequency [expr {6.0 / ([dict get $slopeRun last$band] - [dict get $slopeRun first$band])}]
set tuning [expr {($slopeFrequency - [dict get $bandFrequency $band]) / ([dict get $slopeRun gate$band] - $vmid)}]
if {$tuning <= 0} {
    fail "band $band does not tune up with VTUNE ([format %.4g $tuning] Hz/V)"
}
set guess [expr {max(0.15, min(0.9, $vmid + ($target - [dict get $bandFrequency $band]) / $tuning))}]
set handle [open [file join $work loop.summary] a]
puts $handle [format "kept band %d  count %d  residual %d  table gain %d raise %d %d  gain %d" \
    $band $bandCount $residual $tableGain $raise1 $raise2 $gain]
puts $handle [format "slope %.4f GHz/V  first search voltage %.4f V" [expr {$tuning * 1e-9}] $guess]
close $handle

# OPERATING POINT HINTS
# ngspice finds no operating point for the whole IP from scratch. The ring rests balanced,
# so the divider's first CML cell sees no clock difference and the latch loop of the chain
# has no single solution to converge on. Every whole-IP deck therefore holds the divider
# clock apart while the operating point is found (.ic, released at t = 0) and starts from
# the node voltages of two partial solutions: the IP without its divider, and the divider
# alone with its clock held apart. Neither partial deck enters a run.
set hintFile {}
set hintSeconds 0.0
proc hints {} {
    global hintFile vcc
    if {$hintFile eq ""} {
        return ""
    }
    return "@HINTS@\n.ic v(xdut.ckdp)=[expr {$vcc - 0.15}] v(xdut.ckdn)=[expr {$vcc - 0.5}]\n"
}

proc operating_point {name text} {
    global work
    # Straight to gmin stepping: the first plain Newton pass ran the divider's HBTs into
    # a NaN temperature at the fast corner.
    write_file $name.sp "$text\n.control\nset num_threads=1\nset noopiter\nop\nprint all > $name.txt\n.endc\n.end\n"
    simulate $name {}
    set voltages {}
    foreach line [split [read_file [file join $work $name.txt]] \n] {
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

if {!$standins} {
    set top [read_file [file join $root spice umber_pulse.spice]]
    if {![regsub -line {^xmmd .*$} $top {} top]} {
        fail "no xmmd instance in spice/umber_pulse.spice"
    }
    regsub {\.subckt umber_pulse } $top {.subckt umber_nodivider } top
    regsub {\.ends} $top "rdiv DIV VSS 10k\nrmo2 MO2 VSS 10k\nrmo3 MO3 VSS 10k\nrmo4 MO4 VSS 10k\nrib7 IB7 VSS 20k\nrib8 IB8 VSS 20k\nrib9 IB9 VSS 20k\nrib10 IB10 VSS 20k\nrib11 IB11 VSS 20k\n.ends" top
    write_file nodivider.spice $top
    write_deck hintip.sp search $guess [dict create vtune $guess n1 $guess] {} 1e-9 {} {}
    set text [string map {@OPCONTROLS@ ""} [dict get $deckText hintip]]
    regsub { umber_pulse\n} $text " umber_nodivider\n" text
    regsub {\n\.options.*$} $text "" text
    set before [child_seconds]
    set ipVoltages [operating_point hintip "$text\n.include [file join $work nodivider.spice]"]

    set text [deck_head "divider operating point"]
    append text "vvcc vcc 0 {vcc}\nvvdd vdd 0 {vdd}\nvckp ckp 0 {vcc-0.15}\nvckn ckn 0 {vcc-0.5}\n"
    foreach pin {p3 p2 p1 p0} level [bits [expr {$modulus - 16}] 4] {
        append text "v$pin $pin 0 $level\n"
    }
    for {set k 0} {$k < 5} {incr k} {
        append text "ib$k vcc ib$k 50u\n"
    }
    append text "xmmd ckp ckn p3 p2 p1 p0 div mo2 mo3 mo4 ib0 ib1 ib2 ib3 ib4 vcc vdd 0 mmd\n"
    set dividerVoltages [operating_point hintmmd $text]

    set hintSeconds [expr {[child_seconds] - $before}]

    set hinted {}
    dict for {node value} $ipVoltages {
        if {[string match xdut.* $node] && ![string match xdut.xmmd.* $node]} {
            dict set hinted $node $value
        }
    }
    dict for {node value} $dividerVoltages {
        if {[string match xmmd.* $node]} {
            dict set hinted xdut.$node $value
        }
    }
    set hintFile [file join $work nodeset.spice]
    set handle [open $hintFile w]
    dict for {node value} $hinted {
        puts $handle ".nodeset v($node)=$value"
    }
    close $handle

    # The same voltages as .ic lines hold every node but the filter's and the divider clock,
    # which each deck sets itself. The hint deck solves a plain operating point, which
    # ignores the .ic on C3, so its filter voltages (C3 at 0.70 V for 0.56 V asked, typical)
    # would start every search run at one VTUNE.
    set clampFile [file join $work clamp.spice]
    set handle [open $clampFile w]
    dict for {node value} $hinted {
        if {![string match xdut.xlpf.* $node] && $node ni {xdut.vtune xdut.ckdp xdut.ckdn}} {
            puts $handle ".ic v($node)=$value"
        }
    }
    close $handle

    # The first plain Newton pass of the whole IP can run an npn13G2 into a NaN temperature
    # (typical corner, band 4), while going straight to gmin stepping fails at the fast
    # corner. A short probe tries the plain path with the .nodeset hints. Where it fails,
    # every deck of the corner starts with the hints held by .ic, because at typical
    # (band 4, gain 1) all four .nodeset paths then failed on the first search run too.
    write_deck opprobe.sp search $guess [dict create vtune $guess n1 $guess] {} 20e-12 {} {}
    write_file opprobe.sp [string map [list @OPCONTROLS@ "" @HINTS@ ".include $hintFile"] [dict get $deckText opprobe]]
    set before [child_seconds]
    catch {exec ngspice -b opprobe.sp -o opprobe.log 2>@1}
    set hintSeconds [expr {$hintSeconds + [child_seconds] - $before}]
    set log [read_file opprobe.log]
    if {![regexp {Initial Transient Solution} $log] || [regexp {could not be simulated|solution failed} $log]} {
        set opFirst 4
    }
}
set half [expr {$vdd / 2}]

# LOCK VOLTAGE SEARCH
# One whole-IP run with the PFD off and VTUNE held by a source through 1 ohm. The secant
# runs inside ngspice, which pauses the transient at the end of each level, moves the
# source and resumes, so the operating point is solved once. A level is timed over N
# output periods from 0.5 ns after its step, which is one DIV period.
set levelTime 11.5e-9
set levelSettle 0.5e-9
# The search deck of the whole IP up to its options, with VTUNE held by a source through 1 ohm
proc held_deck {name vtune} {
    global deckText
    write_deck $name.sp search $vtune [dict create vtune $vtune n1 $vtune] {} 1e-9 {} {}
    set text [dict get $deckText $name]
    set text [string range $text 0 [expr {[string first "\n.options method=trap" $text] - 1}]]
    append text "\n* VTUNE HELD\nvforce FORCE 0 DC $vtune\nrforce FORCE xdut.vtune 1\n"
    return $text
}

proc write_session {name vtune slope} {
    global settleTime levelTime levelSettle period modulus tolerance maxRuns deckText shortStep
    set text [held_deck $name $vtune]
    append text "\n.options method=trap\n.save v(ckip) v(ckin)\n"
    append text ".control\nset num_threads=1\n@OPCONTROLS@"
    set stop [expr {$settleTime + $levelTime}]
    append text "let vt = $vtune\nlet slope = $slope\nlet k = 0\nlet converged = 0\n"
    append text "let tstart = $settleTime\nlet tstop = $stop\n"
    append text "stop when time = $stop\n"
    append text "tran [expr {$shortStep * 10}] [expr {$settleTime + ($maxRuns + 3) * $levelTime}] 0 $shortStep\n"
    append text [string map [list @N@ [expr {$modulus + 1}] @PERIOD@ $period @TOLERANCE@ $tolerance \
        @MAXRUNS@ $maxRuns @LEVEL@ $levelTime @SETTLE@ $levelSettle] {while k < @MAXRUNS@
  meas tran first when v(ckip)=v(ckin) rise=1 td=$&tstart
  meas tran last when v(ckip)=v(ckin) rise=@N@ td=$&tstart
  let err = last - first - @PERIOD@
  if k > 0
    if vt <> vlast
      let slope = (err - errlast) / (vt - vlast)
    end
  end
  let step = -err / slope
  echo searchlevel $&k $&vt $&err
  if k > 0
    if abs(step) < @TOLERANCE@
      let converged = 1
      break
    end
  end
  if step > 0.15
    let step = 0.15
  end
  if step < -0.15
    let step = -0.15
  end
  let vlast = vt
  let errlast = err
  let vt = vt + step
  if vt > 0.95
    let vt = 0.95
  end
  if vt < 0.05
    let vt = 0.05
  end
  alter vforce dc = $&vt
  let k = k + 1
  let tstart = tstop + @SETTLE@
  let tstop = tstop + @LEVEL@
  delete all
  stop when time = $&tstop
  resume
end
echo searchresult $&converged $&vt $&err
}]
    append text ".endc\n.end\n"
    dict set deckText $name $text
}

write_session search [format %.6f $guess] [expr {-$period * $tuning / $target}]
set session [dict get [simulate_ip search {}] search]
set searchLog [read_file [file join $work search.log]]
set levels {}
foreach {all index voltage error} [regexp -all -inline -line {^searchlevel (\d+) (\S+) (\S+)$} $searchLog] {
    if {![string is double -strict $voltage] || ![string is double -strict $error]} {
        fail "search: unreadable level $index, see search.log"
    }
    lappend levels [list $voltage $error]
}
if {![regexp -line {^searchresult (\S+) (\S+) (\S+)$} $searchLog -> converged vlock lockError]} {
    fail "search: no result line, see search.log"
}
set searchSeconds [dict get $session cpu]
set handle [open [file join $work loop.summary] a]
puts $handle "corner $corner N $modulus cycles $cycles band $band gain $gain"
foreach level $levels {
    lassign $level voltage error
    puts $handle [format "search %.6f V  %+9.1f ppm" $voltage [expr {($period / ($period + $error) - 1.0) * 1e6}]]
}
puts $handle [format "search run %.1f s" $searchSeconds]
close $handle
if {!$converged || [llength $levels] < 2} {
    fail "lock voltage search did not settle to [expr {$tolerance * 1e3}] mV in $maxRuns levels, see search.log"
}

# OSCILLATOR AND DIVIDER FIT
# A search level that follows a VTUNE step still carries the ring's settling from that
# step. At slow two levels 0.43 mV apart read 589 ppm apart where the ring moves about
# 200 ppm, which gave the model three times the ring's tuning slope. The model is
# therefore fitted to a run started from its own operating point at the lock voltage,
# VTUNE held as in the search and timed over the same window as the search's first level,
# which started the same way. Those two points give the tuning slope, and the fit run
# gives the edge phases.
source [file join $root benches settle.tcl]
proc fit_run {vtune} {
    global settleTime period modulus deckText
    set stop [expr {$settleTime + 2.2 * $period}]
    set text [held_deck fitrun $vtune]
    set measures [list \
        "meas tran first when v(ckip)=v(ckin) rise=1 td=$settleTime" \
        "meas tran last when v(ckip)=v(ckin) rise=[expr {$modulus + 1}] td=$settleTime" \
        "meas tran itune avg v(xdut.itune) from=$settleTime to=$stop" \
        "set wr_vecnames" \
        "wrdata fit.data v(ckip)-v(ckin) v(div) v(xdut.mo2) v(xdut.mo3) v(xdut.mo4)"]
    set saves {v(ckip) v(ckin) v(div) v(xdut.mo2) v(xdut.mo3) v(xdut.mo4) v(xdut.itune)}
    dict set deckText fitrun "$text[deck_tail $stop $measures $saves {} @OPCONTROLS@]"
    set values [dict get [simulate_ip fitrun {first last itune}] fitrun]
    dict set values error [expr {[dict get $values last] - [dict get $values first] - $period}]
    return $values
}
set fitRun [fit_run $vlock]
lassign [lindex $levels 0] firstVoltage firstError
set fitError [dict get $fitRun error]
set points [list [list $firstVoltage [expr {$modulus / ($period + $firstError)}]]]
# The band deck's slope stands in where the first level lies too close for a slope.
if {abs($firstVoltage - $vlock) < 2e-3} {
    set points [list [list [expr {$vlock - $bandShift}] \
        [expr {$modulus / ($period + $fitError) - $bandShift * $tuning}]]]
}
lappend points [list $vlock [expr {$modulus / ($period + $fitError)}]]
if {[catch {settle::fit $points [file join $work fit.data] $settleTime} model]} {
    fail "oscillator and divider fit: $model"
}
dict set session itune [dict get $fitRun itune]
set handle [open [file join $work loop.summary] a]
puts $handle [format "fit run  %.1f s  %+.1f ppm at %.6f V  slope %.4f GHz/V  DIV edge %.3f cycles" \
    [dict get $fitRun cpu] [expr {($period / ($period + $fitError) - 1.0) * 1e6}] $vlock \
    [expr {[dict get $model kv] * 1e-9}] [dict get $model divtau]]
close $handle
set osdi [file join $work vcodiv.osdi]
if {[catch {exec openvaf [file join $root models vcodiv.va] -o $osdi 2>@1} message]} {
    fail "openvaf: $message"
}

# ALIGNMENT RUN
# An open-loop run of the whole IP from the lock state that the settling run found. It
# is the transistor runs' own circuit up to their first REF edge, so its first DIV edge
# places their REF edges, and its DIV period is their start frequency error.
proc search_run {index vtune start {span 1.3}} {
    global settleTime period half modulus
    set stop [expr {$settleTime + $span * $period}]

    set measures [list \
        "meas tran div1 when v(div)=$half rise=1 td=$settleTime" \
        "meas tran outfirst when v(ckip)=v(ckin) rise=1 td=$settleTime" \
        "meas tran outlast when v(ckip)=v(ckin) rise=[expr {$modulus + 1}] td=$settleTime" \
        "meas tran quietvtune find v(xdut.vtune) when v(div)=$half rise=1 td=$settleTime" \
        "meas tran quietn1 find v(xdut.xlpf.n1) when v(div)=$half rise=1 td=$settleTime" \
        "meas tran itune avg v(xdut.itune) from=$settleTime to=$stop" \
        "meas tran vtuneavg avg v(xdut.vtune) from=$settleTime to=$stop"]
    set wanted {div1 outfirst outlast quietvtune quietn1 itune vtuneavg}
    foreach name {mo2 mo3 mo4} {
        lappend measures "meas tran ${name}up when v(xdut.$name)=$half rise=1 td=$settleTime"
        lappend measures "meas tran ${name}down when v(xdut.$name)=$half fall=1 td=$settleTime"
        lappend wanted ${name}up ${name}down
    }
    lappend measures "meas tran divdown when v(div)=$half fall=1 td=$settleTime"
    lappend wanted divdown
    set saves {v(ckip) v(ckin) v(div) v(xdut.mo2) v(xdut.mo3) v(xdut.mo4) v(xdut.vtune) v(xdut.xlpf.n1) v(xdut.itune)}

    write_deck search$index.sp search $vtune $start {} $stop $measures $saves
    set values [dict get [simulate_ip [list search$index] $wanted] search$index]
    dict set values vtune $vtune
    dict set values start $start
    set divPeriod [expr {[dict get $values outlast] - [dict get $values outfirst]}]
    dict set values error [expr {$divPeriod - $period}]
    dict set values ppm [expr {($period / $divPeriod - 1.0) * 1e6}]
    return $values
}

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

# Settling run with the fitted oscillator and divider, every other block on transistors,
# from REF placed skew before the first DIV edge that the search run found. It runs 2 ns
# past the last REF edge, because at slow the PFD activity of that edge starts 0.4 ns
# after REF, later still in the lock-skew run whose receiver delay is a guess. With a pipe
# variable given, ngspice is left running on that pipe and the run is taken in by
# settle_finish.
# Writes a settling-run deck with the fitted oscillator and divider, every other block on
# transistors, REF placed skew before the model's first DIV edge and the filter started
# at state. It runs 2 ns past the last REF edge, because at slow the PFD activity of that
# edge starts 0.4 ns after REF. The filter voltages are printed 0.7 ns ahead of REF one
# period (end) and six periods (early) before the last REF edge.
proc settle_deck {name skew state periods maxstep} {
    global header cellFiles osdi vdd vcc modulus band gain model session period receiver \
        modelDivEdge
    set firstRef [expr {$modelDivEdge - $skew}]
    set stop [expr {$firstRef + $periods * $period + 2e-9}]
    set probes [dict create \
        early [expr {$firstRef + ($periods - 6) * $period - 0.7e-9}] \
        end [expr {$firstRef + ($periods - 1) * $period - 0.7e-9}]]
    set options [dict create header $header netlists $cellFiles osdi $osdi vdd $vdd vcc $vcc \
        modulus $modulus band $band gain $gain model $model \
        ic [dict create vtune [dict get $state vtune] xlpf.n1 [dict get $state n1] xlpf.n3 [dict get $state n3]] \
        itune [dict get $session itune] refedge [expr {$firstRef - $receiver}] period $period \
        enable [expr {$firstRef - $receiver - 50e-12 - 1e-9}] divedge $modelDivEdge \
        stop $stop maxstep $maxstep data $name.data probes $probes]
    if {[catch {settle::deck $name.sp $options} message]} {
        fail "settling deck $name: $message"
    }
    return [expr {$firstRef - $receiver}]
}

# Measures of a finished settling run, with the receiver delay from source to REF
proc settle_values {name status output seconds refEdge} {
    set values [check_run $name $status $output $seconds {refrise earlyvtune earlyn1 earlyn3 endvtune endn1 endn3}]
    dict set values receiver [expr {[dict get $values refrise] - $refEdge}]
    return $values
}

proc settle_finish {name pipe refEdge} {
    set before [child_seconds]
    set output [read $pipe]
    set status [catch {close $pipe} message]
    return [settle_values $name $status "$output$message" [expr {[child_seconds] - $before}] $refEdge]
}

# LOCK STATE AND SKEW
# In lock VTUNE sits some millivolts above C3, because of the charge that the R3 switch
# leaves on C2, and C3 (12 pF behind R3 for 0.8 ns a period) moves to its lock level
# over microseconds, which no run of the bench can wait for. Two short settling runs side
# by side start from REF at the model's first DIV edge with VTUNE and N1 where the model
# runs at N x fref, one with C3 there too and one with C3 lockStep below. Past the fast
# transient the drift of C3 over its last five periods is nearly linear in its start, so
# the start of no drift is interpolated, and the skew of the last five periods and the
# filter voltages one period before the end are taken there by the same weights. Charge
# injection and the switch ratio of the filter set the skew, which no formula gives to
# 10 ps. The runs measure the receiver delay from source to REF.
set receiver 100e-12
set modelDivEdge [expr {$settleTime + 2e-9}]
set vzero [expr {$vlock - ([settle::frequency $model $vlock] - $target) / [dict get $model kv]}]
set lockStarts [dict create lockhigh $vzero locklow [expr {$vzero - $lockStep}]]
set lockEdges {}
dict for {name c3} $lockStarts {
    dict set lockEdges $name [settle_deck $name 0.0 [dict create vtune $vzero n1 $vzero n3 $c3] \
        $lockCycles $lockStateStep]
}
set lockSeconds 0.0
set handle [open [file join $work loop.summary] a]
dict for {name result} [run_decks [dict keys $lockStarts]] {
    lassign $result status output seconds
    set values [settle_values $name $status $output $seconds [dict get $lockEdges $name]]
    set lockSeconds [expr {$lockSeconds + $seconds}]
    set figures [figures_of [list --data $name.data --cycles $lockCycles --last 5 --start-error-ps 0]]
    dict set values skew [dict get $figures settled_ps]
    dict set values skewdrift [expr {[dict get $figures settled_ps] - [dict get $figures previous_settled_ps]}]
    dict set values drift [expr {[dict get $values endn3] - [dict get $values earlyn3]}]
    dict set lockRuns $name $values
    puts $handle [format "%s  C3 from %.5f V  %.1f s  skew %.2f ps  skew drift %.2f ps  C3 drift %.1f uV  end VTUNE %.5f  N1 %.5f  C3 %.5f V" \
        $name [dict get $lockStarts $name] $seconds [dict get $values skew] [dict get $values skewdrift] \
        [expr {[dict get $values drift] * 1e6}] [dict get $values endvtune] [dict get $values endn1] [dict get $values endn3]]
}
set high [dict get $lockRuns lockhigh]
set low [dict get $lockRuns locklow]
set receiver [dict get $high receiver]
if {[dict get $high drift] == [dict get $low drift]} {
    fail "the C3 drift of the two lock-state runs does not depend on C3's start"
}
set weight [expr {[dict get $high drift] / ([dict get $high drift] - [dict get $low drift])}]
proc interpolated {key} {
    global high low weight
    return [expr {[dict get $high $key] + $weight * ([dict get $low $key] - [dict get $high $key])}]
}
set lockSkew [expr {[interpolated skew] * 1e-12}]
set lockDrift [interpolated skewdrift]
set lockState [dict create vtune [interpolated endvtune] n1 [interpolated endn1] n3 [interpolated endn3]]
puts $handle [format "lock state  C3 start %.5f V (weight %.3f)  skew %.2f ps  skew drift %.2f ps  VTUNE %.5f  N1 %.5f  C3 %.5f V" \
    [expr {$vzero - $weight * $lockStep}] $weight [expr {$lockSkew * 1e12}] $lockDrift \
    [dict get $lockState vtune] [dict get $lockState n1] [dict get $lockState n3]]
close $handle

# SETTLING RUN
# Started from the lock state, exactly startErrorPs off the lock skew: DIV lags its lock
# position, so REF leads. It runs beside the alignment run and the two transistor runs.
set step [expr {$startErrorPs * 1e-12}]
set settlePipe ""
if {$arrangement eq "two"} {
    set settleEdge [settle_deck settle [expr {$lockSkew + $step}] $lockState $cycles $modelStep]
    set settlePipe [open "|ngspice -b settle.sp -o settle.log 2>@1" r]
}
set alignRun [search_run align [dict get $lockState n3] $lockState]
set startPpm [dict get $alignRun ppm]

# CLOSED LOOP ON TRANSISTORS
# Two runs: ten periods started startErrorPs either side of the lock skew, side by side.
# With LOOP_RUNS=transistor, one run of CYCLES periods started above it.
if {$arrangement eq "two"} {
    set loopCycles $transistorCycles
    set loopLast [expr {$loopCycles - 1}]
    set starts [dict create loop_plus $step loop_minus [expr {-$step}]]
} else {
    set loopCycles $cycles
    set loopLast $last
    set starts [dict create loop_plus $step]
}
dict for {name offset} $starts {
    set firstRef [expr {[dict get $alignRun div1] - $lockSkew - $offset}]
    set refEdges {}
    for {set m 0} {$m <= $loopCycles} {incr m} {
        lappend refEdges [expr {$firstRef - $receiver - 50e-12 + $m * $period}]
    }
    set loopStop [expr {$firstRef + $loopCycles * $period + 1e-9}]
    set windowStart [expr {$firstRef + ($loopCycles - $loopLast) * $period}]
    set windowEnd [expr {$firstRef + $loopCycles * $period}]
    set measures [list \
        "meas tran ivcc avg i(vvcc) from=$windowStart to=$windowEnd" \
        "meas tran ivdd avg i(vvdd) from=$windowStart to=$windowEnd" \
        "meas tran sourcerise when v(source)=$half rise=1 td=[expr {$firstRef - 1e-9}]" \
        "meas tran refrise when v(ref)=$half rise=1 td=[expr {$firstRef - 1e-9}]" \
        "set wr_vecnames" \
        "wrdata $name.data v(ckip)-v(ckin) v(ref) v(div) v(xdut.up) v(xdut.dn) v(xdut.r2on) v(xdut.r3on) v(xdut.vtune)"]
    set saves {v(ckip) v(ckin) v(source) v(ref) v(div) v(xdut.up) v(xdut.dn) v(xdut.r2on) v(xdut.r3on) v(xdut.vtune) vvcc#branch vvdd#branch}
    write_deck $name.sp loop [dict get $lockState n3] $lockState $refEdges $loopStop $measures $saves
}
set loops [simulate_ip [dict keys $starts] {ivcc ivdd sourcerise refrise}]
if {$settlePipe ne ""} {
    set settle [settle_finish settle $settlePipe $settleEdge]
}
if {$arrangement eq "two"} {
    set settleFigures [figures_of [list --data settle.data --cycles $cycles --last $last \
        --start-error-ps $startErrorPs]]
}
set plus [dict get $loops loop_plus]
set power [expr {-([dict get $plus ivcc] * $vcc + [dict get $plus ivdd] * $vdd) * 1e3}]
set handle [open [file join $work loop.summary] a]
puts $handle [format "alignment run  %.1f s  %+.1f ppm  first DIV edge %.1f ps" [dict get $alignRun cpu] \
    $startPpm [expr {[dict get $alignRun div1] * 1e12}]]
dict for {name values} $loops {
    puts $handle [format "%s  %.1f s  receiver %.1f ps" $name [dict get $values cpu] \
        [expr {([dict get $values refrise] - [dict get $values sourcerise]) * 1e12}]]
}
puts $handle "operating points: [join $opLog {; }]"
close $handle

# FIGURES
# Two runs: lock and TIE come from the settling run. Count, spur and gaps are the worse of
# the two transistor runs, and the correction and the transistor loop's own lock skew come
# from the difference of their phase errors, in which the lock skew cancels.
if {$arrangement eq "two"} {
    set pairFigures [figures_of [list --data loop_plus.data --minus loop_minus.data --cycles $loopCycles \
        --last $loopLast --start-error-ps $startErrorPs --model settle.data --model-cycles $cycles \
        --model-last $last]]
    foreach name {lock_ppm tie_pp_ps} {
        puts "$name = [dict get $settleFigures $name]"
    }
    foreach name {count_error correction_pct spur_dbc gap_ps start_error_plus_ps start_error_minus_ps
            lock_skew_ps step_error_pct} {
        puts "$name = [dict get $pairFigures $name]"
    }
    puts "settle_start_error_ps = [dict get $settleFigures start_error_ps]"
    puts "settle_lock_skew_ps = [format %.2f [expr {$lockSkew * 1e12}]]"
    puts "settle_cpu_s = [format %.1f [dict get $settle cpu]]"
    puts "loop_minus_cpu_s = [format %.1f [dict get $loops loop_minus cpu]]"
} else {
    dict for {name value} [figures_of [list --data loop_plus.data --cycles $loopCycles --last $loopLast \
            --start-error-ps $startErrorPs]] {
        puts "$name = $value"
    }
}
puts "power_mw = [format %.4g $power]"
puts "band = $band"
puts "gain = $gain"
puts "residual = $residual"
puts "band_count = $bandCount"
puts "start_freq_ppm = [format %.4g $startPpm]"
puts "search_freq_ppm = [format %.4g [expr {($period / ($period + $lockError) - 1.0) * 1e6}]]"
puts "fit_freq_ppm = [format %.4g [expr {($period / ($period + $fitError) - 1.0) * 1e6}]]"
puts "fit_slope_ghz_v = [format %.4g [expr {[dict get $model kv] * 1e-9}]]"
puts "fit_div_edge_cycles = [format %.4g [dict get $model divtau]]"
puts "vlock_v = [format %.6g $vlock]"
puts "lock_start_v = [format %.6g $vzero]"
puts "lock_vtune_v = [format %.6g [dict get $lockState vtune]]"
puts "lock_c3_v = [format %.6g [dict get $lockState n3]]"
puts "vmid_v = [format %.6g $vmid]"
puts "search_levels = [llength $levels]"
puts "band_cpu_s = [format %.1f $bandSeconds]"
puts "hint_cpu_s = [format %.1f $hintSeconds]"
puts "search_cpu_s = [format %.1f $searchSeconds]"
puts "fit_cpu_s = [format %.1f [dict get $fitRun cpu]]"
puts "align_cpu_s = [format %.1f [dict get $alignRun cpu]]"
puts "lock_skew_cpu_s = [format %.1f $lockSeconds]"
puts "lock_skew_drift_ps = [format %.3g $lockDrift]"
puts "lock_c3_weight = [format %.3g $weight]"
puts "loop_plus_cpu_s = [format %.1f [dict get $plus cpu]]"
