Flow slack printed in the wrong unit
====================================

The first hook that wrote each corner's worst slack in the flow's final
OpenSTA session printed slacks 1e9 times too large. OpenSTA's ``worst_slack``
already returns nanoseconds in that session, and the hook passed the value
through ``sta::format_time``, which scaled it once more.

Fix: flow/corners.tcl prints the value as it comes, with ``format "%.3f"``,
and flow/run.tcl requires the lower of the two corners' slacks to match the
flow's own worst slack in 6_report.json within 1 ps, so a unit slip of this
kind fails the bench. It was found before the bench was first run.
