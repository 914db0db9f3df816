Model bench: front end by .ac
=============================

The model bench first took the front end's gain and poles from an .ac run of
INP to DIN, with PRE low so that C_C reaches DIN. The operating point, found
by ngspice's transient fallback over 100 us from power-up with PRE low all
along, put MOUT at 0.089 V against VMID at 0.794 V at tt, and the bench
stopped on its check of MOUT.

Cause: the MOUT servo does not reach its working point when PRE is low from
power-up, the case that the search logic avoids by holding PRE high through
start-up.

Fix: the bench takes the gain and both time constants from the step of PM0's
current for a 1 mV step at the termination, in a transient that releases PRE
at 20 ns as the pulse benches do.
