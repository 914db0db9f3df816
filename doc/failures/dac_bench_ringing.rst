DAC bench settling artefact
===========================

The first DAC deck stepped the code every 500 ns with the trapezoidal rule and
showed a slow settling tail that put about 0.2 LSB into the DNL. The ringing
came from the integration method on the long unit gates (about 14 pF on VBN),
not from the circuit.

Fix: the deck runs with Gear integration. A loop of operating points gives the
same codes but takes four times as long.
