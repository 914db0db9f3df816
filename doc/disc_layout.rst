Discriminator layout
====================

The discriminator (cell disc) is drawn in Magic by layout/disc.tcl, which
places the kit's generated devices and routes them by hand. The helpers it
shares with the DAC array (rectangles, wires, via stacks, pins and the device
generator call) are in layout/draw.tcl. ``make layout`` writes
build/layout/disc.gds, and ``make png`` draws doc/disc_layout.png from that
GDS. The circuit is the one in xschem/disc.sch, which no longer carries the
estimated wire loads Cw_din, Cw_a, Cw_idac and Cw_tot.

.. image:: disc_layout.png

Arrangement
-----------

Every device stands with its fingers vertical. The NMOS devices form the lower
row with their gate contacts on top, the PMOS devices the upper row with their
gate contacts below, so all gates meet in a middle channel between the rows.
Sources and drains leave the NMOS row downwards into a lower channel, which
ends on the VSS bar, and the PMOS row upwards into an upper channel, which ends
on the VDD bar. A net has one metal2 track in each channel that it needs,
metal1 stubs drop from the terminals to the tracks, and one metal3 line joins
a net's tracks across the channels.

NMOS row, left to right:

======================= ==========================================================
Devices                 Notes
======================= ==========================================================
MB0 (two cells), MB2,   bias diode, PMOS bias sink, clamp replica sink
MR1
MC2, MC1                cascode bias stack
D, MS1, MS0, MS1, D     the sinks, with a dummy finger (gate, source and drain on
                        VSS) at each end; MS1 is split in two halves of 7 fingers
                        on either side of MS0, so both have their centroid at the
                        same x
MC0                     node A cascode, straight under PM1's right drain strip
MD0, MD1, MDN0, MDN1,   driver pair and its NMOS half, under the PMOS half
MD8, MD15, MD17, MD11,
MD13
MDT (two cells)         driver tail
======================= ==========================================================

PMOS row, left to right: MR0 and MR2, each in a well of its own (VTGT and A)
with its own tap, then the main well with the mirror, the driver's PMOS half
(MD2 to MD12) and the bias devices MB1 and MC3.

PM0 and PM1 share one diffusion of ten fingers (W 7 um, L 1.25 um). The two
end fingers are dummies with their gates on VDD, and the drain strips of the
eight active fingers read DIN, A, A, DIN from left to right, so PM0 takes
fingers 1, 2, 7 and 8 and PM1 fingers 3 to 6. Both devices have their
centroid at the middle of the diffusion. Gate and drain of PM0 are joined at
the gate bar, so DIN needs no track above the PMOS row.

MS0 and MS1 share their centroid along x. Their fingers have different widths
(6 um and 7 um) and are top-aligned, so their centroids are 0.5 um apart in y.

Where the drawing departs from the schematic's finger counts, W, L and the
total are unchanged:

======= ========================= ==========================================
Device  Schematic                 Drawn
======= ========================= ==========================================
MS0     W 120, nf 24              20 fingers of 6 um
MS1     W 98, nf 14               two devices of 7 fingers of 7 um
MB0     W 16, nf 4                fingers of 5.34, 5.33 and 5.33 um
MB2     W 8, nf 2                 one finger of 8 um
MDT     W 32, nf 8                six fingers of 5.33 to 5.34 um
PM0     W 28, nf 4                4 fingers of 7 um, shared with PM1
PM1     W 28, nf 4                4 fingers of 7 um, shared with PM0
MD12    W 8, nf 2                 two devices of W 4 um, nf 1
======= ========================= ==========================================

The sinks on IBIAS have fingers of 5.3 to 8 um because extraction gives every
finger as a device of its own, and the kit's model gives a device of several
narrow fingers more current than as many single fingers
(doc/failures/disc_finger_widths.rst).

The width of MS1 is one parameter (``ms1_width``) at the top of the script,
drawn as 14 fingers of equal width. The finger count of MS0 is another
(``ms0_fingers``).

Routing
-------

Node A and the driver's nets (DA, DV, S2, DN, TRIP, S4, TOT, CALB) leave their drains
in metal3 straight to the middle channel, where their gates are, so that none
of them crosses a row. A metal3 drop that would meet another moves aside
along a short metal2 jog inside its row. A diode's drain joins its own gate
bar. Node A has a single metal2 track, the top one of the middle channel next
to the mirror, about 16 um long, joined by the drops of PM1, MR2 and MC0 and by
MD0's gate stub. The driver's tracks are ordered so that no two successive
stages lie on neighbouring tracks. DIN runs on a
track under MS0's drains and on one in the middle channel to the mirror's gate
bar, with one metal3 line between them.

Substrate taps run under the VSS bar and along the top of the NMOS row, tied to
the bar at the left end. The main well has an n-tap under the VDD bar and
another along the bottom of the PMOS row, tied to the bar at the right end.

Pins
----

===== ============ ===================================================
Pin   Layer        Place
===== ============ ===================================================
DIN   metal3       middle channel, left end of its track
A     metal3       middle channel, left end of its track (MR2)
VTGT  metal3       middle channel, left end of its track
CAL   metal2       middle channel, left end of its track
TOT   metal3       middle channel, left end of its track
TRIP  metal3       middle channel, left end of its track
IDAC  metal2       lower channel, left end of its track (MS1)
IBIAS metal2       middle channel, left end of its track (MB0)
VDD   metal1       VDD bar
VSS   metal1       VSS bar
===== ============ ===================================================

Results
-------

The cell measures 238.9 um by 37.4 um (8936 um², the GDS bounding box).

Wiring capacitance of the ports and of the driver's nodes, summed over every
capacitor on the net, from the C-only extraction of
``signoff extract signoff/disc.toml disc`` on revision 47b227d:

====== ========= ========================
Net    Wiring    Estimate in the schematic
====== ========= ========================
A      12.1 fF   10 fF
DIN    42.6 fF   20 fF
IDAC   31.6 fF   30 fF
TOT    7.6 fF    5 fF
S2     7.1 fF    none
S3     8.0 fF    none
S4     7.6 fF    none
DT     9.6 fF    none
====== ========= ========================

About 5 fF of node A's wiring is to VSS, part of it the well of MR2, which is
tied to A. Of DIN's 43 fF, 12 fF couple to IBIAS and come from MS0's own drain
strips beside its gates and gate bar. The whole extraction holds 368 fF of
wiring capacitance (disc.wiring_fF).

``signoff run signoff/disc.toml -j 2`` on revision 53974fd passed DRC, LVS and
the C-only extraction, and ended SIGNOFF FAIL because the bench of the row
mirror_ratio swept DIN only down to 0.3 V, where PM0 does not yet carry 60 uA
at ss_cold. The sweep now runs down to 0 V, and the sinks on IBIAS were redrawn
after that run. The drawing has not changed since revision 47b227d. On
revision a50173e, ``signoff run signoff/disc.toml --only drc,lvs,pex,spec -j 2``
passed all four: no error in the kit's KLayout deck or
in Magic's full rules, 31 devices and 9 ports matched, the extraction was
made, and the row held at all three corners. The whole run has not been
repeated on that revision. Antenna and density rules were not run.

The own row, mirror_ratio, holds IBIAS at ground so that only PM0 and PM1
conduct, ties DIN and A to one swept voltage through two ammeters, and reads
the error of PM1's current against PM0's where PM0 carries 60 uA. It catches a
wrong drain assignment in the interleaved mirror. On the extracted netlist the
error is 0.00003% at tt, 0.0016% at ss_cold and 0.0003% at ff_hot, against a
limit of 0.25% (``signoff sim signoff/disc.toml disc --corner CORNER`` on
revision 47b227d).

The delay bench (benches/delay.tcl) was run on the extracted discriminator and
DAC array with the schematic netlists of the other blocks, and on the
schematic alone (``--schematic``), by ``signoff sim signoff/channel.toml delay
--corner CORNER``. The extracted runs are on revision 47b227d, and their
cells.spice begins with "disc, extracted by Magic". The schematic has no wire
loads since the drawing, so one more tt run put back the four estimated
loads.

======= ================== ======== ======== ========= ========= ====
Corner  Netlist            delay_ns front_ns node_a_ns driver_ns code
======= ================== ======== ======== ========= ========= ====
tt      extracted          5.33     3.03     1.34      0.96      15
tt      schematic          4.33     2.99     0.89      0.44      11
tt      schematic, Cw_*    4.59     3.01     1.14      0.44      11
ss_cold extracted          6.52     3.15     1.45      1.92      8
ss_cold schematic          5.18     3.13     1.06      1.00      2
ff_hot  extracted          5.17     3.23     1.27      0.67      20
ff_hot  schematic          4.26     3.16     0.81      0.29      19
======= ================== ======== ======== ========= ========= ====

The drawing adds 0.9 to 1.3 ns, between a quarter and a half of it at node A
and the rest in the driver, whose small devices (W 0.5 um to 4 um) now drive
4 to 10 fF of wiring on each node. The limit of 5 ns is missed at all three
corners on the extracted netlist, and at ss_cold on the schematic too. The
search's balance code moves up by 1 to 6 codes on the extracted netlist, which
has not been traced in full.

Driver since 9d8c5ce
--------------------

The driver's NOR of S2 and CAL is now an inverter (MD6, MD8) whose output
TRIP is a port for calcmp, and CAL holds TOT low at S4 through a NAND of TRIP
and CALB (MD10 and MD16 in the PMOS row, MD11 over MD17 in the NMOS row, CALB
from MD14 and MD15). The cell grew to 9129.5 um² (disc.area_um2), and
``signoff run signoff/disc.toml`` on 9d8c5ce passed DRC, LVS, the extraction
and mirror_ratio. The figures of the tables above are those of the earlier
drawings and were not run again.
