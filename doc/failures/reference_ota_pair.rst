Reference OTA starved at the slow corner
========================================

The first dac_ref used a regular-Vt PMOS input pair in the OTA that holds VREF
across R_REF. At ss_cold the pair needs a source-gate voltage of 1.16 V, which
left the tail current source, fed from the reference it regulates, without
headroom at 1.62 V, so the loop settled at a fraction of its current.

Fix: the pair is still regular-Vt PMOS (a low-Vt pair could not drive the pass
gate high enough), but its bulk is tied to the tail node, and the pass device
is a low-Vt NMOS, so the loop keeps its headroom at ss_cold.
