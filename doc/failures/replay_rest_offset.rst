Termination replay carried the rest offset
==========================================

The pulse benches replay the termination's Thevenin voltage, recorded once
for 1 PE behind the cable, scaled by the number of photoelectrons. Once the
input rested on a 0.5 V bias with the clamps' rest current through the 1 kohm
series resistor, the recorded voltage began at -0.75 mV instead of zero, and
the scaled replay put -3 V of DC on the termination at 4000 PE. The tot bench
at tt then gave no output pulse from 2 to 4000 PE.

Fix: the replay is taken above the first recorded value, the input bias is one
subcircuit of the input network that the DC and replay decks use as well, and
the transient operating point of the pulse decks steps 50 ns so that the
servo in preset settles.
