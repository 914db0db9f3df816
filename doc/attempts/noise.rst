Input noise of the front end
============================

The noise row takes the ``.noise`` output at DIN over 10 kHz to 500 MHz,
divides it by the mid-band gain from INP and compares it with the 1 PE peak at
INP (limit 10%). At 9dfd0a6 the fold sinks of the gm block (L = 4 um, W 192 um,
two unit segments in parallel as source resistor) gave 43% of the noise power
at tt. Most of that power lies between 10 and 300 MHz, where the gate-source
capacitance of those sinks (several picofarads) shorts their source resistor, so the
sinks added their full channel noise there.

Every figure below is from the schematic of the gm block and of the rest of
the front end. Where a bench includes the discriminator and the DAC array,
``signoff sim`` runs their extracted layouts. Runs marked as deck copies used the deck that ``signoff sim signoff/channel.toml
noise --corner CORNER`` (or ``frontend``) wrote at 9dfd0a6, run again with
``ngspice -b`` after the gm subcircuit in its ``cells.spice`` was edited by
hand. Those copies give the same figure as the bench to within 0.03 points for
the unchanged design (10.71% against 10.69% at tt).

Starting point
--------------

Revision 9dfd0a6, ``signoff sim signoff/channel.toml noise --corner tt``
(``ss_cold``, ``ff_hot``) and ``signoff sim signoff/channel.toml delay
--corner ss_cold``: noise 10.69% at tt, 9.80% at ss_cold and 10.61% at ff_hot.
The delay at ss_cold is 5.711 ns with front_ns 2.585 ns.

Attempts
--------

1. Twice the sink degeneration at L = 4 um. One 1.2 kohm unit segment per sink
   instead of two in parallel, with the constant-gm and tail reference units at
   12 segments so that the ratio of sink to tail held. Deck copy at tt only:
   11.33% (worse). The sinks' own noise fell at 10 MHz but not at 100 MHz, and
   the booster's share rose from 5% to 17%. Not run at ss_cold or ff_hot, and
   no delay run. See ``doc/failures/sink_degeneration_bypass.rst``.

2. Sinks and their reference units (Mcg, Mtr_n) at L = 2 um with the same W/L
   (W 96 um and 8 um), nothing else changed. Deck copy at tt only: 12.0%
   (worse), because the sink gates had been the capacitor of the SG filter and
   the bias noise of the constant-gm cell came through. Not run at the other
   corners. See ``doc/failures/sink_gate_filter.rst``.

3. As attempt 2, with an NMOS capacitor on SG (W 80 um, L 10 um) that restores
   the filter's gate area. Committed as c009324. ``signoff sim
   signoff/channel.toml noise --corner tt`` (``ss_cold``, ``ff_hot``): 8.94% at
   tt, 8.30% at ss_cold and 8.95% at ff_hot, all met. ``signoff sim
   signoff/channel.toml delay --corner ss_cold``: front_ns 2.502 ns and delay
   5.624 ns, both lower than at 9dfd0a6. ``signoff sim signoff/channel.toml
   stability --corner tt,ss_cold,ff_hot``: least phase margin 73.9 degrees
   (ff_hot). ``signoff sim signoff/channel.toml channel --corner tt``: power
   2.373 mW, calibration in 122 cycles, 1 PE fires and 0.3 PE does not.
   Shares at tt: sinks 32%, tails 15%, the two 1 kohm resistors 14%, R_D 6%,
   pair 6%, fold current and booster 6%.
   The flicker noise of one sink, from the per-device terms of a deck copy at
   tt, is 13.5 uV rms referred to INP, and the flicker of the whole channel is
   26 uV rms. The front-end gain at the 1 PE peak fell (see
   ``doc/failures/sink_gain_peaking.rst``), and the trim bench without
   mismatch (``signoff sim signoff/channel.toml trim --corner ff_hot,tt
   --samples 0``) gave 0.530 PE at tt and 0.581 PE at ff_hot.

4. As attempt 3 with L = 1 um (W 48 um, units W 4 um). Deck copy at tt: 8.84%.
   Not taken, because the sink area falls to a sixteenth of the first cut's for
   0.1 point of noise.

5. As attempt 3 with the sinks at W 192 um, L = 2 um (units W 16 um) and a
   smaller SG capacitor (W 60 um, L 10 um), to keep the drain capacitance of
   the first cut. Deck copy at tt: 9.65%. Frontend deck copy at ff_hot:
   16.32 uA/PE against 16.85 at 9dfd0a6, so the gain was not restored. Not
   taken.

6. As attempt 3 with L = 3 um (W 144 um, units W 12 um) and an SG capacitor of
   W 50 um, L 10 um. Deck copy at tt: 9.63%. Frontend deck copies: 16.48 uA/PE
   at ff_hot and 14.20 at ss_cold, against 16.85 and 14.32 at 9dfd0a6. Not
   taken, because the gain still fell and the margin on the noise row was
   smaller.

7. As attempt 3 with a 150 fF or 300 fF capacitor from F2 to VSS, to restore
   the peaking of the first cut. Frontend deck copies: 16.52 (150 fF) and 16.88
   (300 fF) uA/PE at ff_hot with INP to DIN delays of 1.98 and 2.08 ns. With
   300 fF at ss_cold the gain rose to 15.17 uA/PE, 6% above 9dfd0a6, and the
   delay to 1.89 ns against 1.63 ns. Not taken, because the capacitor raises
   the gain at ss_cold more than at ff_hot and slows the front end.

8. As attempt 3 with the pair at W 216 um instead of 180 um, to win back the
   gain that the short sinks lost. Committed as c4f8a50. ``signoff sim
   signoff/channel.toml noise --corner tt`` (``ss_cold``, ``ff_hot``): 8.81% at
   tt, 8.20% at ss_cold and 8.81% at ff_hot, all met. ``signoff sim
   signoff/channel.toml delay --corner ss_cold``: front_ns 2.514 ns and delay
   5.630 ns. ``signoff sim signoff/channel.toml frontend --corner
   tt,ss_cold,ff_hot``: 14.33, 16.08 and 16.59 uA/PE at ss_cold, tt and ff_hot
   against 14.32 and 16.00 (deck copies with the gm block of 9dfd0a6) and
   16.85 (``signoff sim`` at 9dfd0a6), and the least saturation margin
   of the gm block is 79 mV (sink, ff_hot).
   ``signoff sim signoff/channel.toml trim --corner ff_hot,tt --samples 0``
   stopped at both corners when a DC sweep gave no answer within 600 s, and a
   second run at tt alone stopped the same way, so threshold_tracking was not
   measured for this revision. Shares at tt: sinks
   31%, tails 15%, the two 1 kohm resistors 14%, R_D 6%, pair 6%, fold current
   and booster 6%, gm bias 3%. ``signoff sim signoff/channel.toml stability
   --corner ff_hot`` gives a least phase margin of 73.9 degrees. The channel
   bench at tt (power 2.373 mW) was run on c009324 only.

Result
------

At c4f8a50 the noise row is met at every corner (8.81% at tt, 8.20% at ss_cold,
8.81% at ff_hot) and front_ns at ss_cold is 2.514 ns against 2.585 ns at
9dfd0a6. The front-end gain at ff_hot is still 1.5% below that of 9dfd0a6, and
threshold_tracking has not been measured for this revision.

The cable of 0.125 ns sections later lowered the 1 PE peak at INP by about
12%, and the row was missed again at ff_hot (10.008% in the CI run of
fc1c2de). With the booster capacitors and the L 0.25 um cascodes of gm
(doc/failures/booster_phase_margin.rst), ``signoff sim signoff/channel.toml
noise --corner tt,ss_cold,ff_hot`` at 7aa1b50 gives 9.70%, 9.07% and 9.76%,
met at every corner, and the CI run of 301c02d (VREF 0.341 V) 9.64%, 9.06%
and 9.69%. At tt the share of the fold current and the boosters fell from 6.5% to
5.3% and that of the cascode from 0.8% to 0.6%, with the mid-band gain
unchanged (28.26 against 28.25).

The three CI corners leave out slow devices at 85 C, where the row was missed
(10.19% at 1.62 V and 10.60% at 1.98 V at 84a435b). The fix, a smaller R_D
with the mirror at 1:18, is in doc/failures/noise_slow_hot.rst.
