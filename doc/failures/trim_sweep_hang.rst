Trim bench hung in a dc sweep
=============================

The whole run of 85aeda1 gave no value for threshold_tracking: at tt and
ff_hot the trim bench's fine sweep (``dc iinject`` in 20 nA steps over the
trip) got no answer from ngspice within the 600 s time-out. The same sweep hung
again at tt in ``signoff sim signoff/channel.toml trim --corner tt --samples 0``
at 9dfd0a6.

Cause: Newton does not converge at any dc point of the channel core, because
the MOUT servo's integrator behind the preset switch has no well-defined dc
state, so every point falls back to a 30 us transient. Near the trip point one
such fallback did not finish. TOT chatters on a slow approach to its threshold
(see driver_offset_mismatch.rst), which is the likely reason, but this was not
traced.

Fix: the trip is found on two slow ramps of a separate current source into
DIN in one transient each, with PRE held (bench::Ramp in tcl/bench.tcl). A dc
operating point at the ramp's crossing at ff_hot agreed to 0.35% before the
second, slower ramp was added. The trim bench runs in about 2 minutes per
corner without mismatch.
