Transconductance lost at the fold node
======================================

Measured against the pair's own gm, the DC transconductance of the first-cut
gm block (AC, INP to the current at OUT, schematic) was 0.58 mA/V at ss_cold
and 0.66 mA/V at ff_hot, against gm/(2 + gm R_D) = 0.67 and 0.85 mA/V. The
loss grew from 13% to 22% towards ff_hot, so Gm did not follow 1/R_D even
though gm R_D of the pair held within 2% (1.83, 1.89, 1.91 at ss_cold, tt,
ff_hot).

Cause: the fold node F2 is held only by 1/gm of the output cascode, about
2.5 kohm at 15 to 20 uA in weak inversion, so it swung 1.3 times the input
signal. The pair's drain current then depends on its own output resistance
(L 0.25 um at 220 to 300 uA), which falls with current and temperature. The
same 1/gm with 0.46 pF at F2 gave a pole of about 1.4 ns in the delay.

Fix: the output cascode and its dummy are gain-boosted. A low-Vt NMOS
(W 8 um, L 0.5 um) senses each fold node and drives its cascode gate, loaded
by a copy of a tail unit (8 uA at tt), so the fold node sits at about 0.5 V and its
impedance falls by the booster's gain. The output current at the 1 PE peak
now rises from ss_cold to ff_hot by 1.29 times (0.86 to 1.11 uA), close to
the 1.25 times of 1/R_D.
