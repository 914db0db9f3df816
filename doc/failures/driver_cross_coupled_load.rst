Cross-coupled driver loads held the off side at VDD
===================================================

Cross-coupled PMOS devices were added across the driver's diode loads DA and
DV, at half and at three quarters of the diode's width, to raise the OTA's
gain without more current. In trial runs on the extracted netlist of 9dfd0a6
at ss_cold the driver share grew from 1.88 ns to 3.17 and 2.92 ns.

Cause: at rest node A is 0.14 V above VTGT and the pair is switched. The
cross-coupled device on the idle side is then fully on and pulls DV to within
0.07 V of VDD, far from its balance level of about 0.7 V. When node A falls,
the pair's current must first discharge DV through that range before the
mirrors move S2.

Fix: none in this form. The loads stay plain diodes.
