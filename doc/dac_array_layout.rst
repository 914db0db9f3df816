DAC unit array layout
=====================

The unit array of the calibration DAC (cell dac_array) is drawn in Magic by
layout/dac_array.tcl, which places the kit's generated sky130_fd_pr__nfet_01v8
devices and routes them by hand. ``make layout`` writes
build/layout/dac_array.gds, and ``make png`` draws doc/dac_array_layout.png from
that GDS with layout/png.py. The circuit is the one in xschem/dac_array.sch: 63
unit current sources (L 16 um, W 1 um, gate VBN, source VSS) in three binary
cells of 1, 2 and 4 units and seven thermometer cells of 8 units, each cell
with its cascode (gate VBC) and its switch into IDAC.

.. image:: dac_array_layout.png

Arrangement
-----------

The 63 units and one spare dummy fill a grid of 4 columns by 16 rows, and a
ring of 44 dummies surrounds it. Each unit lies with its gate along x, so the
column pitch is 17.7 um and the row pitch 2.0 um. A substrate tap row crosses
the array between its two centre rows and adds 0.6 um there. The map, top row
first (D is a dummy):

::

    D  D  D  D  D  D
    D  T6 T4 T2 T1 D
    D  T5 B1 T3 T0 D
    D  B2 T5 T0 T3 D
    D  T4 T6 T1 T2 D
    D  T3 T0 T5 B2 D
    D  T2 T1 T6 T4 D
    D  T1 T2 T4 T6 D
    D  T0 T3 B0 T5 D
       (tap row)
    D  T0 T3 D  T5 D
    D  T1 T2 T4 T6 D
    D  T2 T1 T6 T4 D
    D  T3 T0 T5 B2 D
    D  T4 T6 T1 T2 D
    D  B2 T5 T0 T3 D
    D  T5 B1 T3 T0 D
    D  T6 T4 T2 T1 D
    D  D  D  D  D  D

Every thermometer cell has one pair of units in each column, mirrored about
the horizontal centre line. The four pairs of a cell sit 0.5, 3.5, 5.5 and 6.5
row pitches from that line in some order, so the sum and the sum of squares of
these distances are the same for all seven cells, and the tap row shifts every
cell alike. The centroid of each thermometer cell is then the centre of the
array, and its second moments (x², y² and xy) equal those of the whole array,
so a linear or quadratic gradient in any direction gives the seven cells the
same current. The binary cells take the four rows left over:

==== ================================== ===========================================
Cell Place                              Gradient terms that cancel
==== ================================== ===========================================
B2   two mirrored pairs, outer columns  linear and xy; y² within 1% of the array's,
                                        x² 1.8 times the array's
B1   one mirrored pair, second column   linear in y and xy; centroid half a column
                                        pitch left of the centre
B0   third column, next to the centre   none; 8.9 um right of and 1.3 um above the
                                        centre
==== ================================== ===========================================

The spare dummy mirrors B0 below the centre line.

Routing
-------

========== ==================================================================
Net        Route
========== ==================================================================
cell drain each unit on its own metal2 track (one track per column in every
           row) to its cell's metal3 bus; the ten buses run down over the
           array to the cascode of their cell
VBN        local-interconnect gate strip along each row, joined by a metal1
           strap in each of the two gaps beside the dummy columns and by a
           metal2 bar over the top dummy row
VSS        metal1 strap on the source side of every column, tied to the tap
           rows; metal1 bars along the top and bottom taps
dummies    gate, drain and source on VSS, so LVS drops them as shorted dummies
VBC, IDAC  metal2 lines along the row of cascodes and switches under the array
========== ==================================================================

The cascodes (L 0.5 um, W 1, 2, 4 and 8 um as in the schematic) and the
switches (L 0.15 um, W 1 um) stand in one row under the array, top-aligned,
4 um apart, each pair under its cell's bus.

Pins
----

===== ======= ====================================================
Pin   Layer   Place
===== ======= ====================================================
B0-B2 metal1  switch gate pads, bottom of the cascode row
T0-T6 metal1  switch gate pads, bottom of the cascode row
IDAC  metal2  line above the cascode row
VBC   metal2  line over the cascode gates
VBN   metal2  bar over the top dummy row
VSS   metal1  bottom tap bar
===== ======= ====================================================

Results
-------

The cell measures 105.8 um by 49.0 um (5185 um², the GDS bounding box). The
C-only extraction from ``signoff extract signoff/channel.toml dac_array`` holds
407 fF of wiring capacitance, of which 186 fF is VBN to VSS and 3 fF IDAC to
VSS.

``signoff run signoff/dac_array.toml -j 2`` on revision a25c6a6 ended SIGNOFF
PASS. DRC found no error in the kit's KLayout deck or in Magic's full rules,
LVS matched the schematic with the 45 dummies dropped as shorted devices, the
C-only extraction was made, the row cell_error was met at all three corners,
and the planted layout slip (tests/faults/layout_slip.patch) failed LVS as it
should. Antenna and density rules were not run.

The dac bench (benches/dac.sp) simulates the extracted array with the
schematic netlists of dac_ref and the decoder. These figures are from
``signoff sim signoff/channel.toml dac --corner CORNER --samples 40 -j 2`` on
revision dfc98f8, 40 mismatch seeds a corner:

======= ============== ============== =========
Corner  Largest DNL    Largest INL    Monotonic
======= ============== ============== =========
tt      0.106 LSB (4)  0.121 LSB (29) 40 of 40
ss_cold 0.120 LSB (32) 0.138 LSB (29) 40 of 40
ff_hot  0.101 LSB (10) 0.104 LSB (27) 40 of 40
======= ============== ============== =========

The figures are magnitudes, with the seed of each in parentheses, against
limits of 0.5 LSB and 0.25 LSB. On the schematic netlist with estimated wire
loads the same bench gave 0.122 LSB DNL and 0.138 LSB INL at worst at ss_cold
(the results table of README.md).

The own row of signoff/dac_array.toml, cell_error, switches on one cell at a
time without mismatch and compares each cell's current with its number of
units times one 63rd of the sum of all ten. The thermometer cells agree
exactly, and the binary cells come out low by up to 0.5% a unit (B0 at tt),
on the schematic netlist as much as on the extracted one, so that error is the
circuit's and not the drawing's. On the extracted array the largest error is
0.0069 LSB at tt, 0.018 LSB at ss_cold and 0.0023 LSB at ff_hot, against a
limit of 0.05 LSB.
