Threshold does not track the corner
===================================

With VREF set for 0.5 PE at ss_cold, the trim bench (two seeds each, schematic)
gave 0.59 PE at tt and 0.66 PE at ff_hot. The front-end gain fell from
10.5 uA/PE at ss_cold to 9.9 at ff_hot while the LSB rose with 1/R, so the
25 codes no longer held 0.5 PE.

The first explanation was that the gm pair (W 150 um, L 0.25 um) did not run
at the current density of the constant-gm cell (L 2 um), so that gm R_D was not
held. A DC run of the first cut showed gm R_D of the pair at 1.83, 1.89 and
1.91 (ss_cold, tt, ff_hot), within 2%. The gain was lost after the pair:

- at the fold node, whose swing against the pair's output resistance took 13%
  of Gm at ss_cold and 22% at ff_hot (see fold_node_gm_loss);
- in the mirror, whose output at the 1 PE peak is 18.4 times its input at
  ss_cold and 16.6 times at ff_hot, and whose input device has about 10 mV
  of headroom at ff_hot (see mirror_bias_spread);
- in the DAC and discriminator, whose trip current at 25 codes rises 4% more
  than VREF/R_REF from ss_cold to ff_hot.

Changes: the pair (W 180 um, L 0.35 um) and the constant-gm diode (W 8 um,
L 0.35 um) are low-Vt PMOS with bulk at source at the same current density,
the pair carrying 22.5 times the diode's current; the cell's resistor has 12
segments; the output cascodes are gain-boosted; each fold sink is a 12-unit
copy of the tail plus a fold current of twice IBIAS; and IBMIR comes from the
reference, like the fold current.

The pair follows the cell within 1% (gm R_D over the cell's gm R is 0.928,
0.931 and 0.939), but the cell itself, in moderate inversion, holds gm R only
to 12%: gm R_D of the pair is 1.36, 1.50 and 1.54. That drift raises Gm
towards ff_hot, and the output current of the gm block at the 1 PE peak rises
1.29 times from ss_cold to ff_hot against 1.25 times for 1/R_D, which offsets
part of the losses in the mirror and the DAC.

The search rounds the balance to the nearest code, so a nominal figure lies
anywhere within half an LSB (2%) of the 25-code value, and the 40-seed mean
averages that out: the first cut's nominal 0.501 PE at ss_cold, half an LSB
below its code, came with a mean of 0.510. VREF is set so that the 25-code
value at ss_cold is within 1% of 0.5 PE and every corner is within 5%.

Result (trim bench, no mismatch, schematic, VREF 0.342 V): 0.487 PE at
ss_cold (balance 40, code 15), 0.508 at tt and 0.524 at ff_hot, with
front-end gains of 10.8, 11.5 and 13.0 uA/PE. At ss_cold the nominal figure
lies about half an LSB below the 25-code value, which is then about 0.496 PE.
The 40-seed row has not been run again.
