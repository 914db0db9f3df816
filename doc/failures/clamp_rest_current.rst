Input clamp conducting at rest
==============================

The first source-follower clamp at INP had its gate from a replica at
1/600 of its width and 10 uA, with the input resting at 0.2 V. At tt the
clamp carried 38 uA at rest, so INP sat at 0.24 V and the clamp's
transconductance shunted the pin: the 1 PE peak at INP fell from 1.56 mV to
0.74 mV.

Cause: between 1 uA and 6 mA the clamp device (W 300 um, L 0.15 um) needs
0.38 V of gate voltage at ss_cold, 0.40 V at tt and 0.43 V at ff_hot (DC
sweep at Vds 1.5 V), so a clamp that takes 6 mA at 0 V must rest at least
that far below its gate to leak under 1 uA.

Fix: the replica runs near the clamp's density at 6 mA (1/300, about 17 uA
at tt) and the
input rests at 0.5 V. The leak is 0.004 uA at ss_cold, 0.04 uA at tt and
0.38 uA at ff_hot, and the 1 PE peak at INP is 1.56 mV at ss_cold and tt and
1.54 mV at ff_hot.
