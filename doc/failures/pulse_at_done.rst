Output pulse at the end of the search
=====================================

The channel bench gave one TOT pulse within 1 ns of DONE at tt, ss_cold and
ff_hot (whole run of 85aeda1), besides the two test pulses.

Cause: the search ended with node A at the balance, where the driver sits at
its switching point. The final code, the release of PRE and the fall of CAL all
came on the same clock edge, so the NOR with CAL opened while node A was still
leaving VTGT after the code stepped down by OFS.

Fix: the search sets the final code and releases PRE, then holds CAL, and with
it the mask on TOT, for eight more clocks (400 ns) before CAL falls and DONE
rises. Node A settles on the quiet side in that time, and the MOUT servo takes
over from the preset switch behind the mask. DONE moves from clock 114 to 122,
inside the 128 allowed. Channel bench at revision 9dfd0a6 (``signoff sim
signoff/channel.toml channel`` at tt, ss_cold and ff_hot): no pulse after DONE
other than the test pulses, 122 clocks at each corner.
