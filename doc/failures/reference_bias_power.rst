VREF raised every bias
======================

After the discriminator's gain rose, VREF was raised from 0.342 to 0.422 V to
keep 25 LSB at 0.5 PE. VREF across R_REF also sets the mirror's bias, the fold
current, the discriminator's bias and calcmp's, so every one of them rose by
a quarter. The channel bench gave 2.66 mW at tt (the CI run of 1597fea)
against 2.5 mW.

Fix: the VBN diode of the DAC reference is 27 unit copies in place of 34, so
LSB = VREF / (54 R_REF) and VREF returns to 0.355 V with the biases near
their former values. calcmp's half-LSB source follows (IBCAL / 28.6), and the
base sink I_0 is recentred. Channel bench at tt on the schematic front end
with the drawn blocks: 2.35 mW, code 17, one pulse at 1 PE, none at 0.3 PE.
