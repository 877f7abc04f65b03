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
    set work [file join $root build loop-standins]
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

# Writes one deck. A search run forces VTUNE from a DC source; a loop run starts every
# filter node at vtune by .ic and lets the PFD close the loop.
proc write_deck {path mode vtune refDelay refPeriod enableTime stop measures saves} {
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

    append text "\n* REFERENCE\n"
    set high [expr {$refPeriod / 2 - 100e-12}]
    append text "vsource SOURCE 0 PULSE(0 $vdd $refDelay 100p 100p $high $refPeriod)\n"
    append text "rsource SOURCE REFIN 50\n"

    if {$mode eq "search"} {
        append text "vforce xdut.vtune 0 $vtune\n"
        append text ".ic v(xdut.xlpf.n1)=$vtune v(xdut.xlpf.n3)=$vtune\n"
    } else {
        append text ".ic v(xdut.vtune)=$vtune v(xdut.xlpf.n1)=$vtune v(xdut.xlpf.n3)=$vtune\n"
    }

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
# Every search run also offers REF to the PFD at four skews around the expected lock
# phase (REF runs slightly fast against DIV) and records how far each PFD action
# moves N1. The lock phase is the skew at which N1 does not move.
set half [expr {$vdd / 2}]
set searchEdges 4
set sweep 40e-12 ;# skew step from one REF cycle to the next
set freqSaves {v(div) v(ref) v(source) v(xdut.up) v(xdut.dn) v(xdut.vreg) v(xdut.xlpf.n1)}

# The DIV edges of a run are predicted from the last two runs, linearly in VTUNE.
proc search_run {index vtune previous older} {
    global settleTime searchEdges period sweep half freqSaves
    if {$previous eq ""} {
        set anchor [expr {$settleTime + 5e-9}]
        set divPeriod $period
        set skew 0.0
        set receiver 100e-12
    } else {
        set anchor [dict get $previous div1]
        set divPeriod [dict get $previous divperiod]
        set skew [dict get $previous skewguess]
        set receiver [dict get $previous receiver]
        if {$older ne ""} {
            set shift [expr {[dict get $previous div1] - [dict get $older div1]}]
            set span [expr {[dict get $previous vtune] - [dict get $older vtune]}]
            if {abs($shift) < $period / 4 && $span != 0} {
                set ratio [expr {($vtune - [dict get $previous vtune]) / $span}]
                set anchor [expr {$anchor + $ratio * $shift}]
                set divPeriod [expr {$divPeriod + $ratio * ($divPeriod - [dict get $older divperiod])}]
            }
        }
    }
    set refPeriod [expr {$divPeriod - $sweep}]
    set firstRef [expr {$anchor - $skew + 1.5 * $sweep}]
    set stop [expr {max($settleTime + ($searchEdges + 0.3) * $period * 1.1, $firstRef + 3 * $refPeriod + 2.5e-9)}]

    set measures {}
    set wanted {}
    for {set k 1} {$k <= $searchEdges} {incr k} {
        lappend measures "meas tran div$k when v(div)=$half rise=$k td=$settleTime"
        lappend wanted div$k
    }
    for {set m 0} {$m < 4} {incr m} {
        set edge [expr {$firstRef + $m * $refPeriod}]
        lappend measures "meas tran ref$m when v(ref)=$half rise=1 td=[expr {$edge - 1e-9}]"
        lappend measures "meas tran near$m when v(div)=$half rise=1 td=[expr {$edge - 5e-9}]"
        lappend measures "meas tran before$m find v(xdut.xlpf.n1) at=[expr {$edge - 1e-9}]"
        lappend measures "meas tran after$m find v(xdut.xlpf.n1) at=[expr {$edge + 2e-9}]"
        lappend wanted ref$m near$m before$m after$m
    }
    set edge [expr {$firstRef + $refPeriod}]
    foreach name {up dn} {
        lappend measures "meas tran ${name}rise when v(xdut.$name)=$half rise=1 td=[expr {$edge - 1e-9}]"
        lappend measures "meas tran ${name}fall when v(xdut.$name)=$half fall=1 td=[expr {$edge - 1e-9}]"
        lappend wanted ${name}rise ${name}fall
    }
    lappend measures "meas tran sourcerise when v(source)=$half rise=2"
    lappend measures "meas tran vreg avg v(xdut.vreg) from=$settleTime to=$stop"
    lappend wanted sourcerise vreg

    write_deck search$index.sp search $vtune [expr {$firstRef - $receiver - 50e-12}] $refPeriod \
        [expr {$firstRef - 1e-9}] $stop $measures $freqSaves
    set values [simulate search$index $wanted]
    dict set values vtune $vtune

    set divPeriod [expr {([dict get $values div$searchEdges] - [dict get $values div1]) / ($searchEdges - 1)}]
    dict set values divperiod $divPeriod
    dict set values error [expr {$divPeriod - $period}]
    dict set values ppm [expr {($period / $divPeriod - 1.0) * 1e6}]
    dict set values receiver [expr {[dict get $values ref1] - [dict get $values sourcerise]}]

    # RESET DELAY AND FIRST SKEW GUESS
    # The output that rises second lasts tr. The first guess assumes the R1 end sits at
    # VREG/2 while both switches conduct, and is replaced by the fit below where there is one.
    set widths {}
    foreach name {up dn} {
        lappend widths [expr {[dict get $values ${name}fall] - [dict get $values ${name}rise]}]
    }
    set resetDelay [tcl::mathfunc::min {*}$widths]
    set v [expr {$vtune / [dict get $values vreg]}]
    dict set values resetdelay $resetDelay
    dict set values skewguess [expr {$resetDelay * ($v - 0.5) / ($v >= 0.5 ? 1 - $v : $v)}]

    # LOCK PHASE FIT
    set skews {}
    set moves {}
    for {set m 0} {$m < 4} {incr m} {
        lappend skews [expr {[dict get $values near$m] - [dict get $values ref$m]}]
        lappend moves [expr {[dict get $values after$m] - [dict get $values before$m]}]
    }
    set meanSkew [expr {[tcl::mathop::+ {*}$skews] / 4.0}]
    set meanMove [expr {[tcl::mathop::+ {*}$moves] / 4.0}]
    set sxx 0.0
    set sxy 0.0
    foreach x $skews y $moves {
        set sxx [expr {$sxx + ($x - $meanSkew) ** 2}]
        set sxy [expr {$sxy + ($x - $meanSkew) * ($y - $meanMove)}]
    }
    dict set values skews $skews
    dict set values moves $moves
    # A fit that reaches beyond the swept skews is not trusted, but it centres the next sweep.
    if {$sxx > 0 && $sxy > 0} {
        set lockSkew [expr {$meanSkew - $meanMove * $sxx / $sxy}]
        dict set values skewguess $lockSkew
        if {abs($lockSkew - $meanSkew) < 3 * $sweep} {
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
        if {$e != $ePrevious} {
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
if {$vlock eq ""} {
    fail "lock voltage search did not settle to [expr {$tolerance * 1e3}] mV in $maxRuns runs: $voltages"
}
set final [lindex $runs end]

# LOCK PHASE
set lockSkew [dict get $final lockskew]
set firstRef [expr {[dict get $final div1] - $lockSkew - $startErrorPs * 1e-12}]
set refDelay [expr {$firstRef - [dict get $final receiver] - 50e-12}]
set loopStop [expr {$firstRef + $cycles * $period + 0.5e-9}]

# CLOSED LOOP
set windowStart [expr {$firstRef + ($cycles - $last) * $period}]
set windowEnd [expr {$firstRef + $cycles * $period}]
set loopMeasures [list \
    "meas tran ivcc avg i(vvcc) from=$windowStart to=$windowEnd" \
    "meas tran ivdd avg i(vvdd) from=$windowStart to=$windowEnd" \
    "set wr_vecnames" \
    "wrdata loop.data v(ckip)-v(ckin) v(ref) v(div) v(xdut.up) v(xdut.dn) v(xdut.r2on) v(xdut.r3on) v(xdut.vtune)"]
set loopSaves {v(ckip) v(ckin) v(ref) v(div) v(xdut.up) v(xdut.dn) v(xdut.r2on) v(xdut.r3on) v(xdut.vtune) vvcc#branch vvdd#branch}
write_deck loop.sp loop $vlock $refDelay $period [expr {$firstRef - 1e-9}] $loopStop $loopMeasures $loopSaves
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

set handle [open [file join $work loop.summary] w]
puts $handle "corner $corner N $modulus cycles $cycles"
puts $handle "band [dict get $preset band] gain [dict get $preset gain]"
foreach voltage $voltages run $runs {
    puts $handle [format "search %.6f V  %+.1f ppm  %.1f s" $voltage [dict get $run ppm] [dict get $run cpu]]
}
puts $handle [format "reset delay %.1f ps  vreg %.4f V  receiver %.1f ps" [expr {[dict get $final resetdelay] * 1e12}] \
    [dict get $final vreg] [expr {[dict get $final receiver] * 1e12}]]
puts $handle [format "lock skew %.1f ps" [expr {$lockSkew * 1e12}]]
foreach skew [dict get $final skews] move [dict get $final moves] {
    puts $handle [format "  skew %7.1f ps  N1 moves %+.3f mV" [expr {$skew * 1e12}] [expr {$move * 1e3}]]
}
puts $handle [format "first REF edge %.4f ns" [expr {$firstRef * 1e9}]]
close $handle
