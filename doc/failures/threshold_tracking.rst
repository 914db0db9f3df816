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
  ss_cold and 16.6 times at ff_hot, because its input pole slows at 85 C;
- in the DAC and discriminator, whose trip current at 25 codes rises 4% more
  than VREF/R_REF from ss_cold to ff_hot.

Changes: the pair (W 180 um, L 0.35 um) and the constant-gm diode (W 8 um,
L 0.35 um) are low-Vt PMOS with bulk at source at the same current density,
the pair carrying 22.5 times the diode's current; the cell's resistor has 12
segments; the output cascodes are gain-boosted; and each fold sink is a
12-unit copy of the tail plus a fold current of three quarters of ICGM. The
fold current follows ICGM, and not VREF/R_REF, because the mirror's fixed sink
is 25 times IBMIR, which the same cell sets, and its servo can only add
current: a fold current of two VREF/R_REF units exceeded that sink at ss_cold,
and the trim bench's gain there fell to 5.7 uA/PE. Now the servo's trim is
3.9, 6.4 and 8.2 uA at ss_cold, tt and ff_hot (frontend bench).

The pair follows the cell within 1% (gm R_D over the cell's gm R is 0.928,
0.931 and 0.939), but the cell itself, in moderate inversion, holds gm R only
to 12%: gm R_D of the pair is 1.36, 1.50 and 1.54. That drift raises Gm
towards ff_hot, the output current of the gm block at the 1 PE peak rises
1.29 times from ss_cold to ff_hot against 1.25 times for 1/R_D, and it offsets
part of the mirror's loss.

Result (trim bench, no mismatch, schematic, VREF 0.353 V): 0.507 PE at
ss_cold, 0.513 at tt and 0.541 at ff_hot, with gains of 11.1, 11.7 and
13.0 uA/PE. The search rounds the balance to the nearest code, so a nominal
figure lies anywhere within half an LSB (2%) of the 25-code value; the
40-seed mean averages that out (the first cut's nominal 0.501 PE gave a mean
of 0.510). VREF puts the 25-code value at 0.5 PE at ss_cold, where the row is
held; ff_hot then stands about 8% high, outside the 5% that was asked for at
every corner. The mirror's input pole at 85 C is the largest remaining term,
and VREF must be fitted again once the mirror and the discriminator change.
