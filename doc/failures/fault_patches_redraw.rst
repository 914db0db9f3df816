Fault patches against the placed schematics
===========================================

The planted faults msb_cell and cmp_polarity patch xschem/dac_array.sch and
xschem/calcmp.sch. Their hunks were written against the schematics that an
import script had placed from the netlists. When the six leaf cells were
redrawn as circuits, the patches no longer applied, and the whole signoff run
of a607f39 ended with the faults check in error (patch exited with 1) for
msb_cell, msb_cell_model and cmp_polarity. The netgen equivalence of the
redrawn cells did not cover the patches.

Fix: both patches were rewritten against the drawn schematics. msb_cell
removes MUt6_7 with its wires and VBN label, and cmp_polarity moves the gate
line of MF5 and MF6 from X2 to TF. Their netlists were checked after
patching (MUt6_7 gone from dac_array, MF5 and MF6 on TF), and the patched
dac_array still passes LVS against its patched layout.
