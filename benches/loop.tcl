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
# The two-run figures of the transistor run (count, correction, spur, gaps), the search
# periods and the settling run (lock, TIE of a smooth model clock) hold at 100 points a
# VCO cycle, which halves their CPU time. The 40-cycle transistor run keeps 200.
set shortStep [expr {$period / $modulus / 100.0}]
set maxStep [expr {$arrangement eq "two" ? $shortStep : $period / $modulus / 200.0}]

# Band and gain codes and a first lock-voltage guess by corner for 2.9 GHz, read off the ring
# bench table. They stand in for the band search and gain choice of the
# logic. The ring tunes least at the slow corner, so that corner takes a smaller R1.
set presets {
    typical {band 4 gain 4 guess 0.55}
    slow    {band 7 gain 6 guess 0.50}
    fast    {band 2 gain 4 guess 0.42}
}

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
if {![dict exists $presets $corner]} {
    fail "no band and gain preset for corner $corner"
}
set preset [dict get $presets $corner]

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
# point.
proc write_deck {path mode vtune start refEdges stop measures saves} {
    global modulus preset vdd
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
    foreach pin {B2 B1 B0} level [bits [dict get $preset band] 3] {
        append text "v$pin $pin 0 $level\n"
    }
    foreach pin {GAIN2 GAIN1 GAIN0} level [bits [dict get $preset gain] 3] {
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

    write_file $path "$text[deck_tail $stop $measures $saves {} $::opControls]"
}

# The PFD, filter and pulse generator alone, with DIV and the divider's stage pulses
# from sources at the timing that the search found, and C3 held at vtune. The lock
# phase depends on these blocks only.
proc write_phase_deck {path vtune start timing refEdges divEdges stop measures saves} {
    global preset vdd period
    set text [deck_head phase]

    append text "\n* DEVICE\n"
    append text "xrefrx REFIN REF VDD VSS refrx\n"
    append text "xpfd REF DIV PFDEN WIN1 WIN0 UP UPB DN DNB WIDE VDD VSS pfd\n"
    append text "xlpf UP UPB DN DNB R2ON R2ONB R3ON R3ONB PRESET GAIN2 GAIN1 GAIN0 VTUNE VREG VDD VSS lpf\n"
    append text "xldo EN VREF IB0 VREG VCC VSS ldo\n"
    append text "xbias EN IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB10 IB11 IB12 IB13 IB14 IB15 VREF VCC VSS bias\n"
    append text "xv2i VTUNE IB1 ITUNE VCC VSS v2i\n"
    append text "xpulsegen MO2 MO3 MO4 R2ON R2ONB R3ON R3ONB VDD VSS pulsegen\n"
    foreach pin {REF WIDE} {
        append text "xload$pin $pin 0 cap_cmim w=8.1u l=8.1u\n"
    }

    append text "\n* SUPPLIES AND CONTROL BITS\n"
    append text "vvcc VCC 0 {vcc}\nvvdd VDD 0 {vdd}\nvvss VSS 0 0\nvitune ITUNE 0 [dict get $timing itune]\n"
    foreach pin {GAIN2 GAIN1 GAIN0} level [bits [dict get $preset gain] 3] {
        append text "v$pin $pin 0 $level\n"
    }
    append text "vWIN1 WIN1 0 0\nvWIN0 WIN0 0 $vdd\nvEN EN 0 $vdd\nvPRESET PRESET 0 0\n"
    set enable [expr {[lindex $refEdges 0] - 1e-9}]
    append text "vPFDEN PFDEN 0 PWL(0 0 $enable 0 [expr {$enable + 100e-12}] $vdd)\n"

    append text "\n* DIVIDER PULSES\n"
    foreach name {div mo2 mo3 mo4} {
        set points {0 0}
        foreach edge $divEdges {
            set rise [expr {$edge + [dict get $timing ${name}rise] - 15e-12}]
            set fall [expr {$rise + [dict get $timing ${name}width]}]
            lappend points $rise 0 [expr {$rise + 30e-12}] $vdd $fall $vdd [expr {$fall + 30e-12}] 0
        }
        append text "v$name ${name}source 0 PWL($points)\nr$name ${name}source [string toupper $name] 50\n"
    }

    append text "\n* REFERENCE AND FILTER\n"
    append text [reference $refEdges]
    append text "vforce xlpf.n3 0 $vtune\n"
    append text ".ic v(xlpf.n3a)=[dict get $start vtune] v(xlpf.r1a)=[dict get $start n1]\n"

    # No oscillator here, so the step is left to the edges
    write_file $path "$text[deck_tail $stop $measures $saves 10e-12]"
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

# Runs ngspice on a deck in the work folder and returns its measures and its CPU time.
proc simulate {name wanted} {
    global work
    set before [child_seconds]
    set status [catch {exec ngspice -b $name.sp -o $name.log 2>@1} output]
    set seconds [expr {[child_seconds] - $before}]
    set handle [open [file join $work $name.log]]
    set log [read $handle]
    close $handle
    if {$status} {
        fail "ngspice failed on $name: [lindex [split $output \n] end]"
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

cd $work

# OPERATING POINT HINTS
# ngspice finds no operating point for the whole IP from scratch. The ring rests balanced,
# so the divider's first CML cell sees no clock difference and the latch loop of the chain
# has no single solution to converge on. Every whole-IP deck therefore holds the divider
# clock apart while the operating point is found (.ic, released at t = 0) and starts from
# the node voltages of two partial solutions: the IP without its divider, and the divider
# alone with its clock held apart. Neither partial deck enters a run.
set hintFile {}
set opControls ""
proc hints {} {
    global hintFile vcc
    if {$hintFile eq ""} {
        return ""
    }
    return ".include $hintFile\n.ic v(xdut.ckdp)=[expr {$vcc - 0.15}] v(xdut.ckdn)=[expr {$vcc - 0.5}]\n"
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
    set guess [dict get $preset guess]
    write_deck hintip.sp search $guess [dict create vtune $guess n1 $guess] {} 1e-9 {} {}
    set text [read_file hintip.sp]
    regsub { umber_pulse\n} $text " umber_nodivider\n" text
    regsub {\n\.options.*$} $text "" text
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

    set hintFile [file join $work nodeset.spice]
    set handle [open $hintFile w]
    dict for {node value} $ipVoltages {
        if {[string match xdut.* $node] && ![string match xdut.xmmd.* $node]} {
            puts $handle ".nodeset v($node)=$value"
        }
    }
    dict for {node value} $dividerVoltages {
        if {[string match xmmd.* $node]} {
            puts $handle ".nodeset v(xdut.$node)=$value"
        }
    }
    close $handle

    # The first plain Newton pass of the whole IP can run an npn13G2 into a NaN temperature
    # (typical corner, band 4), while going straight to gmin stepping fails at the fast
    # corner. A short probe picks the way that converges, and every whole-IP deck of the
    # corner then uses it, so that search and loop decks start from the same solution.
    write_deck opprobe.sp search $guess [dict create vtune $guess n1 $guess] {} 20e-12 {} {}
    catch {exec ngspice -b opprobe.sp -o opprobe.log 2>@1}
    set log [read_file opprobe.log]
    if {![regexp {Initial Transient Solution} $log] || [regexp {could not be simulated|solution failed} $log]} {
        set opControls "set noopiter\n"
    }
}
set half [expr {$vdd / 2}]

# LOCK VOLTAGE SEARCH
# The search sets the filter's C3 node N3, not VTUNE itself. Charge injected by the R3
# switch holds VTUNE some millivolts off N3, so a loop started from a set VTUNE would
# open with a frequency error of some hundred ppm. With the PFD off, C3 (12 pF) moves by
# some microvolts over a search run. A run counts the output over one DIV period, which
# holds one ripple period of VTUNE.
proc search_run {index vtune previous {span 1.3} {data ""}} {
    global settleTime period half modulus
    if {$previous eq ""} {
        set start [dict create vtune $vtune n1 $vtune]
    } else {
        set offset [expr {$vtune - [dict get $previous vtune]}]
        set start [dict create vtune [expr {[dict get $previous quietvtune] + $offset}] \
            n1 [expr {[dict get $previous quietn1] + $offset}]]
    }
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
    if {$data ne ""} {
        lappend measures "set wr_vecnames" \
            "wrdata $data v(ckip)-v(ckin) v(div) v(xdut.mo2) v(xdut.mo3) v(xdut.mo4)"
    }
    set saves {v(ckip) v(ckin) v(div) v(xdut.mo2) v(xdut.mo3) v(xdut.mo4) v(xdut.vtune) v(xdut.xlpf.n1) v(xdut.itune)}

    write_deck search$index.sp search $vtune $start {} $stop $measures $saves
    set values [simulate search$index $wanted]
    dict set values vtune $vtune
    dict set values start $start
    set divPeriod [expr {[dict get $values outlast] - [dict get $values outfirst]}]
    dict set values error [expr {$divPeriod - $period}]
    dict set values ppm [expr {($period / $divPeriod - 1.0) * 1e6}]
    return $values
}

set voltages [list [dict get $preset guess]]
set runs [list [search_run 0 [lindex $voltages 0] {}]]
set vlock {}
# The first step assumes a tuning slope of 0.5 /V; the secant takes over from there.
set slope [expr {-0.5 * $period}]
for {set index 1} {$index <= $maxRuns} {incr index} {
    set x [lindex $voltages end]
    set e [dict get [lindex $runs end] error]
    if {$index >= 2} {
        set xPrevious [lindex $voltages end-1]
        set ePrevious [dict get [lindex $runs end-1] error]
        if {$e != $ePrevious && $x != $xPrevious} {
            set slope [expr {($e - $ePrevious) / ($x - $xPrevious)}]
        }
    }
    set step [expr {-$e / $slope}]
    if {$index >= 2 && abs($step) < $tolerance} {
        set vlock $x
        break
    }
    if {$index == $maxRuns} {
        break
    }
    set step [expr {max(-0.15, min(0.15, $step))}]
    lappend voltages [expr {max(0.05, min(0.95, $x + $step))}]
    lappend runs [search_run $index [lindex $voltages end] [lindex $runs end]]
}
set final [lindex $runs end]

set handle [open [file join $work loop.summary] w]
puts $handle "corner $corner N $modulus cycles $cycles band [dict get $preset band] gain [dict get $preset gain]"
foreach voltage $voltages run $runs {
    puts $handle [format "search %.6f V  %+9.1f ppm  %6.1f s  quiet VTUNE %.5f V  N1 %.5f V" $voltage \
        [dict get $run ppm] [dict get $run cpu] [dict get $run quietvtune] [dict get $run quietn1]]
}
close $handle
if {$vlock eq ""} {
    fail "lock voltage search did not settle to [expr {$tolerance * 1e3}] mV in $maxRuns runs: $voltages"
}

# OSCILLATOR AND DIVIDER FIT
# One more open-loop run at the lock voltage, long enough for a whole DIV period after
# start-up, gives the edge phases. The search runs give the tuning law, each at the VTUNE
# that it measured, because the R3 switch holds VTUNE some millivolts off the forced N3.
if {$arrangement eq "two"} {
    source [file join $root benches settle.tcl]
    set fitRun [search_run fit $vlock $final 2.3 fit.data]
    set points {}
    foreach run [concat $runs [list $fitRun]] {
        lappend points [list [dict get $run vtuneavg] [expr {$modulus / ($period + [dict get $run error])}]]
    }
    if {[catch {settle::fit $points [file join $work fit.data] $settleTime} model]} {
        fail "oscillator and divider fit: $model"
    }
}

# LOCK PHASE
# REF is offered at one skew to DIV for seven cycles and at a skew 60 ps later for seven
# more, and the charge that the forcing source gives N3 is taken over each cycle. That
# charge settles over several cycles as it spreads from N1 through VTUNE, so each segment
# is carried to its settled value from its last three cycles as a single-pole approach.
# In lock the charge is zero, and the skew that gives zero sets the start of the loop
# run. Charge injection and the switch ratio of the filter move it well away from the
# overlap formula, so the first guess is zero and a second pass recentres the skews.
set timing [dict create itune [dict get $final itune]]
foreach name {div mo2 mo3 mo4} {
    set up [expr {$name eq "div" ? [dict get $final div1] : [dict get $final ${name}up]}]
    dict set timing ${name}rise [expr {fmod($up - [dict get $final div1] + 2 * $period, $period)}]
    dict set timing ${name}width [expr {fmod([dict get $final ${name}down] - $up + 2 * $period, $period)}]
}
set skewStep 60e-12
set segment 7
set divEdges {}
for {set m 0} {$m <= 2 * $segment} {incr m} {
    lappend divEdges [expr {15e-9 + $m * $period}]
}
set skewGuess 0.0
set refLag 100e-12 ;# source edge start to REF crossing, measured from the first pass on
set phaseSeconds 0.0
set phaseSaves {v(source) v(ref) v(div) v(up) v(dn) vforce#branch}
for {set pass 0} {$pass < 4} {incr pass} {
    set refEdges {}
    set measures {}
    set wanted {}
    for {set m 0} {$m < 2 * $segment} {incr m} {
        set skew [expr {$skewGuess + ($m < $segment ? -0.5 : 0.5) * $skewStep}]
        set edge [expr {[lindex $divEdges $m] - $skew}]
        lappend refEdges [expr {$edge - $refLag}]
        lappend measures "meas tran ref$m when v(ref)=$half rise=1 td=[expr {$edge - 1e-9}]"
        lappend measures "meas tran div$m when v(div)=$half rise=1 td=[expr {$edge - 1e-9}]"
        lappend measures "meas tran charge$m integ i(vforce) from=[expr {$edge - 2e-9}] to=[expr {$edge + $period - 2e-9}]"
        lappend wanted ref$m div$m charge$m
    }
    set edge [lindex $divEdges 1]
    foreach name {up dn} {
        lappend measures "meas tran ${name}rise when v($name)=$half rise=1 td=[expr {$edge - 1.5e-9}]"
        lappend measures "meas tran ${name}fall when v($name)=$half fall=1 td=[expr {$edge - 1.5e-9}]"
        lappend wanted ${name}rise ${name}fall
    }
    set edge [expr {[lindex $refEdges 1] - 0.5e-9}]
    lappend measures "meas tran sourcerise when v(source)=$half rise=1 td=$edge"
    lappend measures "meas tran refrise when v(ref)=$half rise=1 td=$edge"
    lappend wanted sourcerise refrise
    set stop [expr {[lindex $divEdges end] + 0.5e-9}]
    write_phase_deck phase$pass.sp $vlock [dict get $final start] $timing $refEdges $divEdges $stop $measures $phaseSaves
    set phase [simulate phase$pass $wanted]
    set phaseSeconds [expr {$phaseSeconds + [dict get $phase cpu]}]

    set skews {}
    set charges {}
    for {set m 0} {$m < 2 * $segment} {incr m} {
        lappend skews [expr {[dict get $phase div$m] - [dict get $phase ref$m]}]
        lappend charges [dict get $phase charge$m]
    }
    set settled {}
    foreach first [list [expr {$segment - 3}] [expr {2 * $segment - 3}]] {
        lassign [lrange $charges $first [expr {$first + 2}]] q0 q1 q2
        set q $q2
        if {$q1 != $q0} {
            set ratio [expr {($q2 - $q1) / ($q1 - $q0)}]
            if {$ratio > 0 && $ratio < 0.95} {
                set q [expr {$q2 + ($q2 - $q1) * $ratio / (1 - $ratio)}]
            }
        }
        lappend settled $q
    }
    lassign $settled chargeEarly chargeLate
    set early [lindex $skews [expr {$segment - 1}]]
    set late [lindex $skews end]
    set handle [open [file join $work loop.summary] a]
    set line [format "phase pass %d  %.1f s  skews" $pass [dict get $phase cpu]]
    foreach skew $skews charge $charges {
        append line [format "  %.1f ps %+.3f fC" [expr {$skew * 1e12}] [expr {$charge * 1e15}]]
    }
    puts $handle [format "%s  settled %+.3f %+.3f fC" $line [expr {$chargeEarly * 1e15}] [expr {$chargeLate * 1e15}]]
    close $handle
    if {$chargeLate == $chargeEarly} {
        fail "lock phase: the charge into C3 does not depend on the skew"
    }
    set lockSkew [expr {$early - $chargeEarly * ($late - $early) / ($chargeLate - $chargeEarly)}]
    if {abs($lockSkew - ($early + $late) / 2) < $skewStep} {
        break
    }
    set skewGuess $lockSkew
    set refLag [expr {[dict get $phase refrise] - [dict get $phase sourcerise] + 50e-12}]
}
if {$pass == 4} {
    fail "lock phase did not settle within the swept skews in four passes"
}
set receiver [expr {[dict get $phase refrise] - [dict get $phase sourcerise]}]
set resetDelay [expr {min([dict get $phase upfall] - [dict get $phase uprise], [dict get $phase dnfall] - [dict get $phase dnrise])}]

set firstRef [expr {[dict get $final div1] - $lockSkew - $startErrorPs * 1e-12}]
set env(PYTHONPATH) [file join $root python]

# Runs the figure extraction on a wrdata file and returns its figures as a dict
proc figures_of {data cycles last extra} {
    global modulus fref vdd startErrorPs
    if {[catch {exec python3 -m umber_pulse.loop_figures --data $data --n $modulus --fref $fref \
            --vdd $vdd --cycles $cycles --last $last --start-error-ps $startErrorPs {*}$extra 2>@1} text]} {
        fail "loop figures of [file tail $data]: $text"
    }
    set figures {}
    foreach {all key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set figures $key $value
    }
    return $figures
}

# SETTLING RUN
# The fitted oscillator and divider stand in for v2i current, ring, buffers and divider,
# with every other block on transistors and the same start as the transistor run.
if {$arrangement eq "two"} {
    set osdi [file join $work vcodiv.osdi]
    if {[catch {exec openvaf [file join $root models vcodiv.va] -o $osdi 2>@1} message]} {
        fail "openvaf: $message"
    }
    set start [dict get $final start]
    set options [dict create header $header netlists $cellFiles osdi $osdi vdd $vdd vcc $vcc \
        modulus $modulus band [dict get $preset band] gain [dict get $preset gain] model $model \
        ic [dict create vtune [dict get $start vtune] xlpf.n1 [dict get $start n1] xlpf.n3 $vlock] \
        itune [dict get $fitRun itune] refedge [expr {$firstRef - $receiver}] period $period \
        enable [expr {$firstRef - $receiver - 50e-12 - 1e-9}] divedge [dict get $final div1] \
        stop [expr {$firstRef + $cycles * $period + 0.5e-9}] maxstep $shortStep data settle.data]
    if {[catch {settle::deck settle.sp $options} message]} {
        fail "settling deck: $message"
    }
    set settle [simulate settle {}]
    set settleFigures [figures_of [file join $work settle.data] $cycles $last {}]
}

# CLOSED LOOP ON TRANSISTORS
set loopCycles $transistorCycles
if {$arrangement eq "two"} {
    set maxStep $shortStep
}
set refEdges {}
for {set m 0} {$m <= $loopCycles} {incr m} {
    lappend refEdges [expr {$firstRef - $receiver - 50e-12 + $m * $period}]
}
set loopStop [expr {$firstRef + $loopCycles * $period + 0.5e-9}]
set loopLast [expr {$arrangement eq "two" ? $loopCycles - 1 : $last}]
set windowStart [expr {$firstRef + ($loopCycles - $loopLast) * $period}]
set windowEnd [expr {$firstRef + $loopCycles * $period}]
set handle [open [file join $work loop.summary] a]
puts $handle [format "lock skew %.1f ps  reset delay %.1f ps  receiver %.1f ps  first REF edge %.4f ns" \
    [expr {$lockSkew * 1e12}] [expr {$resetDelay * 1e12}] [expr {$receiver * 1e12}] [expr {$firstRef * 1e9}]]
close $handle

set measures [list \
    "meas tran ivcc avg i(vvcc) from=$windowStart to=$windowEnd" \
    "meas tran ivdd avg i(vvdd) from=$windowStart to=$windowEnd" \
    "set wr_vecnames" \
    "wrdata loop.data v(ckip)-v(ckin) v(ref) v(div) v(xdut.up) v(xdut.dn) v(xdut.r2on) v(xdut.r3on) v(xdut.vtune)"]
set saves {v(ckip) v(ckin) v(ref) v(div) v(xdut.up) v(xdut.dn) v(xdut.r2on) v(xdut.r3on) v(xdut.vtune) vvcc#branch vvdd#branch}
write_deck loop.sp loop $vlock [dict get $final start] $refEdges $loopStop $measures $saves
set loop [simulate loop {ivcc ivdd}]
set power [expr {-([dict get $loop ivcc] * $vcc + [dict get $loop ivdd] * $vdd) * 1e3}]

# FIGURES
# Two runs: lock and TIE come from the settling run, every other figure from the
# transistor run, whose correction is taken against the lock phase found above.
set searchSeconds 0.0
foreach run $runs {
    set searchSeconds [expr {$searchSeconds + [dict get $run cpu]}]
}
if {$arrangement eq "two"} {
    set transistorFigures [figures_of [file join $work loop.data] $loopCycles $loopLast \
        [list --settled-ps [expr {$lockSkew * 1e12}]]]
    foreach name {lock_ppm tie_pp_ps} {
        puts "$name = [dict get $settleFigures $name]"
    }
    foreach name {count_error correction_pct start_error_ps spur_dbc gap_ps} {
        puts "$name = [dict get $transistorFigures $name]"
    }
    puts "settle_start_error_ps = [dict get $settleFigures start_error_ps]"
    puts "settle_cpu_s = [format %.1f [dict get $settle cpu]]"
    puts "fit_cpu_s = [format %.1f [dict get $fitRun cpu]]"
} else {
    dict for {name value} [figures_of [file join $work loop.data] $loopCycles $loopLast {}] {
        puts "$name = $value"
    }
}
puts "power_mw = [format %.4g $power]"
puts "start_freq_ppm = [format %.4g [dict get $final ppm]]"
puts "vlock_v = [format %.6g $vlock]"
puts "search_iterations = [llength $runs]"
puts "search_cpu_s = [format %.1f $searchSeconds]"
puts "phase_cpu_s = [format %.1f $phaseSeconds]"
puts "loop_cpu_s = [format %.1f [dict get $loop cpu]]"
