Threshold does not track the corner
===================================

With VREF set for 0.5 PE at ss_cold, the trim bench (two seeds each, schematic)
gives 0.59 PE at tt and 0.66 PE at ff_hot. The front-end gain falls from
10.5 uA/PE at ss_cold to 9.9 at ff_hot while the LSB rises with 1/R, so the
25 codes no longer hold 0.5 PE.

Cause: the gm pair (W 150 um, L 0.25 um, 220 uA tails of 11 times ICGM) does
not run at the current density of the PMOS devices in the constant-gm cell of
dac_ref (L 0.5 um, bulk at source), so gm R_D is not held constant and Gm does
not follow 1/R_D. The dac_ref first cut assumed a pair of L 0.5 um and W about
300 um at 200 uA.

Fix, not yet made: size the pair to the cell's current density (or scale the
cell to the pair) and check gm R_D at the three corners in the trim bench. The
threshold row itself is held at ss_cold only, where the threshold is centred.
