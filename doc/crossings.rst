Crossings
=========

The signed-off corners pair slow devices with cold, low supply and high
resistance, and fast devices with hot, high supply and low resistance. The
crossings configuration (``signoff/crossings.toml``, which includes the
channel configuration) adds thirteen corners in which those pairings are
broken. ``make crossings`` runs the frontend bench and the trim bench without
mismatch at the first six, and the noise bench at every crossing of the
supply (1.62 and 1.98 V) and temperature (-20 and 85 C) ranges with typical,
slow and fast devices, each with its own resistors and capacitors. They are
not part of CI and gate nothing.

========================= ======= ========= ===== ========== ==========
Corner                    Process VDD, V    T, C  Resistors  Capacitors
========================= ======= ========= ===== ========== ==========
ss_cold_rc_typical        ss      1.62      -20   typical    typical
ff_hot_low_vdd            ff      1.62      85    low        low
ss_cold_high_vdd          ss      1.98      -20   high       high
ff_hot_rc_high            ff      1.98      85    high       high
ss_cold_rc_low            ss      1.62      -20   low        low
ss_hot_low_vdd            ss      1.62      85    high       high
ss_hot_high_vdd           ss      1.98      85    high       high
tt_cold_low_vdd           tt      1.62      -20   typical    typical
tt_cold_high_vdd          tt      1.98      -20   typical    typical
tt_hot_low_vdd            tt      1.62      85    typical    typical
tt_hot_high_vdd           tt      1.98      85    typical    typical
ff_cold_low_vdd           ff      1.62      -20   low        low
ff_cold_high_vdd          ff      1.98      -20   low        low
========================= ======= ========= ===== ========== ==========

Results
-------

One run of ``make crossings`` on the schematic netlists at revision 54fced6
with VREF 0.342 V. ss_hot_low_vdd was added later, for the delay, and has no
row in this table, and the seven corners after it in the table above are for
the noise bench only. The threshold is the trim bench's nominal threshold,
which lies within half an LSB (2%) of the 25-code value; the window is 0.475
to 0.525 PE.

========================= ========= ========== ========= ======== ========
Corner                    Threshold Gain,      Balance / Least    Clamp at
                          PE        uA per PE  code      INP at   4000 PE,
                                                         4000 PE, mA
                                                         V
========================= ========= ========== ========= ======== ========
ss_cold_rc_typical        0.514     11.9       39 / 14   0.039    5.94
ff_hot_low_vdd            0.813     8.29       41 / 16   0.065    5.97
ss_cold_high_vdd          0.436     12.3       44 / 19   0.043    5.94
ff_hot_rc_high            0.501     10.1       45 / 20   0.061    5.96
ss_cold_rc_low            0.548     13.4       38 / 13   0.049    5.95
========================= ========= ========== ========= ======== ========

Three crossings miss the window:

- ff_hot_low_vdd, 0.813 PE: the mirror's output cascode leaves saturation
  (margin -140 mV in the frontend bench) and its input device has 1 mV left,
  so the front-end gain falls to 8.3 uA/PE. Every device of the gm block keeps
  at least 99 mV.
- ss_cold_high_vdd, 0.436 PE: the balance moves from 39 or 40 codes at
  ss_cold to 44 codes, and the gain rises to 12.3 uA/PE. The cause has not
  been traced.
- ss_cold_rc_low, 0.548 PE: the gain rises to 13.4 uA/PE, less than the LSB,
  which follows 1/R. The cause has not been traced.

INP stays between 0.039 V and its 0.5 V rest at every crossing during the
4000 PE pulse.

Delay
-----

``signoff sim signoff/crossings.toml delay --corner
ss_hot_low_vdd,ff_hot_low_vdd`` at 9af31ad (extracted disc and DAC array,
other blocks schematic) gives 6.27 ns at slow devices, 1.62 V and 85 C and
5.71 ns at fast devices, 1.62 V and 85 C, against 5.65 ns at ss_cold from the
delay bench in the CI run of the same revision. At ss_hot_low_vdd every share
grows (INP to DIN 3.25 ns, node A 1.71 ns, driver 1.32 ns). At
ff_hot_low_vdd the threshold lies at 0.76 of the 1 PE peak, so INP to DIN
takes 3.44 ns. The delay bench in CI runs tt, ss_cold and ff_hot only, so the
worst delay of the specified ranges lies at a corner that CI does not run.

Noise
-----

The table gives the noise row's figure at every crossing of supply and
temperature with typical, slow and fast devices, each with its own resistors
and capacitors (``signoff sim`` on signoff/crossings.toml at 9af31ad, VREF
0.332 V, extracted disc and DAC array, other blocks schematic). It was made by
a copy of the noise bench that ends once the figure at DIN is printed, so the
bench's node A part (row cal_noise) was not run at these corners. The limit is
10% of the 1 PE peak at INP.

================= ========== =============== =============
Corner            Gain INP   Noise at INP,   Share of 1 PE
                  to DIN     uV rms          peak, %
================= ========== =============== =============
tt_cold_low_vdd   25.8       108.4           7.89
tt_cold_high_vdd  29.5       112.8           8.21
tt_hot_low_vdd    25.8       116.4           8.59
tt_hot_high_vdd   33.2       118.8           8.79
ss_cold           26.3       110.1           8.03
ss_cold_high_vdd  28.1       118.2           8.62
ss_hot_low_vdd    26.5       122.4           9.03
ss_hot_high_vdd   32.1       125.5           9.28
ff_cold_low_vdd   25.2       103.8           7.55
ff_cold_high_vdd  30.6       107.0           7.78
ff_hot_low_vdd    24.7       112.7           8.33
ff_hot            33.8       115.4           8.56
================= ========== =============== =============

The worst case is slow devices at 1.98 V and 85 C, where the constant-gm
tails carry the most current and R_D is at its high corner. There the sinks
with their source resistors give 28% of the noise power at INP, the two 1 kohm
input resistors 16%, the tails 14% and R_D 4%.
