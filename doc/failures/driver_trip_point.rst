Driver tripped far from VTGT
============================

The first driver stage was a current-starved inverter (3.3 uA) on node A. Its
switching point sat near an NMOS threshold, not at VTGT, so node A had to fall
well past VTGT before TOT moved, and the stage slewed its own output with
3.3 uA. The delay bench gave driver shares of 0.87 ns at tt and 1.97 ns at
ff_hot (schematic, main at 4bf4d2b), a third of the whole delay at ff_hot.
Four times the starving current cut tt to 0.61 ns but left ss_cold at 1.79 ns,
because the trip point moved with the NMOS threshold and VDD/2 in opposite
directions.

Two single-ended repairs were tried on the schematic and dropped: a pair with a
PMOS mirror load into an inverter tripped 0.7 ns early at ff_hot (the mirror
node's balance level, VDD less a PMOS gate voltage, is far from the inverter's
switching point at 1.98 V), and a class-A second stage of 20 uA slewed too
slowly (1.6 ns at tt).

Fix: node A is compared with VTGT by a low-Vt NMOS pair with diode loads whose
currents are mirrored, 2:1, onto one output node (a symmetrical OTA, 16 uA
tail). The output has no balance level of its own, so its switching point
follows VTGT at every corner. Delay bench, schematic: driver share 0.44 ns at
tt, 0.28 ns at ff_hot and 1.0 ns at ss_cold.
