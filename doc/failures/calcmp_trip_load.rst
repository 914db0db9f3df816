Decision path loading the driver
================================

The first calibration through the driver took the driver's output S2, ahead
of the NOR with CAL, into calcmp through a copy of that NOR's input devices,
so that both saw the same switching point. The delay bench at ss_cold
(``signoff sim signoff/channel.toml delay --corner ss_cold``, schematic front
end, extracted disc and DAC array) gave 6.27 ns with the full-size copy
(driver share 2.51 ns) and 5.97 ns with a half-size copy (2.21 ns), against
5.71 ns (1.96 ns) before. A copy was needed because S2 moves only about
6.5 times as much as node A, so a difference of 0.1 V between two switching
points is about 15 mV at node A, or 1.3 LSB at ff_hot, where the rest clamp
still conducts at the trip. An inverter of another size had moved the balance
at ff_hot by about 1.5 LSB against TOT's trip.

Cause: S2 is a high-impedance node driven by single small devices, and every
femtofarad on it adds to the driver's share.

Fix: CAL no longer gates S2's inverter. That inverter (MD6 3 um, MD8 0.84 um)
drives TRIP in both modes, and CAL holds TOT low one stage later, through a
NAND of TRIP and CALB at S4. TRIP swings from rail to rail within a few
millivolts of node A, so calcmp reads it through one minimum inverter whose
switching point no longer matters. The single PMOS also lifts TRIP faster than
the NOR's series pair did: 5.55 ns at ss_cold (driver 1.73 ns) with the
threshold taken where TOT rises.
