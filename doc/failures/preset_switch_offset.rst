Strong preset switch stepped DIN at release
===========================================

To keep front-end noise out of node A during calibration, the PRE switch from
MOUT to VMID was widened from about 4 kohm to about 150 ohm, so that the
mirror's noise current would flow into VMID rather than through C_C into DIN.
The noise bench confirmed the intent (node A noise with CAL high, 10 kHz to
500 MHz, fell from about 3 LSB to about 1 LSB at every corner), but the delay
bench at tt went from 4.60 to 6.43 ns, with node A resting 60 mV higher
200 ns after PRE fell.

Cause: in preset the servo senses the mirror's surplus current only as the
drop across the switch. Its own offset therefore leaves a residual current of
offset over R_on in the switch, about 7 uA for 1 mV at 150 ohm. When PRE
falls that current moves into DIN through C_C and decays only at the
normal-mode servo's rate (microseconds), which shifts the threshold and can
fire TOT with no pulse.

Fix: the switch stays at about 4 kohm, so 1 mV of servo offset leaves about
0.25 uA. The calibration noise is instead limited where it is decided: calcmp's
first stage carries 0.2 pF, which sets its band near 250 kHz, and the noise
bench prints the noise at that stage referred to node A (cal_noise_lsb, 0.08 to
0.12 LSB at the three corners, schematic).
