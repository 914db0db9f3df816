Servo in preset short of phase margin
=====================================

The stability bench gave the MOUT servo 56.7 degrees in preset at ss_cold
(schematic, main at 4bf4d2b), against 60. In preset the OTA's tail is five
times stronger and MOUT is held by the 4 kohm switch, which moves the loop's
crossing to about 800 kHz, where the OTA's mirror poles add phase.

Fix: 80 kohm of res_high_po in series with the integrator's 4.9 pF puts a zero
near 400 kHz. Stability bench, schematic: least margin 78.3, 79.9 and 80.4
degrees at tt, ss_cold and ff_hot (the servo in normal mode), and over 110
degrees in preset.
