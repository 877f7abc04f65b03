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
set cycles [setting CYCLES 40]
set last 10
set fref 100e6
set startErrorPs 50
set tolerance 0.3e-3 ;# lock voltage, V
set maxRuns 8
set settleTime 15e-9 ;# start-up of ring and divider before the search counts DIV edges

if {$modulus < 24 || $modulus > 29} {
    fail "N = $modulus is outside 24 to 29"
}
set period [expr {1.0 / $fref}]
set vcoPeriod [expr {$period / $modulus}]
set maxStep [expr {$vcoPeriod / 200.0}]

# Band and gain codes, and a first lock-voltage guess, by corner. They stand in for
# the band search and gain choice of the logic, which hold them during the run.
set presets {
    typical {band 6 gain 4 guess 0.50}
    slow    {band 6 gain 4 guess 0.50}
    fast    {band 6 gain 4 guess 0.50}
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
    lappend cellFiles $netlist [file join $root spice mmd.spice]
}
lappend cellFiles [file join $root spice umber_pulse.spice]
foreach path $cellFiles {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# DECK
proc bits {value width} {
    global vdd
    set levels {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend levels [expr {($value >> $bit) & 1 ? $vdd : 0}]
    }
    return $levels
}

# A search deck holds C3 at vtune from a DC source, a loop deck starts it there by .ic and
# lets the PFD close the loop. VTUNE and N1 start at the levels that the previous search
# run found in its quiet part of the cycle.
proc write_deck {path mode vtune start reference enableTime stop measures saves} {
    global header cellFiles modulus preset vdd vcc maxStep standins
    set text "umber-pulse loop N=$modulus ($mode)\n"
    append text ".include $header\n"
    foreach file $cellFiles {
        append text ".include $file\n"
    }
    if {$standins} {
        append text ".param modulus=$modulus\n"
    }

    append text "\n* DEVICE\n"
    set program [bits [expr {$modulus - 16}] 4]
    set band [bits [dict get $preset band] 3]
    set gain [bits [dict get $preset gain] 3]
    append text "xdut REFIN P3 P2 P1 P0 B2 B1 B0 GAIN2 GAIN1 GAIN0 WIN1 WIN0 EN PRESET PFDEN"
    append text " CKIP CKIN CKQP CKQN REF DIV WIDE VCC VDD VSS umber_pulse\n"
    foreach pin {CKIP CKIN CKQP CKQN REF DIV WIDE} {
        append text "xload$pin $pin 0 cap_cmim w=8.1u l=8.1u\n"
    }

    append text "\n* SUPPLIES AND CONTROL BITS\n"
    append text "vvcc VCC 0 {vcc}\nvvdd VDD 0 {vdd}\nvvss VSS 0 0\n"
    foreach pin {P3 P2 P1 P0} level $program {
        append text "v$pin $pin 0 $level\n"
    }
    foreach pin {B2 B1 B0} level $band {
        append text "v$pin $pin 0 $level\n"
    }
    foreach pin {GAIN2 GAIN1 GAIN0} level $gain {
        append text "v$pin $pin 0 $level\n"
    }
    append text "vWIN1 WIN1 0 0\nvWIN0 WIN0 0 $vdd\nvEN EN 0 $vdd\nvPRESET PRESET 0 0\n"
    append text "vPFDEN PFDEN 0 PWL(0 0 $enableTime 0 [expr {$enableTime + 100e-12}] $vdd)\n"

    append text "\n* START-UP KICK\n"
    append text "* A 60 ps pull on one ring output moves the ring off its balanced operating point,\n"
    append text "* which an .ic on the outputs cannot do without stopping the operating point.\n"
    append text "ikick xdut.ph0n 0 PULSE(0 200u 10p 20p 20p 60p 1)\n"

    append text "\n* REFERENCE\n"
    append text "vsource SOURCE 0 $reference\nrsource SOURCE REFIN 50\n"

    append text "\n* FILTER\n"
    if {$mode eq "search"} {
        append text "vforce xdut.xlpf.n3 0 $vtune\n"
    } else {
        append text ".ic v(xdut.xlpf.n3)=$vtune\n"
    }
    append text ".ic v(xdut.vtune)=[dict get $start vtune] v(xdut.xlpf.n1)=[dict get $start n1]\n"

    append text "\n.options method=trap\n"
    append text ".save [join $saves]\n"
    append text ".control\nset num_threads=1\n"
    append text "tran [expr {$maxStep * 10}] $stop 0 $maxStep\n"
    append text [join $measures \n]\n
    append text ".endc\n.end\n"
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# RUN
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

# LOCK VOLTAGE SEARCH
# The search forces the filter's C3 node N3, not VTUNE itself. Charge injected by the R3
# switch holds VTUNE a few millivolts off N3, so a loop started from a forced VTUNE would
# open with a frequency error of some hundred ppm.
#
# A search run counts two DIV periods with the PFD held off, and then finds the lock
# phase. REF is offered at one skew to DIV for three cycles and at a skew 60 ps later
# for three more, and the charge that the forcing source gives N3 is taken over the last
# cycle of each. In lock that charge is zero, and the skew that gives zero sets the start
# of the loop run. Charge injection and the switch ratio of the filter move it far from
# the overlap formula.
set half [expr {$vdd / 2}]
set skewStep 60e-12
set searchSaves {v(ckip) v(ckin) v(div) v(ref) v(source) v(xdut.up) v(xdut.dn) v(xdut.vreg) v(xdut.vtune) v(xdut.xlpf.n1) vforce#branch}

proc search_run {index vtune previous older} {
    global settleTime period skewStep half searchSaves vdd modulus
    if {$previous eq ""} {
        set anchor [expr {$settleTime + 5e-9}]
        set divPeriod $period
        set skew 0.0
        set receiver 100e-12
        set start [dict create vtune $vtune n1 $vtune]
    } else {
        set anchor [dict get $previous div1]
        set divPeriod [dict get $previous divperiod]
        set skew [dict get $previous skewguess]
        set receiver [dict get $previous receiver]
        set offset [expr {$vtune - [dict get $previous vtune]}]
        set start [dict create vtune [expr {[dict get $previous quietvtune] + $offset}] \
            n1 [expr {[dict get $previous quietn1] + $offset}]]
        # DIV edges follow VTUNE linearly over the last two runs. After the first run they
        # are scaled from t = 0 to the REF rate that the run aims at.
        if {$older eq ""} {
            set anchor [expr {$anchor * $period / $divPeriod}]
            set divPeriod $period
        } else {
            set shift [expr {[dict get $previous div1] - [dict get $older div1]}]
            set span [expr {[dict get $previous vtune] - [dict get $older vtune]}]
            if {abs($shift) < $period / 4 && $span != 0} {
                set ratio [expr {$offset / $span}]
                set anchor [expr {$anchor + $ratio * $shift}]
                set divPeriod [expr {$divPeriod + $ratio * ($divPeriod - [dict get $older divperiod])}]
            }
        }
    }

    # REF EDGES
    set edges {}
    set points {0 0}
    for {set m 0} {$m < 6} {incr m} {
        set edge [expr {$anchor + ($m + 2) * $divPeriod - $skew - ($m >= 3 ? $skewStep : 0)}]
        lappend edges $edge
        set rise [expr {$edge - $receiver - 50e-12}]
        set fall [expr {$rise + $period / 2}]
        lappend points $rise 0 [expr {$rise + 100e-12}] $vdd $fall $vdd [expr {$fall + 100e-12}] 0
    }
    set stop [expr {[lindex $edges end] + 8e-9}]

    # MEASURES
    set measures {}
    set wanted {}
    foreach k {1 2 3} {
        lappend measures "meas tran div$k when v(div)=$half rise=$k td=$settleTime"
        lappend wanted div$k
    }
    set outputEdges [expr {2 * $modulus + 1}]
    lappend measures "meas tran outfirst when v(ckip)=v(ckin) rise=1 td=$settleTime"
    lappend measures "meas tran outlast when v(ckip)=v(ckin) rise=$outputEdges td=$settleTime"
    lappend wanted outfirst outlast
    lappend measures "meas tran quietvtune find v(xdut.vtune) when v(div)=$half rise=2 td=$settleTime"
    lappend measures "meas tran quietn1 find v(xdut.xlpf.n1) when v(div)=$half rise=2 td=$settleTime"
    lappend wanted quietvtune quietn1
    for {set m 0} {$m < 6} {incr m} {
        set edge [lindex $edges $m]
        lappend measures "meas tran ref$m when v(ref)=$half rise=1 td=[expr {$edge - 1e-9}]"
        lappend measures "meas tran near$m when v(div)=$half rise=1 td=[expr {$edge - 5e-9}]"
        lappend measures "meas tran charge$m integ i(vforce) from=[expr {$edge - 2e-9}] to=[expr {$edge + $period - 2e-9}]"
        lappend wanted ref$m near$m charge$m
    }
    set edge [lindex $edges 1]
    foreach name {up dn} {
        lappend measures "meas tran ${name}rise when v(xdut.$name)=$half rise=1 td=[expr {$edge - 1e-9}]"
        lappend measures "meas tran ${name}fall when v(xdut.$name)=$half fall=1 td=[expr {$edge - 1e-9}]"
        lappend wanted ${name}rise ${name}fall
    }
    lappend measures "meas tran sourcerise when v(source)=$half rise=2"
    lappend measures "meas tran refrise when v(ref)=$half rise=2"
    lappend measures "meas tran vreg avg v(xdut.vreg) from=$settleTime to=$stop"
    lappend wanted sourcerise refrise vreg

    write_deck search$index.sp search $vtune $start "PWL($points)" [expr {[lindex $edges 0] - 1e-9}] \
        $stop $measures $searchSaves
    set values [simulate search$index $wanted]
    dict set values vtune $vtune
    dict set values start $start

    # FREQUENCY
    # Taken from the output over two DIV periods, so that the ripple of each period averages out
    set divPeriod [expr {([dict get $values outlast] - [dict get $values outfirst]) / 2}]
    dict set values divperiod $divPeriod
    dict set values error [expr {$divPeriod - $period}]
    dict set values ppm [expr {($period / $divPeriod - 1.0) * 1e6}]
    dict set values receiver [expr {[dict get $values refrise] - [dict get $values sourcerise]}]

    # RESET DELAY AND FIRST SKEW GUESS
    # The output that rises second lasts tr. The guess takes the R1 end to VREG/2 while
    # both switches conduct, and the fit below replaces it wherever it can.
    set widths {}
    foreach name {up dn} {
        lappend widths [expr {[dict get $values ${name}fall] - [dict get $values ${name}rise]}]
    }
    set resetDelay [tcl::mathfunc::min {*}$widths]
    set v [expr {$vtune / [dict get $values vreg]}]
    dict set values resetdelay $resetDelay
    dict set values skewguess [expr {$resetDelay * ($v - 0.5) / ($v >= 0.5 ? 1 - $v : $v)}]

    # LOCK PHASE
    # The charge of a segment settles over several cycles as it spreads from N1 through
    # VTUNE to N3, so each segment is carried to its settled value from its three cycles
    # as a single-pole approach. The fit is kept only where the skews came out as planned,
    # so that DIV ran at the REF rate, and only where it does not reach far beyond them.
    set skews {}
    set charges {}
    for {set m 0} {$m < 6} {incr m} {
        lappend skews [expr {[dict get $values near$m] - [dict get $values ref$m]}]
        lappend charges [dict get $values charge$m]
    }
    dict set values skews $skews
    dict set values charges $charges
    set settled {}
    foreach first {0 3} {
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
    dict set values settled $settled
    set early [lindex $skews 2]
    set late [lindex $skews 5]
    set planned [expr {abs([lindex $skews 1] - [lindex $skews 0]) < 0.1 * $skewStep
        && abs([lindex $skews 2] - [lindex $skews 1]) < 0.1 * $skewStep
        && abs($late - $early - $skewStep) < 0.3 * $skewStep}]
    if {$planned && $chargeLate != $chargeEarly} {
        set lockSkew [expr {$early - $chargeEarly * ($late - $early) / ($chargeLate - $chargeEarly)}]
        dict set values skewguess $lockSkew
        if {abs($lockSkew - $early) < 3 * $skewStep} {
            dict set values lockskew $lockSkew
        }
    }
    return $values
}

set voltages [list [dict get $preset guess]]
set runs [list [search_run 0 [lindex $voltages 0] {} {}]]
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
    if {$index >= 2 && abs($step) < $tolerance && [dict exists [lindex $runs end] lockskew]} {
        set vlock $x
        break
    }
    if {$index == $maxRuns} {
        break
    }
    set step [expr {max(-0.15, min(0.15, $step))}]
    lappend voltages [expr {max(0.05, min(0.95, $x + $step))}]
    lappend runs [search_run $index [lindex $voltages end] [lindex $runs end] [lindex $runs end-1]]
}
set searchSeconds 0.0
foreach run $runs {
    set searchSeconds [expr {$searchSeconds + [dict get $run cpu]}]
}

# RECORD
set final [lindex $runs end]
set handle [open [file join $work loop.summary] w]
puts $handle "corner $corner N $modulus cycles $cycles band [dict get $preset band] gain [dict get $preset gain]"
foreach voltage $voltages run $runs {
    set line [format "search %.6f V  %+9.1f ppm  %6.1f s  skews" $voltage [dict get $run ppm] [dict get $run cpu]]
    foreach skew [dict get $run skews] charge [dict get $run charges] {
        append line [format "  %.1f ps %+.3f fC" [expr {$skew * 1e12}] [expr {$charge * 1e15}]]
    }
    append line [format "  settled %+.3f %+.3f fC" {*}[lmap charge [dict get $run settled] {expr {$charge * 1e15}}]]
    puts $handle $line
}
puts $handle [format "reset delay %.1f ps  vreg %.4f V  receiver %.1f ps" [expr {[dict get $final resetdelay] * 1e12}] \
    [dict get $final vreg] [expr {[dict get $final receiver] * 1e12}]]
close $handle
if {$vlock eq ""} {
    fail "lock voltage search did not settle to [expr {$tolerance * 1e3}] mV with a lock phase in $maxRuns runs: $voltages"
}

# LOCK PHASE
set lockSkew [dict get $final lockskew]
set firstRef [expr {[dict get $final div1] - $lockSkew - $startErrorPs * 1e-12}]
set refDelay [expr {$firstRef - [dict get $final receiver] - 50e-12}]
set loopStop [expr {$firstRef + $cycles * $period + 0.5e-9}]
set handle [open [file join $work loop.summary] a]
puts $handle [format "lock skew %.1f ps  first REF edge %.4f ns" [expr {$lockSkew * 1e12}] [expr {$firstRef * 1e9}]]
close $handle

# CLOSED LOOP
set windowStart [expr {$firstRef + ($cycles - $last) * $period}]
set windowEnd [expr {$firstRef + $cycles * $period}]
set loopMeasures [list \
    "meas tran ivcc avg i(vvcc) from=$windowStart to=$windowEnd" \
    "meas tran ivdd avg i(vvdd) from=$windowStart to=$windowEnd" \
    "set wr_vecnames" \
    "wrdata loop.data v(ckip)-v(ckin) v(ref) v(div) v(xdut.up) v(xdut.dn) v(xdut.r2on) v(xdut.r3on) v(xdut.vtune)"]
set loopSaves {v(ckip) v(ckin) v(ref) v(div) v(xdut.up) v(xdut.dn) v(xdut.r2on) v(xdut.r3on) v(xdut.vtune) vvcc#branch vvdd#branch}
set high [expr {$period / 2 - 100e-12}]
write_deck loop.sp loop $vlock [dict get $final start] "PULSE(0 $vdd $refDelay 100p 100p $high $period)" [expr {$firstRef - 1e-9}] $loopStop $loopMeasures $loopSaves
set loop [simulate loop {ivcc ivdd}]
set power [expr {-([dict get $loop ivcc] * $vcc + [dict get $loop ivdd] * $vdd) * 1e3}]

# FIGURES
set env(PYTHONPATH) [file join $root python]
if {[catch {exec python3 -m umber_pulse.loop_figures --data [file join $work loop.data] \
        --n $modulus --fref $fref --vdd $vdd --cycles $cycles --last $last \
        --start-error-ps $startErrorPs 2>@1} figures]} {
    fail "loop figures: $figures"
}
puts $figures
puts "power_mw = [format %.4g $power]"
puts "start_freq_ppm = [format %.4g [dict get $final ppm]]"
puts "vlock_v = [format %.6g $vlock]"
puts "search_iterations = [llength $runs]"
puts "search_cpu_s = [format %.1f $searchSeconds]"
puts "loop_cpu_s = [format %.1f [dict get $loop cpu]]"

