Discriminator layout, DIN sink current off by finger width
==========================================================

MS0 (W 120 um, L 4 um, nf 24 in the schematic) was first drawn as 12 fingers of
10 um. Extraction gives each finger as a device of its own, and at the
operating point 12 devices of 10 um carry 1.6% more than the schematic's
device, which moved the search's balance code at tt from 11 to 22 in the delay
bench. The kit's model does not make W 120 nf 24 equal to 24 devices of 5 um
either (2.3% less).

Fix: MS0 is drawn as 20 fingers of 6 um, which carry 0.45% less than the
schematic's device at a gate voltage of 0.62 V and a drain voltage of 0.4 V
(single ngspice operating point at tt). W, L and the total are unchanged.
