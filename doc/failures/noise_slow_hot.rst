Input noise above 10% at slow devices and 85 C
==============================================

The noise bench ran only at tt, ss_cold and ff_hot, where it gave 9.64, 9.06
and 9.69% of the 1 PE peak (CI run of 301c02d). At slow devices and 85 C it
gave 10.19% at 1.62 V and 10.60% at 1.98 V (``signoff sim
signoff/crossings.toml noise --corner ss_hot_low_vdd,ss_hot_high_vdd`` at
84a435b, high R and C, extracted disc and DAC array, other blocks schematic).

Cause: the current sources of gm's output branch dominate, and their noise is
referred to INP through Gm = 1 / (R_D + 2/gm). At ss, 1.98 V, 85 C, R_D was
750 ohm and 2/gm 900 ohm, and the constant-gm tails carried 196 uA against
130 uA at ss_cold. The sink Ms2 with its source resistors gave 6060 uV^2 of
the 20650 uV^2 at INP, the tail Mt2 2790 and R_D 1300. The sink's degeneration
is weak (gm times R_S about 1.4), because the fold node sits at the booster's
gate-source voltage (0.52 V) and leaves the sink little headroom.

Fix: R_D is three unit segments in parallel instead of two (430 ohm at tt),
which raises Gm by about 19% and lowers every term after the pair, referred
to INP, by about 30% in power, R_D's own term included. The mirror is 1:18 so
that the current into DIN at 1 PE stays where the DAC's 25 codes put the
threshold, and the fixed DC sink at MOUT is 23 units of IBIAS in place of 25,
so that the servo's trim current stays near its former centre.

At 9af31ad, with VREF at 0.332 V, the DIN part of the noise bench gives
9.03% at slow devices, 1.62 V, 85 C and 9.28% at slow devices, 1.98 V, 85 C,
and 7.55 to 9.28% over all twelve crossings of supply and temperature with
typical, slow and fast devices (doc/crossings.rst).

Trials on copies of the netlist of 40950aa, with the part of the noise bench
that ends at the DIN figure (code 17, VREF 0.341 V), at ss_hot_high_vdd:

========================================================== ========
Change                                                     Noise, %
========================================================== ========
none                                                       10.60
R_D of three segments, mirror 1:20                         9.21
sink degeneration doubled                                  10.69
pair W 324 um in place of 216 um                           10.33
R_D of three segments, mirror 1:17                         9.59
R_D of three segments, mirror 1:18, MOUT sink 22 units     9.25
========================================================== ========

Doubling the sink degeneration (one segment per sink, twelve in the reference
diodes) lowered the sinks' own share from 29% to 17%, but the share of the
fold current source and the booster rose from 6% to 16%, as it had at L = 4 um
(doc/attempts/noise.rst, attempt 1). A wider pair raises gm only slowly in
moderate inversion. With the mirror at 1:17 the mid-band gain from INP to DIN
at tt fell to 27.3 from 29.0, so the threshold would have moved up by about
6%; 1:18 gives 29.0 again.
