With the trimmed v2i in the ring bench at code 8, the middle of sixteen, the band overlap fell to 4.88% at typical and -8.19% at slow (a gap between bands 5 and 6), against 19.4% at fast and the specification's 10% (`signoff sim signoff/pll.toml ring` at the three corners on commit e54377f). Code 8 has about 0.6 of the old v2i's transconductance at this v2i, so each band tunes only 9 to 14% over VTUNE 0.2 to 0.8 V, while the band centres step by up to 13%. The ring bench and ring_top.sp now run the v2i at code 15, the widest range that the logic's residual raise can reach, and the gain table scales the ring's tuning slope to every other code by the v2i bench's transconductance ratio. A band whose lock point lies beyond the reach of its table code is then a case for the residual raise, which the model bench checks for every N with a lock point between 0.05 and 0.95 V.
