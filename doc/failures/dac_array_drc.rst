DAC array, first draw out of the rules
======================================

The first Magic draw of the unit array had about 600 errors in Magic's full
rules. The kit's device generator puts a gate contact at both ends of the gate
unless told otherwise, so every unit was 0.3 um taller than the row pitch
allowed and the poly of neighbouring rows came within 0.12 um. Where two units
of one cell shared a row, their via2 pads sat 0.1 um apart on the same bus. The
middle rows were about 18 um from the substrate taps at the top and bottom,
against 15 um in LU.2.

Fix: every device is generated with its gate contact on one side only, the map
puts the eight units of a cell in eight different rows, and a substrate tap
row crosses the array between its two centre rows. The tap row adds 0.6 um,
and the map is chosen so that the quadratic terms still match with it.
