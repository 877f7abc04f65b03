# CROSSINGS OF THE CORNER RANGES
# Each crossing takes its supplies from the slow or fast corner of the locked limits. The diode
# models follow the MOS section, as at the corners. The kit has ss, ff, sf and fs sections for
# both MOS libraries and bcs and wcs for resistors, capacitors and HBTs, so every crossing
# below uses a section that exists as named.
set crossings {
    slow_cold {
        process ss res wcs cap wcs hbt wcs temp -40 supply slow
        reason "slow devices at the cold end, where the npn13G2 VBE is highest and CML headroom least"
    }
    fast_hot_low {
        process ff res bcs cap bcs hbt bcs temp 125 supply slow
        reason "fast devices at the hot end on low supplies, where leakage and gain loss meet the least headroom"
    }
    passives_fast_mos_slow {
        process ss res bcs cap bcs hbt wcs temp 125 supply slow
        reason "light RC loads raise the ring's saturated frequency while slow transistors lower what the divider divides"
    }
    passives_slow_mos_fast {
        process ff res wcs cap wcs hbt bcs temp -40 supply fast
        reason "heavy RC loads against fast transistors on high supplies, the reverse of the above"
    }
}
