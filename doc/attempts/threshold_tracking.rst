Threshold over the corners
==========================

The threshold is 25 codes below the balance that the search finds, so in
photoelectrons it is 25 LSB divided by the front-end gain at DIN. The LSB is
VREF / (2 N R_REF), with R_REF 16 res_high_po units and N the units of the
VBN diode, and it follows 1/R exactly. The gain follows 1/R_D only as far as
the gm block, the mirror and the discriminator's input hold their ratios at the
1 PE peak. The row threshold_tracking asks for 0.475 to 0.525 PE at tt and
ff_hot without mismatch, and the 40-seed row needs ss_cold near 0.5 PE, so
the three corners must agree within about 3%.

Node A's crossing (``node_a_pe`` of the trim bench) is the figure used here,
because the driver's offset moves the threshold at TOT by 5 to 7% and is being
taken into the calibration. The search rounds the balance to the nearest code,
which moves a nominal figure by up to half an LSB, so each attempt also gives
the continuous ratio 25 LSB / gain, with the LSB from the dac bench and the
gain (``nominal_gain_ua_per_pe``) from the trim bench at the same revision.

Every bench figure below is from ``signoff sim signoff/channel.toml BENCH
--corner CORNER`` without mismatch (``--samples 0`` for trim and dac), with the
discriminator and the DAC array extracted and the other blocks as schematics.
Figures marked as deck copies come from copies of the trim bench's nominal
pulse deck at 3607cf3, run with ``ngspice -b`` with 0 V probes at the gm output
and at DIN and, where stated, with the mirror subcircuit edited by hand in the
copy. Those copies give PM0's 1 PE peak within 2% of the trim bench. Their
scripts were scratch files and are not kept.

Starting point
--------------

Revision 3607cf3 (the circuit of a741af9):

=========================== ========= ========= =========
Figure                      ss_cold   tt        ff_hot
=========================== ========= ========= =========
node_a_pe                   0.522     0.532     0.579
threshold_pe (TOT)          0.497     0.495     0.543
gain, uA/PE                 13.02     13.96     14.61
balance / code              39 / 14   44 / 19   47 / 22
LSB, uA (dac bench)         0.2750    0.3053    0.3452
25 LSB / gain, PE           0.528     0.547     0.591
=========================== ========= ========= =========

The LSB rises 11.1% from ss_cold to tt and 25.5% to ff_hot. In the kit the
body of res_high_po has 370, 325 and 277 ohm per square at the high, typical
and low corners and +0.514e-3/K, and the head resistance moves by 12.5% with
no temperature coefficient, so the corner and the temperature both lower
R_REF towards ff_hot. The gain rises only 7.2% and 12.2%.

Where the gain is lost
----------------------

Deck copies with the front end of 3607cf3 and the DAC reference of attempt 3
below (codes 15, 20 and 24, as the bench finds them there):

==================================== ========= ========= =========
Stage                                ss_cold   tt        ff_hot
==================================== ========= ========= =========
INP peak, mV                         1.436     1.432     1.409
gm output at the peak, uA            0.794     0.918     0.997
the same per LSB, relative           1         1.040     1.000
mirror, M2 peak over gm output peak  18.99     18.11     17.31
DIN peak over M2 peak                0.892     0.911     0.912
PM0 peak over DIN peak               0.985     0.934     0.937
==================================== ========= ========= =========

- The gm block tracks 1/R_D. In deck copies of 3607cf3 itself (code 14) its
  DC Gm (AC at 100 kHz) is 0.553, 0.646 and 0.718 mA/V, or 96.0, 94.9 and
  91.6% of 1/(R_D + 2/gm) with the pair's gm of 1.97, 2.44 and 2.85 mS (gm R_D
  1.42, 1.58 and 1.64, R_D taken from the LSB). The pair's gds rises from 0.16
  to 0.48 mS towards ff_hot, the likely cause of the lower share there. The
  INP peak falls 1.9% at ff_hot. The output at the peak, per LSB, is 1, 1.040
  and 1.000.
- The mirror loses 9% from ss_cold to ff_hot. Its ratio at 1 MHz is 21.3,
  20.9 and 21.9, but at 100 MHz it is 17.7, 13.9 and 12.0: the input pole
  falls with the gm of M1 (128, 116 and 94 uS at 22.8, 24.3 and 24.2 uA,
  threshold 0.51, 0.29 and 0.05 V). M1's current does not rise with the sink's
  25 IBMIR, because the ratio at DC grows to 23.6 at ff_hot, where the input
  cascode M1c is in triode and M1 sits at 0.41 V against M2's 0.65 V.
- The discriminator's input (PM0 against the other devices at DIN) loses 5%
  from ss_cold to tt and ff_hot.

Taken together the gain per LSB is 1, 0.965 and 0.894 of ss_cold, which is the
trend of the starting point. The losses that grow towards ff_hot are bandwidth
(the mirror's input pole and DIN), so any change that wins them back through
bandwidth also widens the band over which the noise bench integrates at ff_hot.

Attempts
--------

1. The mirror's input cascode M1c at W 2 um, L 0.5 um instead of W 6 um,
   L 1 um, and the VBN diode at 29 units (XMNC W 29 um). Committed as 4c02d69.
   M1 then sits below M2's VDS, more so at ff_hot, and M1c adds less gate area
   to the input node, so the mirror's gain at the peak rises towards ff_hot.
   Deck copies of other widths at L 0.5 um gave a spread of 25 LSB / PM0 peak
   from ss_cold to ff_hot of 6.8% (W 4 um), 5.5% (W 3 um), 3.8% (W 2 um) and
   2.9% (W 1.5 um), and the time from the gm output to DIN at half the peak at
   ss_cold grew from 0.800 ns (W 6 um, L 1 um) to 0.859 ns (W 2 um).

   ====================== ========= ========= =========
   Figure                 ss_cold   tt        ff_hot
   ====================== ========= ========= =========
   node_a_pe              0.497     0.499     0.491
   threshold_pe (TOT)     0.473     0.464     0.459
   gain, uA/PE            13.42     14.69     16.36
   balance / code         40 / 15   45 / 20   49 / 24
   LSB, uA                0.2655    0.2949    0.3334
   25 LSB / gain, PE      0.495     0.502     0.509
   noise, % of 1 PE       9.06      9.81      10.24
   ====================== ========= ========= =========

   The three corners agree within 2.9% (continuous) and node A within 1.5%.
   The noise at ff_hot rose from 10.01% to 10.24% (gain from INP to DIN 35.97
   against 32.44, input noise 138.6 against 135.4 uV rms), and the delay at
   ss_cold from 5.715 ns (front_ns 2.577) to 5.754 ns (front_ns 2.631), both
   against ``signoff sim`` at 3607cf3. The least phase margin fell from
   73.9 to 72.8 degrees (ff_hot), and the frontend bench puts the mirror's
   input device 47.5 mV into triode at ff_hot (0.8 mV of margin at 0449bd2).
   The channel bench at tt gives 2.372 mW, calibration in 122 cycles, one
   pulse at 1 PE, none at 0.3 PE and ERR low. Not taken. See
   ``doc/failures/mirror_cascode_tracking.rst``.

2. As attempt 1 with the fold sinks degenerated by nine units instead of three
   (the fold reference by 18 instead of six), to win back the noise at ff_hot.
   Not committed. Noise bench at ff_hot: 10.28% (worse), and the frontend bench
   at ff_hot gave the fold sink 10 mV of saturation margin (144 mV with three
   units). Not taken. See ``doc/failures/fold_sink_noise.rst``.

3. The mirror as at 3607cf3 and the VBN diode at 29 units, which re-centres
   the three corners without touching the front end. Committed as 0449bd2.

   ====================== ========= ========= =========
   Figure                 ss_cold   tt        ff_hot
   ====================== ========= ========= =========
   node_a_pe              0.511     0.525     0.551
   threshold_pe (TOT)     0.487     0.488     0.515
   gain, uA/PE            13.03     13.96     14.59
   balance / code         40 / 15   45 / 20   49 / 24
   LSB, uA                0.2655    0.2949    0.3334
   25 LSB / gain, PE      0.509     0.528     0.571
   noise, % of 1 PE       9.36      10.00     10.01
   ====================== ========= ========= =========

   The delay at ss_cold is 5.698 ns (front_ns 2.564). The least phase margin
   is 73.9 degrees (ff_hot), the start-up 12.1 us (tt), and the channel bench
   at tt gives 2.374 mW, calibration in 122 cycles, one pulse at 1 PE, none at
   0.3 PE and ERR low. The noise at ff_hot and the delay were run on the
   working tree of 0449bd2 before it was committed. Against 3607cf3 (9.329%,
   9.994% and 10.008%) the noise moves by +0.029, +0.004 and +0.002 points
   with the front end unchanged. The noise bench holds code 17, which now
   sinks 3.4% less current at node A, and its gain from INP to DIN at ss_cold
   is 25.84 against 25.94, so the shift most likely comes from the
   discriminator's operating point. The spread of 12.1% is that of the
   starting point. The LSB is the dac bench's at 4c02d69, whose DAC reference
   is the same.

Result
------

At 0449bd2 the threshold at TOT lies within 0.475 to 0.525 PE at tt and ff_hot
(0.488 and 0.515), but only because the driver flips 5 to 7% ahead of node A.
Node A gives 0.511, 0.525 and 0.551 PE, so threshold_tracking will miss at
ff_hot once the calibration decides through the driver. Attempt 1 shows that
the mirror can bring the three corners within 3%, at the price of 0.23 points
of noise at ff_hot and 40 ps of delay at ss_cold, both on rows that are open.
A gain correction that is flat in frequency, so that the noise band at ff_hot
does not widen, has not been found in the gm block, the mirror or the DAC
reference. The 40-seed rows (gain_ratio, threshold_trimmed) were not run for
any attempt.

After the calibration through the driver
----------------------------------------

Since 9d8c5ce the search decides through the driver, so the threshold at TOT
is 25 codes of the driver's own trip and the figure of the row is
``threshold_pe`` again. Trim bench at 477deb7 (29 units, no mismatch):
0.505, 0.526 and 0.550 PE at ss_cold, tt and ff_hot, balance and code 39/14,
43/18 and 47/22. That is the continuous ratio of attempt 3 within the code
rounding, and ff_hot misses by 4.8%.

With calcmp's source at half an LSB (doc/failures/calcmp_half_lsb_source.rst),
the gm boosters compensated and VREF at 0.341 V (ddc4de8), the trim bench
without mismatch gives 0.510, 0.509 and 0.555 PE at ss_cold, tt and ff_hot (balance
and code 38/13, 43/18 and 46/21). ff_hot still misses by 5.6%, for the same
reason as above: from ss_cold to ff_hot the LSB rises 25% (model bench) and
the front-end gain 12% (12.97 to 14.51 uA/PE).
