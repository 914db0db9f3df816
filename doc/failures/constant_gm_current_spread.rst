Constant-gm current too large at ff_hot
=======================================

Moving the constant-gm cell to the pair's device (low-Vt PMOS, L 0.35 um) at
the same current density first gave 34 uA of ICGM at tt (W 8 um diode on six
segments), then 23 uA (eight segments); at ff_hot the tails reached 430 to
490 uA, and the tails, the fold sinks and the pair left saturation there.
The gain at the 1 PE peak fell from 8.9 uA/PE at ss_cold to 4.8 uA/PE at
ff_hot.

Cause: holding gm R constant makes the current follow 1/(mu R^2), so a cell
in moderate inversion spreads its current by about 2.4 times between ss_cold
and ff_hot, against 1.8 times for the first cut's longer regular-Vt cell.

Fix: the cell's resistor has 12 segments, so the tails carry about 200 uA at
tt (130 uA at ss_cold, 310 uA at ff_hot), and the booster loads, which set
the headroom of the fold nodes, are tail copies. Every device of the gm block
keeps at least 73 mV of saturation margin at ff_hot (frontend bench).
