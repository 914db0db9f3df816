TOT monotonic: attempts
=======================

The row asks for one output pulse at each size from 1 to 4000 PE, with widths
rising. At revision 9dfd0a6 a second output pulse of 1 to 4 ns followed the main
one about 300 ns after the start from 500 PE up, at every corner.

Cable sections, cable alone
---------------------------

No circuit change. The photomultiplier, the cable and the termination were
simulated alone in plain ngspice (decks written for the study under
``build/study``, 1 PE at 50 ns, time step 0.02 ns), with the cable cut into
sections of 0.5, 0.25, 0.125 and 0.0625 ns of the same totals (56.1 ohm,
7.5 uH, 3 nF, 30 uS). The figure is the peak-to-peak ripple of the replayed
Thevenin voltage about its 5 ns running mean, in percent of the peak, from the
model alone:

=============== ========== ========== ========== ==========
Window, ns      0.5 ns     0.25 ns    0.125 ns   0.0625 ns
=============== ========== ========== ========== ==========
230 to 240      3.18       0.91       0.18       0.04
510 to 520      0.74       0.58       0.15       0.04
520 to 530      0.78       0.30       0.10       0.02
530 to 540      0.65       0.17       0.05       0.01
=============== ========== ========== ========== ==========

The ringing falls by about four for each halving of the section, so it is a
product of the lumped line and not of the cable. What stays is the reflection
itself, which arrives 298 ns after the peak as a step of about +0.55% of the
peak lasting 2 ns followed by a slower rise, against the signal's polarity. At
0.0625 ns the voltage never falls below the tail that precedes the reflection.

Full cable at 4000 PE
---------------------

No circuit change. The bench's deck ``recovery_alone.sp`` from
``signoff sim signoff/channel.toml recovery --corner tt`` at 9dfd0a6
(schematic front end, extracted disc, code 17) was rerun in plain ngspice with
the replay replaced by the anode current source and ``pmt_input``, so that the
clamp current's own reflection is included, with a 4000 PE pulse at 50 ns:

=========== =================================== ============ ===========
Sections    Output pulses, ns                   DIN peak     Run time
=========== =================================== ============ ===========
0.5 ns      197.5 to 472.7 and 511.5 to 516.2   0.543 V      92 s
0.125 ns    201.3 to 475.9                      below rest   152 s
0.0625 ns   202.0 to 476.4                      below rest   311 s
=========== =================================== ============ ===========

With sections of 0.5 ns, INP rang between 0.41 and 0.49 V from 500 to 520 ns
and DIN rose to 0.543 V against 0.499 V at rest, which fired the
discriminator. With finer sections the reflection only pulled DIN down to
0.427 V (the direction away from firing) and no second pulse came.

Cable in sections of 0.125 ns, with the MOUT clamp
--------------------------------------------------

``benches/include/pmt.sp`` now builds the cable from 1200 sections of
0.125 ns, with the same totals. ``signoff sim signoff/channel.toml tot --corner
tt -j 2`` at 8ae1a96 (with the MOUT clamp of the overload recovery attempts,
schematic front end, extracted disc) gave one pulse at each size and
``monotonic = 1``:

====== ========== ====== ==========
PE     Width, ns  PE     Width, ns
====== ========== ====== ==========
1      12.35      100    123.67
2      27.08      200    143.39
5      42.12      500    158.12
10     48.26      1000   172.43
20     56.48      2000   179.45
50     86.74      4000   183.46
====== ========== ====== ==========

INP stayed between 0.046 V and 0.50 V, and the clamp took 5.89 mA at 4000 PE.

Cable in sections of 0.125 ns, mirror of 9dfd0a6
------------------------------------------------

The same cable (56.1 ohm in all) with the mirror back at its earlier state
(9e01caa).
``signoff sim signoff/channel.toml tot --corner CORNER -j 1`` gave one pulse
at each size and ``monotonic = 1`` at every corner (schematic front end,
extracted disc):

====== =========== =========== ===========
PE     tt, ns      ss_cold, ns ff_hot, ns
====== =========== =========== ===========
1      11.86       11.30       10.84
2      27.39       27.09       25.63
5      44.77       46.23       41.78
10     52.31       53.67       49.20
20     64.38       65.91       59.72
50     122.50      126.32      103.71
100    185.36      190.04      164.45
200    212.76      219.43      193.77
500    236.10      244.12      215.93
1000   254.28      263.54      232.48
2000   269.11      280.74      244.14
4000   273.62      286.37      248.49
====== =========== =========== ===========

The least INP voltage at 4000 PE was 0.046 V at tt, 0.030 V at ss_cold and
0.084 V at ff_hot. With the full cable of 0.125 ns sections (plain ngspice,
see above) the 4000 PE pulse at tt was 274.6 ns wide, against 273.6 ns from
the replay, so the replay's missing clamp reflection does not matter here.

Side effects of the finer cable
-------------------------------

The finer line also lowers the 1 PE peak that the other benches take from the
full cable, because the coarse line's ringing added to it. The peak of the
replayed Thevenin voltage (cable alone) is 1.640, 1.667, 1.540 and 1.469 mV
for sections of 0.5, 0.25, 0.125 and 0.0625 ns (1.533 mV at 0.125 ns with a
time step of 0.005 ns), so it has not yet settled at 0.125 ns. In the benches
at 9e01caa:

- ``noise`` at tt: 1 PE peak at INP 1.390 mV, noise 11.98% of it (166.6 uV
  rms). The mirror and its sink give 1.23% and 0.98% of the noise power.
- ``delay`` at ss_cold: ``delay_ns = 5.79``, ``front_ns = 2.647`` against
  5.71 and 2.585 ns from a rerun of the same deck with sections of 0.5 ns.
  The smaller pulse raises the threshold fraction from 0.496 to 0.533, and
  the changed pulse shape at INP moves the measured front-end delay with no
  change in the circuit.

Loss of the finer cable
-----------------------

``signoff sim signoff/channel.toml cable --corner tt`` prints the loss of the
cable between matched 50 ohm ends:

================================= ========== ========== ===========
Cable                             10 MHz, dB 30 MHz, dB 100 MHz, dB
================================= ========== ========== ===========
0.5 ns sections, 56.1 ohm         4.867      4.887      4.983
0.125 ns sections, 56.1 ohm       4.866      4.878      4.885
0.125 ns sections, 57.2 ohm       4.963      4.976      4.983
================================= ========== ========== ===========

The coarse line's dispersion added 0.1 dB at 100 MHz, so the finer line
carries 57.2 ohm in all (2cbc5c9) to keep the specified loss at 100 MHz.

Final cable
-----------

At 2cbc5c9 (sections of 0.125 ns, 57.2 ohm in all, the 9dfd0a6 circuit,
schematic front end, extracted disc):

- ``tot`` at tt: one pulse at each size, widths from 11.66 ns (1 PE) to
  273.64 ns (4000 PE), ``monotonic = 1``, INP at least 0.047 V.
- ``tot`` at ss_cold: one pulse at each size, widths from 11.10 ns to
  286.43 ns, ``monotonic = 1``, INP at least 0.031 V.
- ``tot`` at ff_hot: one pulse at each size, widths from 10.65 ns to
  248.51 ns, ``monotonic = 1``, INP at least 0.085 V.
- ``delay`` at ss_cold: ``delay_ns = 5.80``, ``front_ns = 2.655``,
  threshold fraction 0.539.
- ``noise`` at tt: 1 PE peak at INP 1.375 mV, noise 166.6 uV rms, 12.12% of
  the peak. The mirror and its sink give 1.23% and 0.98% of the noise power.
