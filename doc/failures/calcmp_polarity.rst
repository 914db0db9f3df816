Calibration comparator polarity
===============================

The first calcmp draft had node A on the diode side of its PMOS mirror load,
so CMP went low when node A rose above VTGT. The search keeps a bit when CMP is
high, so every bit would have been kept above the balance and dropped below
it, and the code would have run to 63. The disc DC sweep (DAC current 4 to
16 uA in place of the DAC) showed CMP high with node A at 0.82 V, below VTGT.

Fix: node A drives the output side of the pair and VTGT the diode side; the
same sweep now gives CMP high above VTGT and low below it.
