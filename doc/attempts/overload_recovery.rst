Overload recovery: attempts
===========================

The own row ``overload_recovery`` asks that a 1 PE pulse 1 us after the start
of a 4000 PE pulse gives exactly one output pulse. At revision 9dfd0a6 the
recovery bench gave 1.5 us at tt, ss_cold and ff_hot.

Unless stated otherwise, the runs below are reruns in plain ngspice of the
deck ``recovery_1000ns.sp`` that ``signoff sim signoff/channel.toml recovery
--corner tt`` wrote, with the mirror subcircuit replaced and more nodes
saved (schematic front end, extracted disc, code 17, tt). The rerun of the
baseline and those of attempts 2 to 5 lacked the start-up file that signoff
gives ngspice (``ngbehavior=hsa`` among others). With that file the clamp of
attempt 6 gave no output pulse, as the bench did, while without it the same
deck gave a pulse of 1.3 ns, so those reruns show trends only.

Baseline
--------

``signoff sim signoff/channel.toml recovery --corner tt -j 2`` at 9dfd0a6
gave ``recovery_us = 1.5`` (no pulse at 0.7 and 1.0 us, one at 1.5 and 3 us,
none in the runs without the 1 PE pulse). In the rerun of the 1.0 us deck
MOUT stayed at 1.54 to 1.55 V from 300 to 600 ns (0.79 V at rest) and then
fell slowly. At 1.2 us, when the 1 PE pulse reached INP, MOUT was still at
1.08 V and DIN 13 mV below rest. The 1 PE pulse lifted DIN by 22 mV against
38 mV at rest, and node A fell to 0.982 V, short of VTGT (0.9 V). In the
rerun of attempt 6's deck (cable in sections of 0.125 ns), INP was still
1.9 mV below rest at 1.2 us, 1.1 mV at 1.5 us and 0.9 mV at 1.64 us.
This is the slow tail of the lossy cable (56 ohm of series resistance against
3 nF), which keeps a current of 10 to 20 uA flowing into MOUT long after the
pulse.

Attempt 2, MOUT clamp 0.3 V above VMID
--------------------------------------

A PMOS clamp (pfet_01v8_lvt, W 40 um, L 0.5 um) from MOUT to VSS, its gate
0.3 V above a 1/20 replica biased at 1.25 uA from VMID (the offset is 1.25 uA
through 240 kohm of res_high_po). MOUT was held at 1.34 V during the pulse,
and the 4000 PE output pulse ended at 423 ns instead of 473 ns. Node A fell
to 0.937 V at 1.21 us, and no output pulse came.

Attempt 3, clamp 0.15 V above VMID
----------------------------------

The same clamp with 120 kohm (0.15 V) and W 80 um. MOUT was held at 1.17 V
and fell to 0.915 V by 1.2 us, DIN was 3 mV below rest, yet the 1 PE pulse
lifted MOUT by 25 mV and DIN by 19 mV only (42 and 38 mV at rest). Node A
reached 0.916 V. At 1.2 us the clamp still takes the tail current, about
15 uA, and its transconductance (about 2.3 kohm) shunts the 1 PE current
away from C_C. Halving Rp to 60 kohm beside this clamp changed MOUT at 1.2 us
by 2 mV only (0.913 V), because the mirror's cascode M2c, near the edge of
saturation with MOUT above 0.9 V, sets the node's conductance.

Attempt 4, faster servo
-----------------------

The servo tail of three devices of L 20 um (about 7 nA) replaced by one of
L 6 um and then of L 2 um (about 70 and 210 nA), with and without the clamp
of attempt 3. VTRIM moved by 10 and 24 mV by 1.2 us. With the clamp, node
A reached 0.915 and 0.916 V. Without it (L 2 um), 0.981 V.

Attempt 5, more headroom for M2c
--------------------------------

Mbpc widened from 0.42 to 0.6 and 0.8 um, which raises VBPC from 0.34 to
0.46 and 0.64 V and gives M2c 0.55 V above MOUT at rest. With the clamp of
attempt 3, node A reached 0.903 V (0.6 um) and 0.911 V (0.8 um). At 0.8 um
the mirror input recovered slowly from the pulse (IN at 0.56 V 100 ns after
the peak against 1.06 V at rest).

Attempt 6, clamp and Mbpc in the bench
---------------------------------------

The clamp of attempt 3 and Mbpc of 0.6 um, committed as 8ae1a96 together with
the cable in sections of 0.125 ns. ``signoff sim signoff/channel.toml recovery
--corner tt -j 2`` gave ``recovery_us = 1.5``: no pulse at 0.7 and 1.0 us
(TOT stayed below 0.1 mV in the 1.0 us window), one at 1.5 and 3 us. The tot
bench at tt passed (see the TOT attempts), with the 4000 PE pulse 183 ns wide.
``signoff sim signoff/channel.toml delay --corner ss_cold -j 1`` gave
``delay_ns = 5.90`` and ``front_ns = 2.76``, above the 2.58 ns that the delay
work needs.

Reruns of that bench's delay deck at ss_cold (code 13, same trip current)
split the front-end delay:

=========================================== =========== ========== ===========
Mirror and cable                            front_ns    delay_ns   DIN peak
=========================================== =========== ========== ===========
9dfd0a6 mirror, 0.5 ns sections             2.585       5.711      13.99 uA
9dfd0a6 mirror, 0.125 ns sections           2.647       5.788      13.02 uA
clamp, 0.125 ns sections                    2.666       5.813      12.67 uA
clamp and Mbpc 0.6 um, 0.125 ns sections    2.760       5.896      13.19 uA
clamp and Mbpc 0.6 um, 0.5 ns sections      2.680       5.797      14.07 uA
=========================================== =========== ========== ===========

Mbpc cost 0.094 ns and the clamp 0.019 ns. The finer cable lowers the 1 PE
peak at INP from 1.559 to 1.463 mV (the coarse line's ringing added to the
peak) and makes the pulse at INP steeper, which moves the measured front-end
delay by 0.062 ns with no change to the circuit.

Attempt 7, clamp with a start-up file and lower onset
-----------------------------------------------------

The rerun of the bench's own 1.0 us deck of attempt 6, now with signoff's
start-up file (kept for the reruns of this attempt and the next), gave no
pulse and node A at 0.916 V, as the bench did. With the clamp onset lowered
to 0.075 V (60 kohm) node A reached 0.921 V and the 4000 PE pulse gained a
second output pulse at 509 ns. With Mbpc at 0.8 um, 0.917 V.

Attempt 8, clamp current steering the servo
-------------------------------------------

A copy of the clamp at 1/40 (W 2 um) fed an NMOS mirror that discharged the
servo capacitor Ci through a limit of about 0.5 uA, above a dead zone of
about 50 nA, so that the servo takes over the tail current while the clamp
conducts. VTRIM fell by 65 mV by 1.2 us, and MOUT then fell from 1.01 V at
800 ns to 0.78 V at 1.2 us and 0.55 V at 1.6 us. The faster fall drew more
current out of DIN (DIN 20 mV below rest at 1.2 us), and node A reached only
0.983 V.

Mirror of 9dfd0a6 with the finer cable
--------------------------------------

At 9e01caa (the 9dfd0a6 mirror, the cable in sections of 0.125 ns with 56.1
ohm in all), ``signoff sim signoff/channel.toml recovery --corner CORNER -j 1``
gave ``recovery_us = 1.5`` at tt, ss_cold and ff_hot (codes 17, 13 and 20):
no pulse at 0.7 and 1.0 us, one at 1.5 and 3 us, and none in the runs
without the 1 PE pulse.

Outcome
-------

The mirror is back at its 9dfd0a6 state (9e01caa). The clamp limits the
charge that C_C takes, but the cable's tail keeps feeding MOUT for
microseconds, and whatever holds MOUT near VMID while carrying that current
(the clamp, M2c in triode, a fast servo) also shunts or cancels the 1 PE
current, or draws the stored charge out of DIN while it moves MOUT.
