calcmp's half-LSB source at 1.2 to 1.4 LSB
=========================================

calcmp's source into node A was MH3 (W 0.5 um, L 4 um) mirrored from the
diode MH0, W 15.4 um in two fingers of 7.7 um at the same length, a ratio
of 1:30.8 by width that was meant to give IBCAL / 30.8, half an LSB. No bench
measured it. Once the model bench compared the current at node A with CAL
high and low, node A held at CMP's trip, it read 1.281, 1.398 and 1.181 LSB at
tt, ss_cold and ff_hot (``signoff sim signoff/channel.toml model`` at the three
corners, extracted disc and DAC array, other blocks schematic). The search then
kept floor(x + 1.3) for a balance x, one code above the nearest for most
balances, and the trimmed threshold sat about 3% low.

Cause: the kit's PMOS model gives a 0.5 um finger far more current per
micrometre than a 7.7 um finger at L 4 um, so MH3 carried about IBCAL / 11.

Fix: MH0 is 29 fingers of 0.5 um (W 14.5 um), so the diode and the source
share one finger width and one model. Same bench: 0.499, 0.454 and 0.534 LSB
at tt, ss_cold and ff_hot (own row cal_source, 0.4 to 0.6 LSB).
