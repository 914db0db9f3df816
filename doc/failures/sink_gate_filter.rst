Bias noise through the sink gate filter
=======================================

With the fold sinks and their reference units shortened to L = 2 um at the same
W/L, and nothing else changed, the noise at tt rose from 10.71% to 12.0% of the
1 PE peak (copy of the noise bench's tt deck with the gm subcircuit edited,
schematic). The sinks' own share fell, but the constant-gm cell of dac_ref
(14% and 7% for its two output devices) and the 100 kohm SG resistor (9%)
became the largest contributors, with a peak near 1 MHz.

Cause: the sink gates were the capacitor of the SG filter. A quarter of the
gate area moved the filter's corner from about 200 kHz to about 800 kHz, into
the band that the front end passes.

Fix: an NMOS capacitor on SG (W 80 um, L 10 um) restores the gate area and the
200 kHz corner. With it the noise at tt is 8.96% in the same deck.
