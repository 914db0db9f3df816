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

================== ================================================================
Devices            Notes
================== ================================================================
MB0, MB2, MR1      bias diode, PMOS bias sink, clamp replica sink
MC2, MC1           cascode bias stack
D, MS1, MS0, MS1, D the sinks with a dummy finger at each end (gate, source and drain
                   on VSS); MS1 is split in two halves of 7 fingers on either side
                   of MS0, so both have their centroid at the same x
MC0                node A cascode, straight under PM1's drain
MD0, MD1, MDN0,    driver pair and its NMOS half, under the PMOS half
MDN1, MD8, MD9,
MD11, MD13
MDT                driver tail
================== ================================================================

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
MS0     W 120, nf 24              20 fingers of 6 um (see
                                  doc/failures/disc_ms0_fingers.rst)
MS1     W 98, nf 14               two devices of 7 fingers of 7 um
PM0     W 28, nf 4                4 fingers of 7 um, shared with PM1
PM1     W 28, nf 4                4 fingers of 7 um, shared with PM0
MD12    W 8, nf 2                 two devices of W 4 um, nf 1
======= ========================= ==========================================

The width of MS1 is one parameter (``ms1_width``) at the top of the script,
drawn as 14 fingers of equal width. The finger count of MS0 is another
(``ms0_fingers``).

Routing
-------

Node A and the driver's nets (DA, DV, S2, DN, S3, S4, TOT) leave their drains
in metal3 straight to the middle channel, where their gates are, so that none
of them crosses a row. A metal3 drop that would meet another moves aside
along a short metal2 jog inside its row. A diode's drain joins its own gate
bar. Node A has a single metal2 track in the middle channel, about 16 um long,
joined by the drops of PM1, MR2 and MC0 and by MD0's gate stub. DIN runs on a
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
DIN   metal3       middle channel, over the MS0 end of its track
A     metal3       middle channel, left end of its track (MR2)
VTGT  metal3       middle channel, left end of its track
CAL   metal2       middle channel, left end of its track
TOT   metal3       middle channel, left end of its track
IDAC  metal2       lower channel, left end of its track (MS1)
IBIAS metal2       middle channel, left end of its track (MB0)
VDD   metal1       VDD bar
VSS   metal1       VSS bar
===== ============ ===================================================

Results
-------

The cell measures 254.3 um by 38.2 um (9714 um², the GDS bounding box).

Wiring capacitance of the ports and of the driver's nodes, summed over every
capacitor on the net, from the C-only extraction of
``signoff extract signoff/disc.toml disc`` on the drawing of this revision:

====== ========= ========================
Net    Wiring    Estimate in the schematic
====== ========= ========================
A      12.6 fF   10 fF
DIN    42.1 fF   20 fF
IDAC   31.2 fF   30 fF
TOT    7.7 fF    5 fF
S2     7.4 fF    none
S3     8.4 fF    none
S4     8.4 fF    none
DT     10.9 fF   none
====== ========= ========================

Of DIN's 42 fF, 12 fF couple to IBIAS and come from MS0's own drain strips
beside its gates and gate bar.

RUN_RESULTS
