Fold sink degeneration bypassed by the gate capacitance
=======================================================

Doubling the source resistor of each fold sink (one 1.2 kohm unit segment
instead of two in parallel, with the constant-gm and tail reference units at
12 segments so that the ratio of sink to tail held) raised the noise at tt
from 10.71% to 11.33% of the 1 PE peak. The run was a copy of the noise
bench's tt deck with the gm subcircuit edited (schematic, 9dfd0a6). The sink
devices' own noise fell by a third at 10 MHz but not at all at 100 MHz, and
the booster's share rose from 5% to 17% for a reason that was not traced.

Cause: an L = 4 um sink of W 192 um has several picofarads from gate to
source, and its gate is held by the SG filter, so above about 60 MHz the
source node is shorted to an AC ground and the resistor no longer degenerates
the device.
Most of the noise power lies between 10 and 300 MHz, where the sink then
adds its full channel noise.

Fix: the sinks and their reference units are L = 2 um at the same W/L
(see sink_gate_filter), which moves the bypass corner above 200 MHz.
