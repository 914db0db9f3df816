Cascode booster load out of saturation at ss_cold
=================================================

The first loads of the cascode boosters were copies of the VBP diode. That
diode runs at a large overdrive to place the tail cascodes, so its copies
need about 0.5 V, and at ss_cold (1.62 V) the booster output, one cascode
gate voltage above the fold node, left 0.32 V: the frontend bench printed a
margin of -172 mV for the load.

Fix: the loads are copies of a tail unit (W 20 um, L 4 um, 8 uA at tt), whose
saturation voltage is about 0.2 V; the margin is now positive at ss_cold.
