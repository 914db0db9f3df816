Preset servo on a rail at one seed
==================================

At ss_cold, mismatch seed 28 gives a front-end gain of 5.13 uA/PE against
10.25 without mismatch (trim bench). After 100 us of preset from power-up,
VTRIM sits at 0 V and MOUT at 1.18 V, 0.38 V above VMID, and 200 us more with
PRE released leave MOUT at 1.21 V. A Newton point of the same circuit (with
`rshunt` as a convergence aid) has VTRIM at 1.57 V and MOUT at 0.76 V. Neither
point regulates, so the servo at this seed has no solution inside its range,
and the mirror output on a rail halves the gain.

Four more of the 40 seeds are low: 17 (5.97 uA/PE), 19 (6.73), 40 (7.75) and
23 (8.10). Their servo state was not looked at.

Not fixed in the benches: the row front_end_gain_low_seed holds the least
seed's gain against the nominal, and stands in the pending list until the
mirror is changed.
