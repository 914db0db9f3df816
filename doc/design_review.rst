Design review
=============

The plan of the channel was reviewed before design work, from the
specification and the plan alone. Concrete cases were worked by hand from the
kit's model files, and twelve faults were reported, each with its failing case.
The table keeps each fault in short form, the fix that went into the first
cut, and the run that now measures it. Every figure below comes from the
schematic (no block is drawn yet) and names the run that made it; "tt" means
1.8 V, 27 C, typical models.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - MOUT has no defined DC level: about 15 uA sigma of folded-current error times the mirror gain, and a resistor large enough not to shunt the signal drives MOUT to a rail.
     - high
     - A servo holds MOUT at VMID by trimming the current into the mirror input; tails cascoded. The servo had to be made faster after power-up (failure note servo_startup).
     - Channel bench: 1 PE fires and 0.3 PE does not at tt, ss_cold and ff_hot. Front-end bench (stand-in loads, before the servo change): every saturation margin positive at tt, ss_cold and ff_hot, the least 11 mV (mirror input, ff_hot). Trim bench, ss_cold, 40 seeds: five seeds give a front-end gain of 5.1 to 8.1 uA/PE against 10.3 nominal; not yet explained, open.
   * - 2
     - PM0:PM1 at 1:2 in low-Vt PMOS cannot give both 0.5% matching and a DIN pole above 100 MHz.
     - high
     - 1:1 regular-Vt PMOS, W 24 um, L 1.5 um (36 um2 each).
     - Trim bench, ss_cold, 40 seeds: PM1/PM0 0.967 to 1.015, mean 0.990, sigma 1.1%, half again the plan's 0.7%. The DIN pole is not printed: MOUT's own capacitance reaches DIN through C_C, so it is measured with the pulse in the delay bench (INP to DIN 3.5 at tt, 3.4 at ss_cold, 3.8 at ff_hot ns).
   * - 3
     - At ss_cold PM1 shares PM0's large source-gate voltage and leaves node A a narrow window; a seed in triode changes the threshold.
     - high
     - Overdrive of PM0:PM1 about 0.25 V; node A top rule in the headroom table.
     - Trim bench, ss_cold, 40 seeds, at the trip point: PM1 606 to 614 mV above saturation, node A cascode 137 to 154 mV.
   * - 4
     - The delay misses 5 ns because node A starts near VDD and the overdrive rises from zero.
     - high
     - Rest clamp on node A (low-Vt replica on VTGT), M = 20.
     - Delay bench: 6.42, 7.50 and 8.00 ns at tt, ss_cold and ff_hot; node A rests 0.23, 0.21 and 0.24 V above VTGT (1.13, 1.02, 1.23 V) and takes 2.1 to 2.2 ns of it. Row pending.
   * - 5
     - Noise exceeds 10% of the 1 PE peak: headroom-limited sinks and tails, mirror input, flicker.
     - high
     - L = 4 um tails and sinks, degenerated sinks, filtered bias lines.
     - Noise bench: 6.59% of the 1 PE peak at tt, 6.51% at ss_cold, 6.72% at ff_hot. Shares at tt: fold sinks 27%, the two 1 kohm resistors 14%, gm bias 9%, tails 9%, R_D 5%, pair 5%.
   * - 6
     - The 1 PE peak at INP is about 1.4 mV, not 1.8 mV, behind a nearly flat lumped cable.
     - medium
     - Cable as an RLGC ladder of 0.5 ns sections; every PE figure referred to the peak the bench measures.
     - Cable bench: 4.87, 4.89 and 4.98 dB at 10, 30 and 100 MHz. 1 PE peak at INP 1.56 to 1.57 mV in every bench.
   * - 7
     - The threshold in PE moves with the corner because 2/gm is a third of 1/Gm and R_REF follows R_D only.
     - high
     - Constant-gm tails on the same res_high_po segments; R_REF of R_D's segments.
     - Trim bench, 2 seeds each: 0.59 PE at tt and 0.66 PE at ff_hot with VREF set for 0.5 PE at ss_cold, so the threshold does not track (failure note threshold_tracking). Open. At ss_cold the row itself (40 seeds).
   * - 8
     - C_C still charging during the search leaves the code one low.
     - medium
     - PRE holds MOUT at VMID from reset until CAL falls; 16 clocks before the MSB.
     - Channel bench, searched code against the DC rule's nominal code: 18 and 18 at tt, 15 and 15 at ss_cold, 19 and 19 at ff_hot.
   * - 9
     - The search runs with the front end live; its noise at node A is 0.5 to 0.9 LSB.
     - high
     - PRE switch from MOUT to VMID during the search.
     - Noise bench, CAL high, tt: 1.65 (tt), 2.50 (ss_cold) and 1.62 (ff_hot) LSB rms at node A, so PRE does not isolate DIN enough. Channel bench at tt with a 4000 PE pulse at 17 us, during the search (``--at npe_cal=4000``): the deck printed code 18, the same as without the pulse, but the co-simulation reported time reversal 16 times during the pulse, so signoff voided the run. Open.
   * - 10
     - The reference has a zero-current state that .op hides.
     - high
     - Start-up detector in dac_ref for the reference and the constant-gm loop.
     - Start-up bench, uic from 0 V, 1 us and 1 ms ramps: 12.7, 14.1 and 12.3 us at tt, ss_cold and ff_hot, set by the MOUT servo; reference 0.4 us and constant-gm cell 2.9 us at tt.
   * - 11
     - The gm pair's fold node must stay below its gate plus threshold at ff_hot.
     - low
     - Fold sink gate bias sets the fold node at 0.42 to 0.52 V.
     - Front-end bench, ff_hot (before the servo change): 267 mV of margin.
   * - 12
     - At 4000 PE the input clamps forward-bias a junction; ngspice does not model substrate injection.
     - low
     - None; stated in the datasheet.
     - TOT bench: 5.72 mA through the INP clamp at 4000 PE, tt.

