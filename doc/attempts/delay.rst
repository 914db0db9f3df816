Attempts on the delay row
=========================

The row delay (benches/delay.tcl) runs from the INP crossing at the
threshold's fraction of the 1 PE peak to TOT at VDD/2, with the drawn
discriminator and DAC array extracted and the other blocks as schematics. It
splits into front_ns (INP to DIN), node_a_ns (DIN trip to node A at VTGT) and
driver_ns (node A at VTGT to TOT). On main at 9dfd0a6 it gave 4.57 ns at tt,
5.71 ns at ss_cold (front 2.58, node A 1.24, driver 1.88) and 4.66 ns at
ff_hot, against 5 ns.

Two kinds of run are recorded here. Bench runs are ``signoff sim
signoff/channel.toml delay --corner CORNER`` on a drawn revision. Trial runs
were made on the extracted netlist that signoff wrote for a bench run (of
9dfd0a6 unless another revision is named), with driver devices edited by hand in that netlist (the
wiring of the old drawing stays, and a removed net's wiring is tied to a
supply). They run the bench's own procedures with the code fixed at 13, the
bench's balance code at ss_cold, and also time S2, S3 and S4. A trial figure
is an estimate for a drawing that did not exist yet. The scripts of the trial
runs were scratch files and are not kept.

Where the tables give an offset, it is the DIN current at which TOT flips in
DC (operating points stepped by bisection to about 2 nA) less the bench's trip
current, at which node A sits at VTGT. A negative offset means that TOT flips
before node A reaches VTGT, so the real threshold is lower than the one that
the search and the trim bench report, and the delay bench credits the
difference as speed.

Timing of the drawn driver on 9dfd0a6
-------------------------------------

In the ss_cold transient node A crosses VTGT at 206.3 ns. S2 reaches VDD/2
0.79 ns later and S3 0.77 ns after that, because the NOR's series PMOS pair
only lifts S3 once S2 has fallen to about 0.3 V, although its DC trip point is
0.76 V. S4 and TOT follow in 0.18 and 0.14 ns. Node A falls at about
0.07 V/ns near VTGT, so the OTA works well inside its linear range and S2
slews with a few microamperes. The DC offset of this driver is -329 nA at
ss_cold (trial run), about 5% of the 6.94 uA trip current.

Attempt 1: S2 rising, inverter instead of the NOR
-------------------------------------------------

The mirrors were swapped so that S2 rises when node A falls, CAL pulled S2 low
through an NMOS, and S3 became an inverter (PMOS 1 um, NMOS 2 um) driving the
output stage directly. Trial run, ss_cold: 6.11 ns (front 2.58, node A 1.25,
driver 2.28). With a low-Vt NMOS in S3: 6.10 ns, driver 2.28. With the tail
doubled as well: 5.85 ns, driver 1.74. The inverter trips near 0.9 V while S2
rises at 0.4 V/ns, and it drives the whole output stage. Dropped
(doc/failures/driver_s2_rising.rst).

Attempt 2: tail current and cross-coupled loads
-----------------------------------------------

Doubling the tail to 32 uA with the device at L 4 um (W 64 um) gave 5.63 ns
at ss_cold (front 2.73, node A 1.38, driver 1.52) in a trial run. The driver
was 0.36 ns faster, but the wider tail device coupled the swing of DT into
IBIAS, which moved PM0's current and took most of the gain back (see
doc/failures/driver_tail_ibias_kick.rst). Cross-coupled PMOS pairs across the
diode loads (0.5 and 0.75 of the diode's width) gave 6.96 and 6.71 ns, driver
3.17 and 2.92 ns, because the side that is off at rest is held near VDD and
recovers slowly (see doc/failures/driver_cross_coupled_load.rst). Dropped.

Attempt 3: output mirrors 6:1 of single wide fingers
----------------------------------------------------

MD4 as one finger of 6 um and MDN1 as one of 3 um (6:1 in both paths), and
the tail as W 16 um, L 1 um (16 uA, a quarter of the overlap on IBIAS). Trial
run, ss_cold: 4.32 ns (front 2.45, node A 1.15, driver 0.72). This was drawn
and passed LVS (b71a8e8), but S2 crossed VDD/2 0.20 ns before node A reached
VTGT, and TOT flipped more than 0.4 uA early in DC. The speed came from the
offset (doc/failures/driver_mirror_offset.rst). Not run in the bench, and
replaced.

Attempt 4: unit-matched mirrors, 32 uA tail, CAL at S2
------------------------------------------------------

Each output mirror device is a copy of its diode's finger: MD4 six PMOS of
1 um, MDN1 seven NMOS of 0.5 um (the seventh moves the flip to node A's trip
at ss_cold), so the ratios are 6:1 and 7:1. The tail is W 32 um, L 1 um
(32 uA at ss_cold). CAL no longer enters a NOR: MD9 pulls DN low, which turns
MDN1 off, and MD7 pulls S2 high through CALB from the new inverter
MD14/MD15. S3 is then a plain inverter (MD6 3 um, MD8 0.84 um).

Trial runs, ss_cold, on the old wiring:

============================== ======== ====== ====== ====== =========
Change                         delay_ns front  node A driver offset nA
============================== ======== ====== ====== ====== =========
6:6 unit mirrors, 16 uA L 1    5.36     2.44   1.16   1.76   +204
7:6, 16 uA L 1                 5.23     2.45   1.16   1.63   +45
7:6, 32 uA L 1                 5.05     2.48   1.19   1.37   +79
7:6, 32 uA L 1, CAL at S2      4.90     2.48   1.19   1.23   +61
as above, 48 uA L 1            4.89     2.51   1.24   1.15   +79
============================== ======== ====== ====== ====== =========

Drawn on 0371ec6 (``signoff run signoff/disc.toml``: DRC, LVS, extraction
and mirror_ratio passed, 9399 um²). Bench runs, extracted disc and DAC array:

======= ======== ====== ====== ====== ==== =========
Corner  delay_ns front  node A driver code offset nA
======= ======== ====== ====== ====== ==== =========
ss_cold 5.07     2.49   1.19   1.39   13
tt      4.25     2.44   1.14   0.67   17   -320
ff_hot  3.99     2.90   1.09   0.002  20   -1397
======= ======== ====== ====== ====== ==== =========

The drawing costs 0.17 ns at ss_cold against the trial run: the thirteen
mirror fingers each drop to the middle channel, and S2 carries 15.7 fF of
wiring against 7.1 fF before, DA 10.0 fF against 5.1 fF. The offsets at tt and
ff_hot come from trial runs of the same extracted netlist at those corners.

A DC search on the extracted netlist of the base drawing (9dfd0a6) at the
same corners gives offsets of -329 nA at ss_cold, -501 nA at tt and -525 nA
at ff_hot, so this attempt flips TOT nearer node A's trip at tt and much
earlier at ff_hot. Its ff_hot delay mostly reflects that offset. With the
seventh MDN1 finger removed (trial runs on the same netlist), the offset is
+235 nA at ss_cold and -717 nA at ff_hot. The spread comes from the OTA's low
DC gain, set by the output resistance of L 0.15 um mirrors: where S2's
balance level sits against the next inverter's trip point changes with the
corner, and a few millivolts at node A are a large current through the rest
clamp's low conductance near VTGT.

Attempt 5: mirrors at L 0.3 um
------------------------------

All driver mirror devices (MD2 to MD5, MDN0, MDN1) are drawn at L 0.3 um with
their widths unchanged, which raises the OTA's output resistance. In trial
runs on the netlist of attempt 4 with L changed, the offset is -144 nA at
ss_cold and -622 nA at ff_hot, both nearer the base drawing's, and the ss_cold
delay 5.18 ns.

Drawn on 7f06323 (``signoff run signoff/disc.toml``: DRC, LVS, extraction and
mirror_ratio passed, 9449.5 um²). Bench runs, extracted disc and DAC array:

======= ======== ====== ====== ====== ==== =========
Corner  delay_ns front  node A driver code offset nA
======= ======== ====== ====== ====== ==== =========
ss_cold 5.17     2.48   1.19   1.50   13
tt      4.55     2.44   1.14   0.96   17   -314
ff_hot  4.65     2.90   1.09   0.67   20
======= ======== ====== ====== ====== ==== =========

The tt offset is a trial run on the netlist that the tt bench run extracted.
``signoff sim signoff/channel.toml channel --corner tt`` on 7f06323 gave
2.47 mW, one pulse at 1 PE, none at 0.3 PE, 122 calibration cycles, ERR low
and no pulse after DONE. ``signoff sim signoff/channel.toml trim --corner
ss_cold --samples 4`` gave 0.528 PE without mismatch and 0.521 to 0.540 PE
over the four seeds, two outside the 5% window, against 0.497 PE for 9dfd0a6
(``--samples 0``): the short tail had moved the trimmed threshold
(doc/failures/driver_tail_ibias_kick.rst). Not kept.

Attempt 6: the old tail with the L 0.3 mirrors
----------------------------------------------

MDT back at W 32 um, L 4 um (16 uA) with the mirrors of attempt 5 (b499b8d,
drawn, ``signoff run signoff/disc.toml`` passed). Bench run at ss_cold: 6.12 ns
(front 2.58, node A 1.26, driver 2.28), slower than 9dfd0a6, because the
longer mirrors slow DA, DV and DN at half the tail current. Not kept; the tt
and ff_hot runs and the trim run were stopped.

Attempt 7: CAL at S2 alone
--------------------------

The mirrors and the tail are those of 9dfd0a6, and only the CAL gating of
attempt 4 is kept: MD9 pulls DN low and MD7 pulls S2 high through CALB from
MD14/MD15 while CAL is high, so S3 is an inverter with one PMOS of 3 um
(8c8f656, ``signoff run signoff/disc.toml``: DRC, LVS, extraction and
mirror_ratio passed, 8985.4 um², S2 wiring 8.7 fF). Bench runs, extracted
disc and DAC array:

======= ======== ====== ====== ====== ==== =========
Corner  delay_ns front  node A driver code offset nA
======= ======== ====== ====== ====== ==== =========
ss_cold 5.60     2.58   1.24   1.78   13   -353
tt      4.50     2.46   1.13   0.91   17
ff_hot  4.60     2.89   1.07   0.64   20
======= ======== ====== ====== ====== ==== =========

``signoff sim signoff/channel.toml channel --corner tt`` on 8c8f656 gave
2.37 mW, one pulse at 1 PE, none at 0.3 PE, 122 calibration cycles, ERR low
and no pulse after DONE.

``signoff sim signoff/channel.toml trim --corner ss_cold --samples 4`` on
8c8f656 gave 0.507 PE for seed 2 and 0.499 PE for seed 3, against 0.539 PE
for seed 2 on 7f06323, so the threshold is back where 9dfd0a6 trims it. The
trip sweep of seed 1 (CAL low, DIN current stepped across the trip in one
``dc`` run) got no answer from ngspice within the 600 s time-out, and that
seed gave no figure. Whether 9dfd0a6 does the same at seed 1 has not been run.
The trip sweep of seed 4 had run for 6 minutes without an answer when the
run was stopped, so two of four seeds gave no figure.

Attempt 8: the driver's inverter live during calibration
--------------------------------------------------------

Once the search decides through the driver (doc/failures/driver_offset_mismatch.rst),
calcmp needs the driver's output while CAL is high. The NOR of S2 and CAL
became a plain inverter (MD6 one PMOS of 3 um, MD8 0.84 um) driving TRIP,
and CAL holds TOT low one stage later, through a NAND of TRIP and CALB at S4
(series NMOS of 2 um, CALB from MD14/MD15). calcmp reads TRIP through one
minimum inverter. Drawn on 9d8c5ce (``signoff run signoff/disc.toml``: DRC,
LVS, extraction and mirror_ratio passed, 9129.5 um²). Bench runs with the
threshold taken where TOT rises (the bench no longer sets its fraction from
node A's trip), extracted disc and DAC array:

======= ======== ====== ====== ====== ==== ==========
Corner  delay_ns front  node A driver code revision
======= ======== ====== ====== ====== ==== ==========
ss_cold 5.55     2.55   1.27   1.73   14   9d8c5ce
tt      4.57     2.45   1.25   0.88   18   477deb7
ff_hot  4.69     2.83   1.27   0.60   22   9d8c5ce
======= ======== ====== ====== ====== ==== ==========

The single PMOS lifts TRIP sooner than the series pair lifted S3, which pays
for the NAND at S4 and for calcmp's inverter. Kept. The row is still missed at
ss_cold, where the front end alone takes 2.55 ns.

Summary
-------

The row is still missed at ss_cold. The drawn driver of attempt 8 gives
5.55 ns there with the threshold taken where TOT rises, and it is the one in
the design. Attempt 7 (5.60 ns, 8c8f656) was set aside because the trim
bench's old dc trip sweep hung on its seeds; that sweep has since been
replaced by ramps (doc/failures/trim_sweep_hang.rst). Faster drivers were found (5.07 ns in
attempt 4, 5.17 ns in attempt 5), but their speed came partly from TOT
flipping before node A reached VTGT, or from a tail that moved the threshold
that the trim bench reports.

Two findings bound what the driver alone can do. Node A falls at only about
0.07 V/ns through VTGT at 1 PE, set by the DIN current's slope and node A's
capacitance, so the OTA sees a few millivolts when it must act, and its
output current is small. The front share (2.5 to 2.9 ns) and the node A share
(1.1 to 1.25 ns) together already take 3.7 to 4 ns of the 5 ns. The
driver's DC offset against node A's trip, 5 to 7% of the trip current on
9dfd0a6, no longer moves the threshold once the search decides through the
driver, but its random part still bounds how far node A's rest may come
towards VTGT (doc/failures/driver_offset_mismatch.rst).
