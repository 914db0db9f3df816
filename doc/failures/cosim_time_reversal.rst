Co-simulation time reversal
===========================

The first channel transient stopped with "time reversal in Icarus Shim VPI"
at 0.11 ns. The d_cosim instance had advanced Icarus to a time point that
ngspice then rejected, and Icarus cannot step back.

Fix: the d_cosim model is declared irreversible (`irreversible=1`), and the
clock starts after the supply ramp, so that no digital event falls into the
first, heavily cut time steps. No reversal has been seen since in the channel
bench at tt.
