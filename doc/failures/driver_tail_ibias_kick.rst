Wider driver tail disturbed the DIN sink
========================================

Doubling the driver's tail current by doubling MDT at L 4 um (W 64 um) made
the driver 0.36 ns faster at ss_cold, but the delay bench's front share grew
from 2.58 to 2.73 ns and the node A share from 1.24 to 1.38 ns (trial run on
the extracted netlist of 9dfd0a6, code 13). PM0's current dipped about
1.3 uA deeper after the trip than with the old tail, so the bench's 1 PE DIN
peak and the threshold's fraction of the pulse moved.

Cause: DT follows node A down by about 0.14 V before the pair switches. The
tail's drain overlap and the 2.9 fF of wiring between DT and IBIAS carry that
step onto IBIAS, which holds several picofarads of sink gates behind a diode
of high impedance and recovers slowly, and MS0 on the same gate line changes
the DIN current.

Fix: the tail is W 32 um at L 1 um, which carries 32 uA at ss_cold (an L 1
device carries about half the current per square of an L 4 device here) with
half the overlap of the old W 32 um, L 4 um tail. With the short tail the
front share came down to 2.45 to 2.49 ns in the trial runs.
