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
with VREF 0.342 V. ss_hot_low_vdd was added later, for the delay, and has
no row in this table. The threshold is the trim bench's nominal threshold, which
lies within half an LSB (2%) of the 25-code value; the window is 0.475 to
0.525 PE.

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
ss_hot_low_vdd,ff_hot_low_vdd`` at ddc4de8 (extracted disc and DAC array,
other blocks schematic) gives 6.25 ns at slow devices, 1.62 V and 85 C and
5.67 ns at fast devices, 1.62 V and 85 C, against 5.64 ns at ss_cold from the
delay bench at the same revision. At ss_hot_low_vdd every share grows (INP to
DIN 3.25 ns, node A 1.70 ns, driver 1.30 ns). At ff_hot_low_vdd the threshold
lies at 0.77 of the 1 PE peak, so INP to DIN takes 3.43 ns. The delay bench
in CI runs tt, ss_cold and ff_hot only, so the worst delay of the specified
ranges lies at a corner that CI does not run.

Noise
-----

The noise bench at slow devices and 85 C (``signoff sim
signoff/crossings.toml noise --corner ss_hot_low_vdd,ss_hot_high_vdd`` at
40950aa, extracted disc and DAC array, other blocks schematic) misses the
10% row at both supplies.

================= ========== =============== ========================
Corner            Gain INP   Noise at INP,   Share of 1 PE peak, %
                  to DIN     uV rms
================= ========== =============== ========================
ss_hot_low_vdd    26.4       138.5           10.19
ss_hot_high_vdd   31.0       143.7           10.60
================= ========== =============== ========================

The sources of gm's output branch dominate. The output-side sink Ms2 with its
source resistors gives 29% of the noise power at ss_hot_high_vdd and the tail
Mt2 14%, both referred to INP through Gm = 1 / (R_D + 2/gm), which is least
with R_D at its high corner and slow devices. The constant-gm tails carry 196
uA there against 130 uA at ss_cold.

