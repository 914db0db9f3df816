Gain-boost loops of gm short of phase margin
============================================

The stability bench broke only the reference OTA, the constant-gm cell and
the MOUT servo, so the least margin it printed (73.9 degrees at ff_hot) left
out the two regulated cascodes of gm. Once both boosters were opened with a
Tian probe at the booster's gate, they read 39.9 and 47.1 degrees at tt, 42.2
and 52.0 at ss_cold and 41.2 and 46.8 at ff_hot, crossing unity gain at 250
to 320 MHz (stability bench on the schematic of gm, extracted disc and DAC
array).

Cause: each booster closes its loop through the fold node, whose pole (the
cascode's gm over the pair's, the sink's and the cascode's capacitance) lies
near the booster's own crossing. A two-pole fit of the margins puts it near
270 MHz at tt.

Fix: an NMOS capacitor on each booster output (W 4 um, L 2.6 and 2 um, about
80 and 60 fF) brings the crossings to 128 to 177 MHz, and both cascodes are
L 0.25 um in place of 0.5 um, which halves their gate capacitance on the fold
node and raises its pole. At 7aa1b50 the stability bench gives 69.0, 73.9
and 63.5 degrees at tt, ss_cold and ff_hot, and the delay bench 4.61, 5.62 and
4.83 ns, against 4.57, 5.59 and 4.72 ns at de17a02 (same set-up as above).
The CI run of 301c02d, with VREF at 0.341 V, gives 68.8, 73.6 and 63.4
degrees.

Two other fixes were tried on copies of the netlist of de17a02 with ideal
elements.
Capacitors alone (80 and 65 fF) on the L 0.5 um cascodes gave 63.9 degrees at
ff_hot but 5.04 ns of delay there. A series R-C on each booster output
(20 kohm, 1 pF) kept the crossings near 300 MHz with 73 degrees at tt, but
above 8 MHz it holds the booster's gain to its gm times 20 kohm, about 3. The
pair's low output resistance then takes a larger share of the signal at the
fold node, and the gain from INP to DIN fell by 6% at 10 MHz.
