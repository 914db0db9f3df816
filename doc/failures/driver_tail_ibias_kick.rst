Driver tail moved the trimmed threshold
=======================================

Doubling the driver's tail current by doubling MDT at L 4 um (W 64 um) made
the driver 0.36 ns faster at ss_cold, but the delay bench's front share grew
from 2.58 to 2.73 ns and the node A share from 1.24 to 1.38 ns (trial run on
the extracted netlist of 9dfd0a6, code 13). PM0's current dipped about
1.3 uA deeper around the trip than with the old tail.

Cause: DT follows node A down by about 0.14 V before the pair switches. The
tail's drain overlap and the 2.9 fF of wiring between DT and IBIAS carry that
step onto IBIAS, which holds several picofarads of sink gates behind a diode
of high impedance and recovers slowly, and MS0 on the same gate line changes
the DIN current.

A short tail (W 32 um at L 1 um, 32 uA at ss_cold) coupled less, and the
front share came down to 2.48 ns, but it moved the threshold. On 7f06323 the
trim bench at ss_cold (``signoff sim signoff/channel.toml trim --corner
ss_cold --samples 4``) gave 0.528 PE without mismatch and 0.521 to 0.540 PE
over four seeds, two of them outside the 5% window, against 0.497 PE for
9dfd0a6 (same bench, ``--samples 0``). The balance (38), the code (13) and
the trip current were unchanged. The front-end gain that the bench reads
from PM0's current at the 1 PE peak fell from 13.98 to 13.15 uA/PE, because
the old tail's coupling had added to that peak.

Fix: MDT stays at W 32 um, L 4 um, drawn as before, so the coupling and the
trimmed threshold stay as they were. A tail that couples less needs VREF set again for the
new front-end gain, which is outside the discriminator.
