Cable sections rang after the reflection
========================================

From 500 PE up, the tot bench gave a second output pulse of 1 to 4 ns about
300 ns after the start, at every corner. At 4000 PE and tt, INP rang between
0.41 and 0.47 V from 500 to 540 ns.

Cause: the cable was 300 lumped sections of 0.5 ns, whose cutoff near
640 MHz makes the line ring after every sharp edge. The reflection from the
anode end arrives 300 ns after the peak as a small step against the signal,
and the ringing on it reached 0.7 to 0.8% of the peak in the replayed
termination voltage, which at 4000 PE is far above the 0.5 PE threshold. The
same pulse came with the full cable and the clamp current's own reflection
(197.5 to 472.7 ns and 511.5 to 516.2 ns, plain ngspice rerun of the recovery
bench's deck at tt).

Fix: sections of 0.125 ns with the same totals. The ringing about a 5 ns mean
from 510 to 520 ns falls from 0.74% of the peak to 0.15% (0.04% at
0.0625 ns), the full cable gives one pulse at 4000 PE, and the tot bench at tt
gives one pulse at every size.

The coarse line also overstated the 1 PE peak. With the noise bench's own deck
at tt and the 9dfd0a6 circuit, the peak at INP is 1.558 mV with sections of
0.5 ns and 1.390 mV with sections of 0.125 ns, so the same 166.6 uV rms of
noise is 10.69% and 11.98% of the peak. The peak has not settled at 0.125 ns
(the cable alone gives 1.540 and 1.469 mV at 0.125 and 0.0625 ns).
