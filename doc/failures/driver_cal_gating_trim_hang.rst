Trim sweep hung with CAL gating at S2
=====================================

On 8c8f656 CAL no longer entered a NOR after S2. MD9 pulled DN low and MD7
pulled S2 high through CALB while CAL was high, so S3 was an inverter with
one PMOS. The delay bench gave 5.60 ns at ss_cold against 5.71 ns on 9dfd0a6,
and the channel bench at tt was unchanged (2.37 mW, one pulse at 1 PE, none
at 0.3 PE, ERR low).

``signoff sim signoff/channel.toml trim --corner ss_cold --samples 4`` then
gave 0.507 and 0.499 PE for seeds 2 and 3, but the trip sweep of seed 1 (one
``dc`` run across the trip with CAL low) got no answer from ngspice within
600 s, and that of seed 4 had run 6 minutes without one when the run was
stopped. The same bench on 7f06323, which had the same CAL gating with other
mirrors and tail, finished all four seeds.

Cause: not traced. The sweep was not repeated on 9dfd0a6 at seeds 1 and 4.

Fix: the drawing and schematic are back at the driver of 9dfd0a6 on the
working revision, and the change stays on 8c8f656.
