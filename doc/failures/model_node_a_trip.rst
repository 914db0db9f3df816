Model bench: currents at node A held at the trip
================================================

The model bench takes the rest current, the DAC table and CAL's extra current
with node A held by a voltage source at the driver's trip. Three versions of
that measurement failed on the way.

The first held node A at the trip found by a dc sweep of the held voltage
(19 mV above VTGT at tt), and the dc sweep of the codes there got no answer
from ngspice within 600 s. At ff_hot the dc sweep of the held voltage itself
ran more than 5 minutes without an answer and was stopped.

The second held node A 15 mV either side of the trip and took the mean. It
gave 0.64% at tt and 2.40% at ss_cold, the model low both times. The current
at node A other than PM1 and the cascode (the rest clamp) is 1.1 uA 15 mV
below the trip and 1.9 uA above it at ss_cold, and grows faster than
linearly, so the mean made the rest current about 0.4 LSB low.

The third held node A 15 and 5 mV below the trip and extrapolated, with the
trips taken from the voltage of node A on slow ramps of DIN current. At tt
the model's balance was then 44 against the transistors' 43 (3.65%), because
CMP falls some 250 ns after TRIP through calcmp's filter, which on a ramp of
1.5 uA in 10 us put CMP's trip about 1.3 mV low. The transistors' balance at
tt sits within 0.1 LSB of the next code, so 1 mV of node A decides it.

Cause: the driver is metastable with node A held at its trip, the clamp's
current is not linear in node A, and calcmp's filter delays CMP on a ramp.

A second ramp for CMP from 0.12 uA below the first crossing started with CMP
already low at ss_cold, 4.5 mV above the trip, and found no crossing.

Fix: the trips come from ramps with node A free, CMP's from two ramps from
zero of different slopes extrapolated to zero slope, and the held sweeps stay
on the low side of the trip.
