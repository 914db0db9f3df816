Tracking bought with the mirror's bandwidth
===========================================

With the mirror's input cascode M1c at W 2 um, L 0.5 um (4c02d69) the trim
bench gave node A's threshold at 0.497, 0.499 and 0.491 PE at ss_cold, tt and
ff_hot, and 25 LSB / gain at 0.495, 0.502 and 0.509 PE, within 2.9%. The noise
bench at ff_hot rose from 10.01% to 10.24% of the 1 PE peak, and the delay bench
at ss_cold from 5.715 to 5.754 ns (front_ns 2.577 to 2.631).

Cause: the gain that the corners lose towards ff_hot is bandwidth. The gm of M1
falls from 128 to 94 uS from ss_cold to ff_hot, so the mirror's input pole
falls with it, and at ff_hot M1c is in triode. The narrow cascode adds less
gate area to the input node and sets M1 further below M2's VDS at ff_hot, so
the mirror's ratio at 100 MHz rose from 12.0 to 14.8 there (deck copies). The
noise bench refers the noise at DIN to INP through the gain's maximum, and the
wider band at ff_hot brought more output noise than gain (input noise 138.6
against 135.4 uV rms). At ss_cold, where M1c is saturated, the narrow device
slowed the mirror: the gm output to DIN at half the 1 PE peak took 0.859 ns
against 0.800 ns in a deck copy.

Fix: none in this form. The mirror is back to W 6 um, L 1 um (0449bd2) and
the VBN diode keeps 29 units. The wider cascodes (W 3 and 4 um at L 0.5 um)
trade the same way in smaller steps. Tracking without this cost needs a gain
correction that is flat in frequency.
