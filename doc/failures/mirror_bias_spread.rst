Mirror bias and fold current from different references
======================================================

The mirror's fixed sink is 25 times IBMIR, and its servo can only add current
into the mirror input, so the fold current must stay below 1.25 IBMIR at every
corner. In the first cut IBMIR came from the constant-gm cell, which spread
1.8 times over the corners; with the cell on the pair's low-Vt device it
spreads 2.4 times. Three arrangements failed on the way:

- A fold current of two VREF/R_REF units against IBMIR from the cell left no
  trim at ss_cold; MOUT ran to a rail and the trim bench's gain there was
  5.7 uA/PE.
- A fold current of three quarters of ICGM, with IBMIR falling to 16.7 uA at
  tt because the cell's resistor had grown to 12 segments, cut the servo's
  phase margin to 57.2 degrees at tt and 53.4 at ss_cold (stability bench).
- Restoring IBMIR to 20 uA at tt from the same cell put 39 uA into the mirror
  input at ff_hot, where its input device has about 10 mV of headroom, and
  the gain at ff_hot fell 5% (12.97 to 12.32 uA/PE).

Fix: IBMIR (4.8 reference units) and the fold current (twice IBIAS, through a
copy of the VBP diode) both come from VREF/R_REF, so the trim keeps its share
of the mirror's sink and the mirror input current spreads only as 1/R over
the corners.

The servo loop of the mirror was tuned with IBMIR from the cell. With IBMIR
from the reference, the stability bench gives 52.0 degrees at ss_cold (servo
in preset, first cut 56.7) and 58.0 degrees at ff_hot (servo in normal mode,
first cut 67.5), and 62.8 at tt; the stability row, already open, now misses
at ff_hot too. That loop is left to the mirror's own redesign.
