Trim bench stopped where node A never reached VTGT
==================================================

In the 40-seed run of 9d8c5ce at ss_cold, seed 31 ended without figures:
the trim bench read node A's crossing of VTGT from the ramp's result, and
there was none. The driver of that seed trips with node A about 85 mV above
VTGT, so the fine ramp, which spans TOT's first rise, ended before node A
came down to VTGT (it stopped 1.5 mV short on the coarse ramp).

Cause: node A's crossing is optional in bench::trip_sweep, but trim.tcl took
it for granted when it printed node_a_pe and driver_offset_pct.

Fix: trim.tcl prints those two figures only when node A crosses VTGT on the
ramp, and says so on stderr otherwise. Neither is a row; the threshold, taken
where TOT rises, is printed in every case (0.490 PE for that seed).
