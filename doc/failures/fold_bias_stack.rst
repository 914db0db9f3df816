Fold current reference stacked under the cascode bias
=====================================================

The first attempt at a separate fold current took it from a diode stacked
under the IBIAS diode of the gm block, so that one branch would set both the
cascode gates and the fold current. The stack needed 1.74 V at tt, which put
the fold nodes at 0.92 V, above the pair's sources (0.97 V less the pair's
saturation voltage), and the pair ran in triode with a DC Gm of about
0.05 mA/V.

Fix: the fold current has its own branch, a copy of the VBP diode (IBIAS)
into a degenerated NMOS diode, and the fold nodes are set by the
gain-boosted cascodes instead (see fold_node_gm_loss).
