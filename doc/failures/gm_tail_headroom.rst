Transconductor tails out of headroom
====================================

With regular-Vt PMOS tails the tail reference of the gm block had no headroom
at ss_cold, and the folded current I_F rose from 15 uA to 36 uA, which the
mirror multiplies by 20 into MOUT.

Fix: the tails are low-Vt PMOS (W 440 um, L 4 um), cascoded, and the fold
sinks take their reference through a degenerated copy, so the ratio of sink to
tail holds over the corners.
