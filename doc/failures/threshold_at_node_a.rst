Threshold taken at node A instead of at TOT
===========================================

The trim bench took the threshold as the DC current into DIN that brings node
A to VTGT, the point that the search balances. A study of the driver on the
extracted discriminator (doc/attempts/delay.rst) found that TOT flips 329, 501
and 525 nA earlier at ss_cold, tt and ff_hot, 5 to 7% of the threshold, so the
channel fired at a lower charge than the trim bench reported.

Cause: the driver's own systematic offset. It compares node A with VTGT, but
its 2:1 output mirrors and S2's switching point leave it tripping a few
millivolts above VTGT, and node A moves only some 70 mV per uA near the trip.

Fix: the trim bench ramps the current into DIN slowly in a transient and takes
the threshold where TOT first rises; node A's crossing is printed beside it
(node_a_pe, driver_offset_pct). The DAC reference moved from 27 to 28 units,
which together with the lower 1 PE peak of the finer cable centres the
threshold at ss_cold again.
