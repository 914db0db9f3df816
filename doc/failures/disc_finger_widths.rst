Discriminator layout, sink currents off by finger width
=======================================================

Extraction gives every finger of a drawn device as a device of its own, and
the kit's model does not give a device of several fingers the current of as
many single fingers of its finger width. At a gate and drain voltage of
0.66 V at tt (single ngspice operating points), four single fingers of 4 um
carry 5.7% less than W 16 um nf 4, which carries about as much per um as a
single finger 6 um wide. W 98 um nf 14 equals fourteen fingers of 7 um exactly.

MS0 was first drawn as 12 fingers of 10 um and MB0, MB2 and MDT with the
schematic's 4 um fingers. The sinks on IBIAS then carried about 5% more
against MB0 than in the schematic, and the balance code of the search in the
delay bench moved from 11 to 22 at tt.

Fix: MS0 is drawn as 20 fingers of 6 um (0.45% under the schematic's device at
0.62 V gate and 0.4 V drain), MB0 as three fingers of 5.34, 5.33 and 5.33 um,
MDT as six fingers of 5.33 to 5.34 um, and MB2 as one finger of 8 um. W, L and
the totals are unchanged. With 8 uA into IBIAS, A held at 0.81 V and IDAC at 0.45 V,
the drawn block's MB0 gate sits 0.8 mV above the schematic's, and MS0 carries
0.6% and MS1 1.2% more. The balance code
at tt is 15 on the extracted netlist against 11 on the schematic, and the
rest of that shift has not been traced.
