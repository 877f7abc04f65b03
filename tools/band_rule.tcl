# BAND RULE OF THE LOGIC
# The band that ctrl's search keeps, from the eight band frequencies at VREG/2 (Hz, band 0
# first), the modulus and the reference frequency. The dict holds band, count (the kept
# band's own 128-cycle count), residual (|count - 128|) and windows (band, length and count
# of each window in order). A window of L REF cycles is taken to count round(L f / (N fref)),
# and the logic's count is that or one off, by the phase of DIV at the window's start.
proc band_rule {frequencies modulus fref} {
    if {[llength $frequencies] != 8} {
        error "band_rule: [llength $frequencies] band frequencies, not 8"
    }
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "band_rule: band frequency '$frequency' is not a positive number"
        }
    }
    if {![string is integer -strict $modulus] || $modulus < 24 || $modulus > 29} {
        error "band_rule: modulus '$modulus' is outside 24 to 29"
    }
    if {![string is double -strict $fref] || $fref <= 0} {
        error "band_rule: reference frequency '$fref' is not a positive number"
    }

    # registers as the wait leaves them
    set band 4
    set bestError 1023
    set bestBand 4
    set bestFull 0
    set keptCount 0
    set windows {}

    for {set step 0} {$step < 4} {incr step} {
        set full [expr {$step >= 2}]
        set length [expr {$full ? 128 : 64}]
        set count [expr {round($length * [lindex $frequencies $band] / ($modulus * $fref)) & 1023}]
        lappend windows [list $band $length $count]

        # A 64-cycle count is doubled, and a 128-cycle count wins a tie.
        set scaled [expr {($full ? $count : 2 * $count) & 1023}]
        set high [expr {$scaled > 128}]
        set distance [expr {abs($scaled - 128)}]
        set better [expr {$distance < $bestError || ($distance == $bestError && $full)}]
        set keepNextFull [expr {$better || $bestFull}]

        # A recount replaces the kept band's distance even when it is worse.
        set recount [expr {$full && $band == $bestBand}]
        if {$full && ($better || $recount)} {
            set keptCount $count
        }
        if {$better || $recount} {
            set bestError $distance
            set bestBand $band
            set bestFull $full
        }

        if {$step == 0} {
            set band [expr {$high ? 2 : 6}]
        } elseif {$step == 1} {
            set band [expr {$high ? $band - 1 : $band + 1}]
        } elseif {$step == 2} {
            if {$band == 1 && $high} {
                set band 0
            } elseif {$keepNextFull} {
                break
            } else {
                set band $bestBand
            }
        }
    }

    # When band 1 counts fast, loses to a band counted in 64 cycles and band 0 loses too, no
    # 128-cycle count of the kept band is made, and the logic keeps a count from an earlier
    # search. The count from reset (0) is returned.
    return [dict create band $bestBand count $keptCount residual [expr {abs($keptCount - 128)}] windows $windows]
}
