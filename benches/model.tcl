#!/usr/bin/env tclsh

proc fail {message} {
    if {[llength [info commands stop_jobs]] > 0} {
        stop_jobs
    }
    puts stderr "model: $message"
    exit 1
}

# SETTINGS
set root [file normalize [pwd]]
set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
set fref 100e6
set period [expr {1.0 / $fref}]
set moduli {24 25 26 27 28 29}
set tableFile [file join $root models gain_table.csv]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VCC} {
    if {![info exists env($name)]} {
        fail "$name is not set; run under the sign-off command or make model"
    }
}
set header [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set work [file normalize $env(SIGNOFF_DIR)]
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set vcc $env(SIGNOFF_VCC)
file mkdir $work
if {![file exists [file join $work .spiceinit]]} {
    file copy [file join $kit libs.tech ngspice .spiceinit] [file join $work .spiceinit]
}
set env(PDK) ihp-sg13g2
cd $work

# RUNS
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

proc child_seconds {} {
    global ticks
    set handle [open /proc/self/stat]
    set fields [split [string trim [lindex [split [read $handle] )] end]]]
    close $handle
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}
set ticks [exec getconf CLK_TCK]

# JOBS
# Decks that do not wait on each other run MODEL_JOBS at a time (2 unless set). Each deck
# names the decks whose results it was written from, so the CPU of the longest chain can
# be printed as the time that the bench needs on enough cores.
set jobLimit 2
if {[info exists env(MODEL_JOBS)] && $env(MODEL_JOBS) ne ""} {
    set jobLimit $env(MODEL_JOBS)
}
if {![string is integer -strict $jobLimit] || $jobLimit < 1} {
    fail "MODEL_JOBS must be a whole number of at least 1, not '$jobLimit'"
}
set queue {}
set running {}
set finished {}
set syncAfter {}

proc stop_jobs {} {
    global running job
    foreach name $running {
        if {[info exists job($name,pid)]} {
            catch {exec kill $job($name,pid)}
        }
    }
}

# Writes a plain bench from benches/ with the corner, the netlist, the kit cells and its
# parameters, and queues it. A deck of behavioural models alone (withKit 0) gets the
# supplies as parameters in place of the corner and netlist. Replace maps text of the deck,
# for the files that a deck writes.
proc submit {name deck parameters after {replace {}} {withKit 1}} {
    global root header netlist kit vdd vcc queue job
    set lines [split [read_file [file join $root benches $deck]] \n]
    set text "[lindex $lines 0]\n"
    if {$withKit} {
        append text ".include $header\n.include $netlist\n"
        append text ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n"
    } else {
        append text ".param vdd=$vdd vcc=$vcc\n"
    }
    dict for {key value} $parameters {
        append text ".param $key=$value\n"
    }
    append text [string map [concat [list {$ROOT} $root] $replace] [join [lrange $lines 1 end] \n]]
    write_file $name.sp $text

    set job($name,after) $after
    set job($name,state) queued
    lappend queue $name
    pump
}

proc pump {} {
    global queue running jobLimit job
    while {[llength $running] < $jobLimit && [llength $queue] > 0} {
        set name [lindex $queue 0]
        set queue [lrange $queue 1 end]
        # The shell reports the deck's own CPU (times), and its process id for a stop.
        set script {ngspice -b "$1" -o "$2" > "$3" 2>&1 & child=$!; echo "pid $child"; wait $child; status=$?; times; exit $status}
        set channel [open |[list sh -c $script sh $name.sp $name.log $name.out] r]
        fconfigure $channel -blocking 0
        set job($name,channel) $channel
        set job($name,output) ""
        set job($name,state) running
        lappend running $name
        fileevent $channel readable [list job_output $name]
    }
}

proc job_output {name} {
    global job running finished
    set channel $job($name,channel)
    append job($name,output) [read $channel]
    if {![info exists job($name,pid)] && [regexp -line {^pid (\d+)$} $job($name,output) -> pid]} {
        set job($name,pid) $pid
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set job($name,status) [catch {close $channel}]
    set times [regexp -all -inline {(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s} $job($name,output)]
    if {[llength $times] == 10} {
        lassign [lrange $times 5 end] all userMinutes userSeconds systemMinutes systemSeconds
        set job($name,cpu) [expr {60 * $userMinutes + $userSeconds + 60 * $systemMinutes + $systemSeconds}]
    } else {
        set job($name,cpu) ""
    }
    set job($name,state) done
    set running [lsearch -all -inline -not -exact $running $name]
    lappend finished $name
    pump
    set ::jobDone $name
}

# Waits for a deck and returns the figures it printed.
proc collect {name wanted} {
    global job
    while {$job($name,state) ne "done"} {
        vwait ::jobDone
    }
    if {$job($name,cpu) eq ""} {
        fail "$name: no CPU time from its shell"
    }
    set log [expr {[file exists $name.log] ? [read_file $name.log] : ""}]
    if {$job($name,status)} {
        set output [string trim [expr {[file exists $name.out] ? [read_file $name.out] : ""}]]
        fail "ngspice failed on $name: [lindex [split $output \n] end]"
    }
    regsub -all -line {^\s*Error: measure.*$|^.*meas\w*\s.*failed!.*$} $log {} checked
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\y} {Timestep too small} {simulation\(s\) aborted}
            {(?m)^Undefined parameter} {(?m)^Too (few|many) parameters for subcircuit}} {
        if {[regexp $pattern $checked found]} {
            fail "$name: ngspice printed \"$found\", see $name.log"
        }
    }
    set values [dict create cpu $job($name,cpu)]
    foreach {all key value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $log] {
        dict set values [string tolower $key] $value
    }
    foreach key $wanted {
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
            fail "$name: measure $key failed, see $name.log"
        }
    }
    return $values
}

# One deck at once, after the last one run this way (the noise budget's decks)
proc simulate {name deck parameters wanted} {
    global syncAfter
    submit $name $deck $parameters $syncAfter
    set values [collect $name $wanted]
    set syncAfter [list $name]
    return $values
}

# CPU of a deck and of the longest chain of decks that it was written from
proc chain_cpu {name} {
    global job
    if {![info exists job($name,chain)]} {
        set longest 0.0
        foreach before $job($name,after) {
            set longest [expr {max($longest, [chain_cpu $before])}]
        }
        set job($name,chain) [expr {$job($name,cpu) + $longest}]
    }
    return $job($name,chain)
}

proc bits {value width} {
    set levels {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend levels [expr {($value >> $bit) & 1}]
    }
    return $levels
}


# GAIN TABLE
source [file join $root tools gain_table_read.tcl]
set table [gain_table_read $tableFile 1]

# RING
# Every band at v = 0.5 gives the band that the logic's search keeps for each N and its
# 128-cycle residual, and the gain table gives the code. Each kept band is then run with
# the v2i at that code at v = 0.3 and 0.7, and the first deck of a band at a case's own code
# also at VCC +-5%.
set bandNames {}
for {set band 0} {$band < 8} {incr band} {
    lappend bandNames f_b${band}_ghz
}
# The ring decks feed the ring as umber_pulse does, from the bias cell and the regulator,
# and take ring_top's operating-point hints, which tools/ring_top_nodeset.tcl writes.
set ringTop [read_file [file join $root benches ring_top.sp]]
set hintStart [string first "* The hints below are written by tools/ring_top_nodeset.tcl.\n" $ringTop]
set hintEnd [string first "\n.options" $ringTop]
if {$hintStart < 0 || $hintEnd < $hintStart} {
    fail "benches/ring_top.sp has no operating-point hints ahead of its .options line"
}
# Dynamic gmin stepping divides gmin by 10 a step by default, which reaches the DC operating
# point on every deck at every place but slow_cold. There, on the extraction of commit 15ccf34,
# the band deck failed or took ngspice's transient operating point, which leaves the band
# switches' floating nodes charged and moves bands 3 to 6 by about 1%. A factor of 3 reaches
# the DC point on every deck at slow_cold, but fails on the band deck at slow (failure note
# on the model bench's operating point at slow_cold).
set gmin [expr {$corner eq "slow_cold" ? ".options gminfactor=3" : "* default gmin stepping"}]
write_file model_oscillator.spice [string map [list {$HINTS} [string range $ringTop $hintStart $hintEnd] \
    {$GMIN} $gmin] [read_file [file join $root benches model_oscillator.spice]]]
submit bands model_bands.sp {} {}
submit codes model_codes.sp {} {}

# The divider decks need nothing from the others, so they are queued at once.
set timingNames {div_period_ns mo2_start_ns mo2_width_ns mo3_start_ns mo3_width_ns
    mo4_start_ns mo4_width_ns r2on_start_ns r2on_width_ns r3on_start_ns r3on_width_ns}
foreach n {24 29} {
    lassign [bits [expr {$n - 16}] 4] b3 b2 b1 b0
    submit divider$n model_divider.sp \
        [dict create fvco [expr {$n * $fref}] pbit3 $b3 pbit2 $b2 pbit1 $b1 pbit0 $b0] {}
}

set centres [collect bands $bandNames]
source [file join $root tools band_rule.tcl]
set frequencies [lmap name $bandNames {expr {[dict get $centres $name] * 1e9}}]
foreach n $moduli {
    set kept [band_rule $frequencies $n $fref]
    if {[dict get $kept residual] > 16} {
        fail "N = $n: the search keeps band [dict get $kept band] with a residual of [dict get $kept residual], beyond the logic's reach"
    }
    set case [dict filter $kept key band count residual]
    dict set case n $n
    dict set case code [gain_table_code $table $n [dict get $case band] [dict get $case residual]]
    dict set case ring [dict get $case band]_[dict get $case code]
    dict set case forced 0
    dict set cases $n $case
}

# RESIDUALS NEAR THE COUNTED ONE
# The count of a window moves by one with the phase of DIV at its start, and the ring drifts
# between calibrations, so the logic may count a residual up to two counts either side of the
# one that the band rule gives, up to the 16 that the logic reaches. Every code that the table
# gives there, other than the case's
# own, runs on the same ring as a case of its own, named N and code as in 27c11: its ring deck,
# lock point and filter deck, and a lock run in which the gain register forces that code while
# the logic searches the band from enable as before.
set drift 2
set near {}
foreach n $moduli {
    set case [dict get $cases $n]
    set drifted {}
    for {set offset -$drift} {$offset <= $drift} {incr offset} {
        set residual [expr {abs([dict get $case residual] + $offset)}]
        if {$residual > 16} {
            continue
        }
        set code [gain_table_code $table $n [dict get $case band] $residual]
        dict set drifted $residual [expr {$code == [dict get $case code] ? $n : "${n}c$code"}]
        if {$code != [dict get $case code] && "${n}c$code" ni $near} {
            dict set cases ${n}c$code [dict merge $case \
                [dict create code $code ring [dict get $case band]_$code forced 1]]
            lappend near ${n}c$code
        }
    }
    dict set cases $n drifted $drifted
}
set runs [concat $moduli $near]

# Each ring deck serves one band and code, named by both as ringBAND_CODE.
set ringKeys [lsort -unique [lmap run $runs {dict get $cases $run ring}]]
set ringBands [lsort -unique -integer [lmap n $moduli {dict get $cases $n band}]]
set ownKeys [lsort -unique [lmap n $moduli {dict get $cases $n ring}]]
set supplyKeys {}
foreach key $ringKeys {
    lassign [split $key _] band code
    set first [expr {$key in $ownKeys && $band ni [lmap done $supplyKeys {lindex [split $done _] 0}]}]
    if {$first} {
        lappend supplyKeys $key
    }
    submit ring$key model_ring.sp [dict create band $band gain $code] {bands} [list {$SUPPLY} $first]
}
foreach key $ringKeys {
    lassign [split $key _] band code
    set wanted {f_v30_ghz f_v70_ghz}
    if {$key in $supplyKeys} {
        lappend wanted f_hi_ghz f_lo_ghz
    }
    set values [collect ring$key $wanted]
    set f30 [expr {[dict get $values f_v30_ghz] * 1e9}]
    set f50 [expr {[dict get $centres f_b${band}_ghz] * 1e9}]
    set f70 [expr {[dict get $values f_v70_ghz] * 1e9}]
    if {!($f30 < $f50 && $f50 < $f70)} {
        fail "band $band at code $code does not tune upwards: $f30 $f50 $f70 Hz"
    }
    set tune($key) [list $f30 $f50 $f70]
    if {$key in $supplyKeys} {
        set supply($band) [expr {([dict get $values f_hi_ghz] - [dict get $values f_lo_ghz]) * 1e9 / $f50 / (0.1 * $vcc)}]
    }
}

# Quadratic through v = 0.3, 0.5 and 0.7 of one band and code, and its slope
proc tuning {key v} {
    global tune
    lassign $tune($key) f30 f50 f70
    set slope [expr {($f70 - $f30) / 0.4}]
    set curve [expr {($f70 - 2 * $f50 + $f30) / 0.04}]
    set dv [expr {$v - 0.5}]
    return [list [expr {$f50 + $slope * $dv + $curve * $dv * $dv / 2}] [expr {$slope + $curve * $dv}]]
}

foreach run $runs {
    set case [dict get $cases $run]
    set key [dict get $case ring]
    set goal [expr {[dict get $case n] * $fref}]
    set v 0.5
    for {set step 0} {$step < 30} {incr step} {
        lassign [tuning $key $v] f slope
        set v [expr {$v - ($f - $goal) / $slope}]
    }
    lassign [tuning $key $v] f slope
    if {abs($f - $goal) > 1e3 || $v < 0.05 || $v > 0.95} {
        fail "N = [dict get $case n]: no lock point in band [dict get $case band] at code [dict get $case code]"
    }
    dict set case lock $v
    dict set case kappa [expr {$slope / $goal}]
    dict set cases $run $case
}

# DIVIDER TIMING
# The divider, clocked at the lock frequency, gives the stage pulses that the pulse
# generator turns into P2 and P3, all against DIV. It runs at N = 24 and 29, and the
# moduli between take the straight line through both in VCO periods.
foreach n {24 29} {
    set timing($n) [collect divider$n $timingNames]
    if {abs([dict get $timing($n) div_period_ns] - 10) > 0.01} {
        fail "divider at N = $n gives a DIV period of [dict get $timing($n) div_period_ns] ns"
    }
}
foreach n {25 26 27 28} {
    dict set timing($n) div_period_ns 10.0
    set share [expr {($n - 24) / 5.0}]
    foreach name [lrange $timingNames 1 end] {
        set low [expr {[dict get $timing(24) $name] * 24}]
        set high [expr {[dict get $timing(29) $name] * 29}]
        dict set timing($n) $name [expr {($low + $share * ($high - $low)) / $n}]
    }
}

# FILTER
# Per N, the PFD, pulse generator and filter run nine periods from the lock point with the
# table's code. DIV is offset by 0, +d and -d in turn, so the PFD kicks node 1 both ways,
# and every transfer is fitted over the eight periods after the first as a slope and an
# offset (the offset holds the charge injection).
set kick 0.2e-9
set offsets {0 0 1 -1 0 1 -1 0 1}

proc read_waves {path columns} {
    set lines [split [string trim [read_file $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] != $columns + 1} {
        fail "$path: [llength $names] columns, not [expr {$columns + 1}]"
    }
    set rows {}
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $columns + 1} {
            fail "$path: ragged row"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                fail "$path: '$line' is not numbers"
            }
        }
        # ngspice repeats a time point at a breakpoint
        if {[lindex $row 0] <= $previous} {
            continue
        }
        set previous [lindex $row 0]
        lappend rows $row
    }
    if {[llength $rows] < 100} {
        fail "$path: [llength $rows] rows"
    }
    return $rows
}

# Value of a column at time t, by bisection and a straight line
proc sample {rows column t} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$t < [lindex $rows $low 0] || $t > [lindex $rows $high 0]} {
        fail "sample at $t s is outside the run"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $rows $low] t0
    lassign [lindex $rows $high] t1
    set v0 [lindex $rows $low $column]
    set v1 [lindex $rows $high $column]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# First crossing of a level after t, in the given direction
proc crossing {rows column level direction after} {
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        set v [lindex $row $column]
        if {$t > $after && $previous ne ""} {
            lassign $previous tp vp
            if {($direction eq "rise" && $vp < $level && $v >= $level)
                    || ($direction eq "fall" && $vp > $level && $v <= $level)} {
                return [expr {$tp + ($level - $vp) * ($t - $tp) / ($v - $vp)}]
            }
        }
        set previous [list $t $v]
    }
    fail "no $direction crossing of column $column after $after s"
}

# Least squares of y on the given regressors and a constant; returns the coefficients
proc fit {ys regressors} {
    set width [expr {[llength $regressors] + 1}]
    for {set i 0} {$i < $width} {incr i} {
        for {set j 0} {$j < $width} {incr j} {
            set normal($i,$j) 0.0
        }
        set right($i) 0.0
    }
    for {set k 0} {$k < [llength $ys]} {incr k} {
        set row [list 1.0]
        foreach regressor $regressors {
            lappend row [lindex $regressor $k]
        }
        for {set i 0} {$i < $width} {incr i} {
            for {set j 0} {$j < $width} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
            set right($i) [expr {$right($i) + [lindex $row $i] * [lindex $ys $k]}]
        }
    }
    # Gauss-Jordan with partial pivoting
    for {set c 0} {$c < $width} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $width} {incr r} {
            if {abs($normal($r,$c)) > abs($normal($pivot,$c))} {
                set pivot $r
            }
        }
        if {abs($normal($pivot,$c)) < 1e-30} {
            fail "fit: the regressors do not vary"
        }
        for {set j 0} {$j < $width} {incr j} {
            set swap $normal($c,$j)
            set normal($c,$j) $normal($pivot,$j)
            set normal($pivot,$j) $swap
        }
        set swap $right($c)
        set right($c) $right($pivot)
        set right($pivot) $swap
        for {set r 0} {$r < $width} {incr r} {
            if {$r == $c} {
                continue
            }
            set factor [expr {$normal($r,$c) / $normal($c,$c)}]
            for {set j 0} {$j < $width} {incr j} {
                set normal($r,$j) [expr {$normal($r,$j) - $factor * $normal($c,$j)}]
            }
            set right($r) [expr {$right($r) - $factor * $right($c)}]
        }
    }
    set result {}
    for {set i 1} {$i < $width} {incr i} {
        lappend result [expr {$right($i) / $normal($i,$i)}]
    }
    return $result
}

# LOCK TIME
# The lock run of each N is queued as soon as its filter is fitted.
source [file join $root benches model_lock.tcl]
set unlocked {}

foreach run $runs {
    set case [dict get $cases $run]
    set n [dict get $case n]
    set parameters [dict create vlock [dict get $case lock]]
    foreach bit {3 2 1 0} level [bits [dict get $case code] 4] {
        dict set parameters gbit$bit $level
    }
    set k 0
    foreach offset $offsets {
        dict set parameters e$k [expr {$offset * $kick}]
        incr k
    }
    foreach stage {mo2 mo3 mo4} {
        dict set parameters ${stage}s [expr {[dict get $timing($n) ${stage}_start_ns] * 1e-9}]
        dict set parameters ${stage}w [expr {[dict get $timing($n) ${stage}_width_ns] * 1e-9}]
    }
    set dividers [expr {$n == 24 || $n == 29 ? [list divider$n] : {divider24 divider29}}]
    submit filter$run model_filter.sp $parameters [list ring[dict get $case ring] {*}$dividers] \
        [list filter.data filter$run.data]
}
foreach run $runs {
    set case [dict get $cases $run]
    set n [dict get $case n]
    collect filter$run {filter_done}
    set rows [read_waves filter$run.data 7]
    set half [expr {$vdd / 2}]

    set pfdY {}; set ups {}; set downs {}
    set p2Y1 {}; set p2Y2 {}; set p2X {}
    set p3Y2 {}; set p3Y3 {}; set p3X {}
    set p2Mid {}; set p3Mid {}; set overlap {}
    for {set k 1} {$k < [llength $offsets]} {incr k} {
        set edge [expr {5e-9 + $k * $period}]
        set e [expr {[lindex $offsets $k] * $kick}]
        set p2Rise [crossing $rows 6 $half rise [expr {$edge + $e}]]
        set p2Fall [crossing $rows 6 $half fall $p2Rise]
        set p3Rise [crossing $rows 7 $half rise $p2Fall]
        set p3Fall [crossing $rows 7 $half fall $p3Rise]
        if {$p3Fall > $edge + $period - 0.5e-9} {
            fail "N = $n: P3 ends [expr {($p3Fall - $edge) * 1e9}] ns after REF"
        }
        lappend p2Mid [expr {($p2Rise + $p2Fall) / 2 - $edge}]
        lappend p3Mid [expr {($p3Rise + $p3Fall) / 2 - $edge}]

        set before [expr {$edge - 0.3e-9}]
        set beforeP2 [expr {$p2Rise - 0.1e-9}]
        set between [expr {($p2Fall + $p3Rise) / 2}]
        set after [expr {$p3Fall + 0.3e-9}]
        set v1Before [sample $rows 1 $before]
        set v1P2 [sample $rows 1 $beforeP2]
        set v2P2 [sample $rows 2 $beforeP2]
        set v1Mid [sample $rows 1 $between]
        set v2Mid [sample $rows 2 $between]
        set v3Mid [sample $rows 3 $between]
        set v2After [sample $rows 2 $after]
        set v3After [sample $rows 3 $after]

        lappend pfdY [expr {$v1P2 - $v1Before}]
        lappend ups [expr {max($e, 0)}]
        lappend downs [expr {min($e, 0)}]
        lappend p2X [expr {$v1P2 - $v2P2}]
        lappend p2Y1 [expr {$v1Mid - $v1P2}]
        lappend p2Y2 [expr {$v2Mid - $v2P2}]
        lappend p3X [expr {$v2Mid - $v3Mid}]
        lappend p3Y2 [expr {$v2After - $v2Mid}]
        lappend p3Y3 [expr {$v3After - $v3Mid}]

        if {$e == 0} {
            set upRise [crossing $rows 4 $half rise [expr {$edge - 0.2e-9}]]
            set downRise [crossing $rows 5 $half rise [expr {$edge - 0.2e-9}]]
            set upFall [crossing $rows 4 $half fall $upRise]
            set downFall [crossing $rows 5 $half fall $downRise]
            lappend overlap [expr {min($upFall, $downFall) - max($upRise, $downRise)}]
        }
    }
    lassign [fit $pfdY [list $ups $downs]] kUp kDown
    set a21 [expr {-[lindex [fit $p2Y1 [list $p2X]] 0]}]
    set a22 [lindex [fit $p2Y2 [list $p2X]] 0]
    set a32 [expr {-[lindex [fit $p3Y2 [list $p3X]] 0]}]
    set a33 [lindex [fit $p3Y3 [list $p3X]] 0]
    set mean [list apply {{values} {expr {[tcl::mathop::+ {*}$values] / [llength $values]}}}]
    set tr [{*}$mean $overlap]
    dict set case filter [dict create kUp $kUp kDown $kDown a21 $a21 a22 $a22 a32 $a32 a33 $a33 \
        tr $tr tP2 [{*}$mean $p2Mid] tP3 [{*}$mean $p3Mid] p3Width [expr {[dict get $timing($n) r3on_width_ns] * 1e-9}]]
    dict set cases $run $case
    lock_submit $run
}
lock_report

# PER-PERIOD LOOP
# The state before the PFD acts in period k is node 1, VTUNE, C3 and the DIV edge time o
# (all deviations from lock). The PFD moves node 1 by its gain times the phase error and
# leaks it through the reset overlap, P2 and P3 share charge at their measured mid times,
# and o follows from VTUNE held between them. The phase error is o - r for the closed loop
# and an outside input for the open loop.
proc loop_step {model state input closed} {
    dict with model {}
    lassign $state v1 v2 v3 o
    set error [expr {$closed ? $o - $input : $input}]
    set v1a [expr {(1 - $leak) * $v1 + $gain * $error}]
    set v1b [expr {$v1a - $a21 * ($v1a - $v2)}]
    set v2b [expr {$v2 + $a22 * ($v1a - $v2)}]
    set v2c [expr {$v2b - $a32 * ($v2b - $v3)}]
    set v3c [expr {$v3 + $a33 * ($v2b - $v3)}]
    set held [expr {$v2 * $tP2 + $v2b * ($tP3 - $tP2) + $v2c * ($period - $tP3)}]
    return [list $v1b $v2c $v3c [expr {$o - $kappa * $held}]]
}

# A, B (reference or phase-error input) and B for a frequency step of the VCO
proc loop_matrices {model closed} {
    global period
    set columns {}
    foreach unit {{1 0 0 0} {0 1 0 0} {0 0 1 0} {0 0 0 1}} {
        lappend columns [loop_step $model $unit 0 $closed]
    }
    set a {}
    for {set i 0} {$i < 4} {incr i} {
        set row {}
        foreach column $columns {
            lappend row [lindex $column $i]
        }
        lappend a $row
    }
    set b [loop_step $model {0 0 0 0} 1 $closed]
    return [list $a $b [list 0 0 0 [expr {-$period}]]]
}

# C (zI - A)^-1 B with C picking o, at z = exp(j 2 pi f T), as {re im}
proc transfer {a b f} {
    global period
    set angle [expr {2 * acos(-1) * $f * $period}]
    set zr [expr {cos($angle)}]
    set zi [expr {sin($angle)}]
    for {set i 0} {$i < 4} {incr i} {
        for {set j 0} {$j < 4} {incr j} {
            set mr($i,$j) [expr {($i == $j ? $zr : 0) - [lindex $a $i $j]}]
            set mi($i,$j) [expr {$i == $j ? $zi : 0}]
        }
        set rr($i) [lindex $b $i]
        set ri($i) 0.0
    }
    for {set c 0} {$c < 4} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < 4} {incr r} {
            if {hypot($mr($r,$c), $mi($r,$c)) > hypot($mr($pivot,$c), $mi($pivot,$c))} {
                set pivot $r
            }
        }
        for {set j 0} {$j < 4} {incr j} {
            lassign [list $mr($c,$j) $mi($c,$j)] sr si
            set mr($c,$j) $mr($pivot,$j)
            set mi($c,$j) $mi($pivot,$j)
            set mr($pivot,$j) $sr
            set mi($pivot,$j) $si
        }
        lassign [list $rr($c) $ri($c)] sr si
        set rr($c) $rr($pivot)
        set ri($c) $ri($pivot)
        set rr($pivot) $sr
        set ri($pivot) $si
        set dr $mr($c,$c)
        set di $mi($c,$c)
        set norm [expr {$dr * $dr + $di * $di}]
        if {$norm < 1e-300} {
            fail "transfer: singular at $f Hz"
        }
        for {set r 0} {$r < 4} {incr r} {
            if {$r == $c} {
                continue
            }
            # factor = m(r,c) / m(c,c)
            set fr [expr {($mr($r,$c) * $dr + $mi($r,$c) * $di) / $norm}]
            set fi [expr {($mi($r,$c) * $dr - $mr($r,$c) * $di) / $norm}]
            for {set j 0} {$j < 4} {incr j} {
                set mr($r,$j) [expr {$mr($r,$j) - ($fr * $mr($c,$j) - $fi * $mi($c,$j))}]
                set mi($r,$j) [expr {$mi($r,$j) - ($fr * $mi($c,$j) + $fi * $mr($c,$j))}]
            }
            set rr($r) [expr {$rr($r) - ($fr * $rr($c) - $fi * $ri($c))}]
            set ri($r) [expr {$ri($r) - ($fr * $ri($c) + $fi * $rr($c))}]
        }
    }
    set dr $mr(3,3)
    set di $mi(3,3)
    set norm [expr {$dr * $dr + $di * $di}]
    return [list [expr {($rr(3) * $dr + $ri(3) * $di) / $norm}] [expr {($ri(3) * $dr - $rr(3) * $di) / $norm}]]
}

proc magnitude {value} {
    return [expr {hypot([lindex $value 0], [lindex $value 1])}]
}

# Bisection on a log-frequency grid for the first frequency where a test turns true
proc first_where {test low high} {
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$test $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

proc scan_first {test} {
    set previous 1e4
    for {set k 1} {$k <= 200} {incr k} {
        set f [expr {1e4 * pow(4.99e7 / 1e4, $k / 200.0)}]
        if {[{*}$test $f]} {
            return [first_where $test $previous $f]
        }
        set previous $f
    }
    return {}
}

proc closed_below {a b f} {
    return [expr {[magnitude [transfer $a $b $f]] < sqrt(0.5)}]
}

proc open_below {a b f} {
    return [expr {[magnitude [transfer $a $b $f]] < 1}]
}

# Per-period model at a lock point v with the filter fitted at the case's own lock point
# vFit. The rates through R1 do not depend on v, so the PFD gain follows the charge towards
# VREG or ground.
proc case_model {filter vFit v kappa} {
    global period
    dict with filter {}
    set rateUp [expr {$kUp / (1 - $vFit)}]
    set rateDown [expr {$kDown / $vFit}]
    return [dict create gain [expr {$v >= 0.5 ? $rateUp * (1 - $v) : $rateDown * $v}] \
        leak [expr {$tr * ($rateUp + $rateDown)}] \
        a21 $a21 a22 $a22 a32 $a32 a33 $a33 tP2 $tP2 tP3 $tP3 period $period kappa $kappa]
}

# Bandwidth, phase margin and crossover of a model, or nothing without them below 50 MHz
proc loop_figures {model} {
    lassign [loop_matrices $model 1] a b
    set bw [scan_first [list closed_below $a $b]]
    lassign [loop_matrices $model 0] aOpen bOpen
    set crossover [scan_first [list open_below $aOpen $bOpen]]
    if {$bw eq "" || $crossover eq ""} {
        return {}
    }
    lassign [transfer $aOpen $bOpen $crossover] gr gi
    set margin [expr {180 + atan2(-$gi, -$gr) * 180 / acos(-1)}]
    while {$margin > 180} {
        set margin [expr {$margin - 360}]
    }
    return [list $bw $margin $crossover]
}

# FIGURES
set ripple 0.02
set rippleFrequency 1e6
set figures {}
foreach n $moduli {
    set case [dict get $cases $n]
    set v [dict get $case lock]
    set model [case_model [dict get $case filter] $v $v [dict get $case kappa]]
    set found [loop_figures $model]
    if {![llength $found]} {
        fail "N = $n: no bandwidth or crossover below 50 MHz"
    }
    lassign $found bw margin crossover
    lassign [loop_matrices $model 1] a b bFrequency
    set disturbance [magnitude [transfer $a $bFrequency $rippleFrequency]]
    set dj [expr {2 * $disturbance * abs($supply([dict get $case band])) * $ripple}]

    lappend figures [list $n $bw $margin $dj $crossover]
    dict set cases $n model $model
}

# OTHER CODES
# The code scales the v2i's transconductance about VREG/2 and leaves the ring's current at the
# lock frequency as it is, so at code k the lock point moves to 0.5 + (v - 0.5) / s and kappa
# to s kappa, with s the ratio of the codes' transconductance from the codes deck. The gain
# table is aimed from these figures.
set codeNames {}
for {set code 0} {$code < 16} {incr code} {
    lappend codeNames gm_c${code}_ua_per_v
}
set transconductance [collect codes $codeNames]
for {set code 1} {$code < 16} {incr code} {
    if {abs([dict get $transconductance gm_c${code}_ua_per_v]) <= abs([dict get $transconductance gm_c[expr {$code - 1}]_ua_per_v])} {
        fail "the v2i gives no more transconductance at code $code than at code [expr {$code - 1}]"
    }
}
foreach n $moduli {
    set case [dict get $cases $n]
    set own [dict get $transconductance gm_c[dict get $case code]_ua_per_v]
    set v [dict get $case lock]
    for {set code 0} {$code < 16} {incr code} {
        set scale [expr {[dict get $transconductance gm_c${code}_ua_per_v] / $own}]
        set vCode [expr {0.5 + ($v - 0.5) / $scale}]
        if {$scale <= 0 || $vCode < 0.05 || $vCode > 0.95} {
            continue
        }
        set found [loop_figures [case_model [dict get $case filter] $v $vCode [expr {$scale * [dict get $case kappa]}]]]
        if {[llength $found]} {
            lassign $found bw margin
            puts [format "bw_mhz_%d_c%d = %.4f" $n $code [expr {$bw / 1e6}]]
            puts [format "pm_deg_%d_c%d = %.3f" $n $code $margin]
            puts [format "lock_v_%d_c%d = %.4f" $n $code $vCode]
        }
    }
}

# Each near case's own figures, from its own ring deck, lock point and filter fit
foreach run $near {
    set case [dict get $cases $run]
    set v [dict get $case lock]
    set found [loop_figures [case_model [dict get $case filter] $v $v [dict get $case kappa]]]
    if {![llength $found]} {
        fail "$run: no bandwidth or crossover below 50 MHz"
    }
    dict set cases $run figures [lrange $found 0 1]
}
foreach item $figures {
    lassign $item n bw margin
    dict set cases $n figures [list $bw $margin]
}

foreach item $figures {
    lassign $item n bw margin dj crossover
    set case [dict get $cases $n]
    set filter [dict get $case filter]
    puts "band_$n = [dict get $case band]"
    puts "residual_$n = [dict get $case residual]"
    puts "code_$n = [dict get $case code]"
    puts [format "lock_v_%d = %.4f" $n [dict get $case lock]]
    puts [format "kappa_%d = %.4f" $n [dict get $case kappa]]
    puts [format "pfd_gain_mv_per_ns_%d = %.3f" $n [expr {[dict get [dict get $case model] gain] * 1e-6}]]
    puts [format "overlap_ns_%d = %.4f" $n [expr {[dict get $filter tr] * 1e9}]]
    puts [format "p2_share_%d = %.4f" $n [dict get $filter a22]]
    puts [format "p3_share_%d = %.4f" $n [dict get $filter a32]]
    puts [format "p3_width_ns_%d = %.4f" $n [expr {[dict get $filter p3Width] * 1e9}]]
    puts [format "crossover_mhz_%d = %.4f" $n [expr {$crossover / 1e6}]]
}
foreach item $figures {
    puts [format "bw_mhz = %.4f" [expr {[lindex $item 1] / 1e6}]]
}
foreach item $figures {
    puts [format "pm_deg = %.3f" [lindex $item 2]]
}
foreach item $figures {
    puts [format "supply_dj_ps = %.3f" [expr {[lindex $item 3] * 1e12}]]
}
foreach band $ringBands {
    puts [format "vcc_sens_pct_per_v_b%d = %.4f" $band [expr {$supply($band) * 100}]]
}

# Every N at each residual within two counts of its own, in the order -2 to +2: the residual,
# the code that the table gives there and the figures of the case that runs that code
foreach run $near {
    set case [dict get $cases $run]
    puts [format "near_lock_v_%s = %.4f" $run [dict get $case lock]]
    puts [format "near_kappa_%s = %.4f" $run [dict get $case kappa]]
}
foreach n $moduli {
    foreach {residual run} [dict get $cases $n drifted] {
        lassign [dict get $cases $run figures] bw margin
        set lock [dict get $cases $run lockRun lock_us]
        puts [format "drift: N %d residual %d code %d, %.4f MHz, %.3f deg, lock %s us" $n $residual \
            [dict get $cases $run code] [expr {$bw / 1e6}] $margin \
            [expr {$lock eq "none" ? $lock : [format %.3f $lock]}]]
    }
}
foreach name {bw_mhz pm_deg lock_us} {
    foreach n $moduli {
        foreach {residual run} [dict get $cases $n drifted] {
            lassign [dict get $cases $run figures] bw margin
            set lock [dict get $cases $run lockRun lock_us]
            switch $name {
                bw_mhz {puts [format "bw_mhz_drift = %.4f" [expr {$bw / 1e6}]]}
                pm_deg {puts [format "pm_deg_drift = %.3f" $margin]}
                lock_us {
                    if {$lock ne "none"} {
                        puts [format "lock_us_drift = %.3f" $lock]
                    }
                }
            }
        }
    }
}

if {[llength $unlocked]} {
    fail "no lock within the run at [join $unlocked {, }]"
}

# NOISE BUDGET
# The random-jitter row holds at the slow corner alone, so the budget runs there. Its decks
# start from the N = 29 case.
if {$corner eq "slow" || [info exists env(BUDGET_PLOT)]} {
    set syncAfter {filter29}
    source [file join $root benches budget.tcl]
}

# CPU
set cpuTotal 0.0
set cpuPath 0.0
foreach name $finished {
    puts [format "deck %s: %.1f s of CPU" $name $job($name,cpu)]
    set cpuTotal [expr {$cpuTotal + $job($name,cpu)}]
    set cpuPath [expr {max($cpuPath, [chain_cpu $name])}]
}
puts [format "model_cpu_s = %.1f" $cpuTotal]
puts [format "model_cpu_path_s = %.1f" $cpuPath]
