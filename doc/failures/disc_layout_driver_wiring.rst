Discriminator layout, driver slowed by its wiring
=================================================

The first routed draw of the discriminator passed DRC and LVS, but the delay
bench on the extracted netlist gave 6.20 ns at tt against 4.33 ns on the
schematic, with driver_ns at 1.88 ns instead of 0.44 ns. Every net of the
driver (DA, DV, S2, DN, S3, S4, TOT) had a track in the lower, middle and upper
channel and a metal3 line through both rows, so S2, S3 and S4 each carried
about 20 fF of wiring where the schematic had none.

Fix: the drains of the driver and of node A leave their rows in metal3 to the
middle channel, where their gates are, and a diode's drain joins its own gate
bar. The NMOS half of the driver stands under its PMOS half. S2, S3 and S4
came down to about 8 fF, and driver_ns to the figure in doc/disc_layout.rst.
