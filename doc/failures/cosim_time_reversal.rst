Co-simulation time reversal
===========================

The first channel transient stopped with "time reversal in Icarus Shim VPI"
at 0.11 ns. The d_cosim instance had advanced Icarus to a time point that
ngspice then rejected, and Icarus cannot step back.

Fix: the d_cosim model is declared irreversible (`irreversible=1`), and the
clock starts after the supply ramp, so that no digital event falls into the
first, heavily cut time steps. No reversal has been seen since in the channel
bench at tt.

The fix does not cover a 4000 PE pulse during the search. In that run
(`--at npe_cal=4000`, tt) ngspice rejected time steps around the pulse after
Icarus had already advanced, and the reversal was reported 16 times; signoff
voids such a run. It is open.
