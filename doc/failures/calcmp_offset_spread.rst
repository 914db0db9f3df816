Threshold spread from calcmp's offset
=====================================

With the rest clamp moved nearer VTGT for speed, node A's gain at the balance
fell to about 13 mV per LSB (noise bench, node_a_volts_per_lsb, schematic).
calcmp's input pair (W 2 um, L 0.5 um) has an offset of several millivolts, so
the search's balance moved by about half an LSB per seed. The trim bench at
ss_cold (40 seeds, the CI run of 1597fea, drawn discriminator and DAC array)
gave a trimmed threshold of 0.458 to 0.523 PE, 3.2% sigma over mean, 31 of 39
seeds in the window, and no correlation with PM1/PM0 (sigma 1.0%).

Fix: calcmp's pair is W 8 um, L 2 um with an L 4 um load, a sixteenth of the
offset's variance. Its gate reaches node A through a transmission gate closed
only while CAL is high, and is held at VTGT otherwise, so the larger gate
loads node A during the search alone. Trim bench, ss_cold, seeds 1 to 9
(``signoff sim ... trim --corner ss_cold --samples 10``): 0.479 to 0.499 PE,
against 0.470 to 0.523 PE for the same seeds before.
