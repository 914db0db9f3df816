Front-end gain lost with the short fold sinks
=============================================

With the fold sinks at L = 2 um (c009324) the noise row was met, but the
front-end gain at the 1 PE peak fell. The frontend bench printed 14.08, 15.72
and 16.18 uA/PE at ss_cold, tt and ff_hot, against 14.32, 16.00 and 16.85 with
the gm block of 9dfd0a6 in the same decks, so the gain fell by 1.7% at ss_cold
and tt and by 4.0% at ff_hot. The trim bench without mismatch gave 0.530 PE at
tt and 0.581 PE at ff_hot, so the threshold at tt left the 0.475 to 0.525 PE
window of threshold_tracking. The same two runs with the gm block of 9dfd0a6
stopped when a DC sweep gave no answer within 600 s, so no trim figure for
9dfd0a6 was measured here. The INP to DIN delay fell at the same time
(1.63 to 1.53 ns at ss_cold, 2.10 to 1.89 ns at ff_hot).

Cause: the L = 4 um sinks loaded the fold node F2, most of all at ff_hot,
where they run closest to triode. The operating points of the noise deck
copies give the old sink a gate-drain capacitance of 293 fF at ff_hot and
15 fF at ss_cold, against 64 fF and 3 fF for the L = 2 um sink. That load gave
the gain-boosted cascode a little peaking near 100 MHz (AC gain from INP to
DIN at ff_hot, 16.7 against 14.5 at 110 MHz). The short sinks remove it, so
the response is flatter and faster but its peak is lower. A fixed capacitor at
F2 does not restore it: 300 fF gave back the gain at ff_hot but raised it by
6% at ss_cold and slowed the front end there.

Fix: the pair is W 216 um instead of 180 um (c4f8a50), which raises the 1 PE
gain by about 2%. The frontend bench then printed 14.33, 16.08 and 16.59 uA/PE at
ss_cold, tt and ff_hot, so the gain at ss_cold and tt is back and 1.5% is
still missing at ff_hot. The trim bench did not finish for this revision (its
DC sweep gave no answer within 600 s at both corners), so the threshold at tt
and ff_hot is open.
