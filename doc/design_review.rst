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
     - Cable as an RLGC ladder, first of 0.5 ns sections and now of 0.125 ns, because the coarser line rang and overstated the peak by 12%; every PE figure referred to the peak the bench measures.
     - Cable bench: 4.96, 4.98 and 4.98 dB at 10, 30 and 100 MHz. 1 PE peak at INP 1.43 to 1.45 mV in the channel bench at 0a52af4.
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


Second review of the plan
-------------------------

A second reading of the plan and the specification gave five more cases. Each
was taken to the shortest bench that shows it, and each that held is now a row
of the channel's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Case
     - Outcome
     - Fix
     - Test or run
   * - 1
     - PRE hides the mirror's offset from the servo, so releasing it kicks DIN and gives a false TOT or a missed 1 PE pulse.
     - fixed
     - PRE switch of about 4 kohm, so the servo sees and nulls the mirror's offset while PRE is high. The search releases PRE eight clocks before CAL, so TOT stays masked while the servo takes over.
     - PRE-release bench, ss_cold, 10 seeds with mismatch: no false pulse and exactly one pulse for 1 PE in every seed (rows quiet_after_preset and fires_after_preset).
   * - 2
     - The cable's tail stretches the widest TOT, so a coupling sized for 200 ns cuts it short and widths stop rising.
     - fixed for the widths; overload recovery still open (listed)
     - C_C is 15 pF with the servo at 1 to 2 us. The second short pulse that followed 500 PE and more was the ringing of the cable's 0.5 ns sections after the reflection from the anode end; the cable is now 1200 sections of 0.125 ns. A 1 PE pulse is seen again only 1.5 us after a 4000 PE pulse, because the lossy cable's slow tail keeps INP about 1.9 mV below rest for over a microsecond (doc/attempts/overload_recovery.rst).
     - TOT bench at 0a52af4, every pulse from rest: one pulse at each size from 1 to 4000 PE at tt, ss_cold and ff_hot, widest 279, 290 and 252 ns (row tot_monotonic).
   * - 3
     - The folding sinks follow VREF/R_REF while the tails follow the constant-gm cell, so the fold current vanishes when hot and swells when cold.
     - fixed
     - Each fold sink is a copy of the tail current plus a separate fold current from the reference.
     - Trim bench, ss_cold, 40 seeds: least seed's front-end gain 0.914 of nominal (row front_end_gain_low_seed, at least 0.85).
   * - 4
     - Large pulses take INP 0.6 V below ground, so the clamp's junction injects into the substrate.
     - fixed
     - Termination and INN's resistor return to a 0.5 V input bias, and NMOS source followers from VDD clamp both inputs above VSS.
     - TOT bench at 4000 PE: least INP 0.049, 0.033 and 0.087 V at tt, ss_cold and ff_hot with 5.9 mA through the clamp (rows inp_above_ground and inp_below_supply).
   * - 5
     - The search allows 0.8 us for biases that may take 20 us, and no minimum reset time is given.
     - fixed
     - The datasheet requires RSTN low for 20 us after VDD settles; the channel bench releases it exactly then and counts pulses from the supply ramp.
     - Start-up bench: 9.5, 12.7 and 8.7 us at tt, ss_cold and ff_hot. Channel bench: calibration and both test pulses correct at all three corners.

Review of the first cut
-----------------------

The first cut that worked at every corner was reviewed from its netlists and
one seed at ss_cold. Eight findings came out of it. The figures below name the
run that made them; "CI run of 85aeda1" is the whole ``signoff run`` of that
revision, with the discriminator and the DAC array drawn and extracted and the
other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 28 38

   * - #
     - Finding
     - Fix
     - Run and figure
   * - 1
     - The delay misses 5 ns through three poles in series: the DIN diode, the mirror input and the fold node.
     - PM0:PM1 shortened to L 1.25 um at 60 uA, a mirror with smaller output drains, rest clamp nearer VTGT, and a driver that compares node A with VTGT in a symmetrical OTA.
     - CI run of 85aeda1: 4.57, 5.71 and 4.66 ns at tt, ss_cold and ff_hot. At ss_cold the driver takes 1.88 ns because of the drawn driver's wiring. Open, on the pending list.
   * - 2
     - The threshold does not track the corner, because the pair did not run at the constant-gm cell's current density.
     - Low-Vt pair at the constant-gm density, fold sinks of tail copies (case 3 above).
     - Trim bench without mismatch (``signoff sim signoff/channel.toml trim --samples 0`` at revision 0a52af4, threshold at TOT's first rise): 0.497, 0.495 and 0.542 PE at ss_cold, tt and ff_hot. The LSB rises 25% from ss_cold to ff_hot and the front-end gain about 12%, so ff_hot still misses. Open, on the pending list (row threshold_tracking).
   * - 3
     - A few seeds showed half the front-end gain, a figure left behind by the trim bench's long session.
     - The gain is measured in a fresh session for each seed.
     - CI run of 85aeda1, trim bench, ss_cold, 40 seeds: least gain 0.914 of nominal, spread 3.6%; no low-gain seed. Taking the threshold at TOT rather than at node A later showed a far larger spread from the driver's offset (doc/failures/driver_offset_mismatch.rst).
   * - 4
     - The TOT bench spaced its pulses closer than the coupling's recovery, so each width was measured on the tail of the one before.
     - Every pulse size runs in its own session from rest.
     - TOT bench at 0a52af4: one pulse each from 1 to 4000 PE at every corner, widths 13.0 to 279 ns at tt.
   * - 5
     - A false pulse at PRE release would go unseen, because the channel bench counted pulses late and has no mismatch.
     - PRE-release bench with mismatch (case 1 above); the channel bench counts every pulse from the supply ramp.
     - CI run of 85aeda1: 10 seeds at ss_cold, no false pulse, one pulse for 1 PE.
   * - 6
     - The pin goes 0.7 V below ground at 4000 PE.
     - Case 4 above.
     - CI run of 85aeda1: least INP 0.033 V (ss_cold).
   * - 7
     - The search starts 0.8 us after RSTN on biases that settle in up to 14 us, and TOT pulses during the supply ramp.
     - Minimum reset time of 20 us (case 5 above). Pulses before DONE are printed by the channel bench and documented in the datasheet.
     - CI run of 85aeda1: 8, 2 and 3 pulses before DONE at tt, ss_cold and ff_hot, none after DONE other than the test pulses once the search releases PRE before CAL.
   * - 8
     - Node A carries 1.6 to 2.5 LSB rms while CAL is high, which the DC search rule cannot see.
     - calcmp's input behind a switch closed only during CAL, with 0.2 pF on its first stage, so it decides on a band of about 200 kHz.
     - CI run of 85aeda1, noise bench: 0.063, 0.073 and 0.058 LSB rms at tt, ss_cold and ff_hot over calcmp's band (row cal_noise, at most 0.25).
   * - 9
     - Found after the first cut: the driver's own offset lies outside the calibration, because calcmp, not the driver, decided the balance. Taken at TOT, the threshold of 40 seeds at ss_cold spread from 0.280 to 0.608 PE.
     - The search decides through the driver: its inverter (TRIP) stays live during calibration, CAL holds TOT low at S4, and calcmp averages TRIP over 240 ns (doc/failures/driver_offset_mismatch.rst, calcmp_trip_load.rst).
     - Trim bench, ss_cold, 40 seeds, before and after: doc/attempts/threshold_trimmed.rst. Noise bench with CAL high: 0.144 LSB rms at ff_hot in the filter's band (9d8c5ce).
   * - 10
     - calcmp's half-LSB source gave 1.2 to 1.4 LSB, a 0.5 um finger mirrored from 7.7 um fingers, so the search rounded one code high.
     - MH0 of 29 fingers of MH3's width; own row cal_source.
     - CI run of 301c02d, model bench: 0.519, 0.460, 0.544 LSB at tt, ss_cold, ff_hot.
   * - 11
     - gm's two gain-boost loops had 40 to 52 degrees, and the stability bench did not open them.
     - NMOS capacitors on the booster outputs, cascodes at L 0.25 um; both loops in the stability bench.
     - CI run of 301c02d, stability bench: least 63.4 degrees (ff_hot).
   * - 12
     - Noise reached 10.6% at slow devices and 85 C, which no bench ran.
     - R_D of three segments, mirror 1:18; noise at every supply and temperature crossing.
     - 9af31ad: 7.55 to 9.28% over twelve crossings (crossings.rst).

Model, logic and flow
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 28 38

   * - #
     - What could go wrong
     - Guard
     - Run and figure
   * - M1
     - The model agrees with the transistors only because its threshold is 25 times an LSB fitted to them, so a slip in the DAC array or in node A's currents would not move it.
     - The model reads the DAC's current at all 64 codes, the rest, calibration and trip currents at node A and the front end from block runs at the same corner; the seven-unit MSB cell fault is planted a second time against the model's own DAC DNL row.
     - ``signoff sim signoff/channel.toml model --corner tt`` at ed9bd8f: model threshold 7.351 uA against 7.353 uA on transistors (0.03%), same balance 43 and code 18. With the MSB fault applied to a copy of 547377b, the model's DNL was 0.957 LSB (row model_dac_dnl fails) and the agreement stayed 0.24%.
   * - M2
     - The model is trusted beyond what the agreement row checks: one threshold at one code says nothing of TOT widths or of the spread over seeds.
     - The long records on the model (``make records``) compare its TOT width with the transistors' at 12 of 200 sizes, and draw its mismatch from the sigmas that the transistor benches measured.
     - ``make records`` at f79ed9a, model with tt and ss_cold parameter sets: widths 16% short at 1 PE and 84% short at 4000 PE (the model is not fit for widths above 1 PE); 966 of 1000 seeds within 5% of 0.5 PE, short of 97.5% as the transistors' 37 of 40 are; the model runs 526 times faster than the transistors on the same sizes.
   * - L1
     - A search that decides a bit before node A and calcmp's filter have settled still passes a bench whose comparator answers at once.
     - The logic bench runs the search in d_cosim around the channel model, with node A's settling and calcmp's 300 kohm and 0.8 pF filter between the model's CMP and the search; the planted search_wait fault decides each bit one clock after trying it.
     - ``signoff sim signoff/channel.toml logic`` at d6cf1e0: 0 failures in 48 checks; with the fault applied to a copy, 20 of 48 fail (DONE at clock 17, 13 codes and 7 ERR levels wrong). Model and RTL only.
   * - F1
     - The flow's slack is read from a report of the wrong corner or without the derate, or a missing report reads as zero.
     - flow/run.tcl takes each figure from the flow's own reports and requires it to agree with a second output: the router's count with its report, the lower corner slack with 6_report.json within 1 ps, and both derates present in 6_final.sdc; otherwise it exits 1 without figures.
     - ``signoff sim signoff/channel.toml flow`` at 561e8f6: 0 DRC and 0 antenna violations, setup slack 34.263 and 38.176 ns and hold slack 0.565 and 0.162 ns at the slow and fast corners; eleven damaged copies of the reports each gave exit 1.
