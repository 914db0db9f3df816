Threshold taken at node A instead of at TOT
===========================================

The trim bench took the threshold as the DC current into DIN that brings node
A to VTGT, the point that the search balances. A study of the driver on the
extracted discriminator (doc/attempts/delay.rst) found that TOT flips 329, 501
and 525 nA earlier at ss_cold, tt and ff_hot, 5 to 7% of the threshold, so the
channel fired at a lower charge than the trim bench reported.

Cause: the driver's own systematic offset against VTGT (see
driver_mirror_offset.rst), which the search cannot see because calcmp, not the
driver, decides on node A during calibration.

Fix: the trim bench ramps the current into DIN slowly in a transient and takes
the threshold where TOT first rises; node A's crossing is printed beside it
(node_a_pe, driver_offset_pct). The DAC reference moved from 27 to 28 units,
which together with the lower 1 PE peak of the finer cable centres the
threshold at ss_cold again.
