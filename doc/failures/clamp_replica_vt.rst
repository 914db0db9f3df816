Rest clamp replica could not bias
=================================

The first rest clamp on node A used a regular-Vt PMOS replica, diode-connected
with its source on VTGT and its well on VDD, to set the gate of the clamp
device. At tt the device's threshold is 1.04 V (L = 1.5 um printout of the
disc DC deck) and body effect adds to it, which is more than VTGT (0.9 V), so
the replica gate sat at 7 mV and the clamp never conducted. Node A rested at
1.23 V with 7 uA of surplus current.

Fix: the replica and the clamp device are low-Vt PMOS (threshold 0.43 V), each
in its own well tied to its source, and the replica runs in weak inversion at
0.6 uA. The clamp is a quarter of the replica, which puts node A at about
VTGT + 0.22 V at rest and leaks about 0.25 uA at VTGT. The leak is present both
in the search and at the trip point, so it cancels in the threshold, but it
lowers node A's gain near VTGT to about 85 mV per LSB.
