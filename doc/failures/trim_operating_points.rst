Trim bench operating points
===========================

The trim bench took about 4.6 minutes a seed at ss_cold (two seeds in
parallel, 4 min 40 s), so the 40 seeds filled most of a CI run. Every `op` on
the channel core failed in Newton, gmin stepping and source stepping and fell
back to a 100 us transient, about 3 s each without the cable and 6 s with it,
and a seed needed some 30 of them. Gmin stepping stalls near 4e-12 S because a
node between two series switches that are both off floats. With
`rshunt` set, Newton converges but lands on the zero-current state of the
self-biased references, and nodesets from a settled point do not hold it once
the code or CAL changes.

The front-end gain came from a transient in the same session, after the
searches. At seed 28 it read 5.14 uA/PE in the bench, and a fresh session with
the same 100 us fallback gives 5.16 uA/PE, so the low figure is the circuit's
(see the note on the preset servo). The 10.34 uA/PE that a plain session gave
was not reproduced here.

Fix: the dc figures come from dc sweeps whose points are each a short
transient from the point before (the code over half of its range for the
search's rule, the current at DIN in a coarse and a 20 nA sweep for the trip
point). The gain is taken in a fresh session whose first point is 100 us from
power-up, with the cable's termination voltage replayed behind 25 ohm in place
of the 300 sections. A seed takes 47 to 57 s at ss_cold (40 seeds, two at a
time, in 18 min 23 s).
