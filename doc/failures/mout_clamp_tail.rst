MOUT clamp shunted the pulse after an overload
==============================================

A PMOS clamp from MOUT to VSS, its gate 0.15 V above a replica biased from
VMID, held MOUT at 1.17 V instead of 1.55 V during a 4000 PE pulse. The
recovery bench still gave 1.5 us at tt: a 1 PE pulse 1 us after the start
brought node A only to 0.916 V against VTGT 0.9 V.

Cause: the lossy cable's slow tail keeps INP 1.9 mV below rest 1.2 us after
the start, and the tail current, about 15 uA at MOUT, flows through the clamp.
The clamp's transconductance there (about 2.3 kohm) takes part of the 1 PE
current away from C_C, and MOUT's 1 PE swing fell from 42 mV at rest to
25 mV. Pulling MOUT down faster instead (the clamp current steering the
servo) drew the stored charge out of DIN sooner and made DIN 20 mV low at
1.2 us. Raising the cascode bias for more headroom at M2c added 0.094 ns of
front-end delay at ss_cold.

Fix: none yet. The mirror is back at its previous state, and the row stays
open at 1.5 us.
