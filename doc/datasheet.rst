TOT discriminator channel, SKY130
=================================

The channel converts each negative anode pulse of a photomultiplier, 1 to
4000 photoelectrons (PE), into one pulse on TOT. TOT rises when the input
current crosses a threshold of 0.5 PE and stays high while the current
exceeds it, so its width grows with the charge. A 6-bit current DAC sets the
threshold. At start-up a successive-approximation search finds the DAC code at
which node A of the current comparator balances, with the input path held
quiet, and the threshold code is that balance minus an offset set on pins
(25 codes of 0.02 PE).

Operation
---------

A pulse at INP steers the PMOS pair of the transconductor (gm), whose folded
output current rises by i = Gm v. The cascoded PMOS mirror (mirror) multiplies
it by 18 into MOUT, and C_C passes it into DIN of the discriminator (disc).
There it reduces the current of the diode PM0 and of its 1:1 copy PM1, which
sources node A. Node A is sunk by a base current I_0 and the DAC current
through one NMOS cascode. At rest the sink is 25 codes short of the PM1
current, so node A sits high, held by a rest clamp; while the input current
exceeds 25 codes node A falls through VTGT and the driver holds TOT high.

A slow servo holds MOUT at VMID by trimming the DC current into the mirror
input. During reset and the whole search, PRE closes a switch from MOUT to
VMID. While CAL is high the search decides through the driver itself, so
that the balance it finds includes the driver's offset. The calibration
comparator (calcmp) takes the driver's output ahead of the CAL gate (TRIP),
averages it over 240 ns and gives CMP. It also sources half an LSB into node
A, so the search rounds to the nearest code. CAL holds TOT low.

The DAC reference is VREF across R_REF, built of the same res_high_po
segments as the degeneration R_D, so the LSB scales as 1/R_D. The tails of the
pair come from a constant-gm cell on the same segments, so gm R_D holds over
process and temperature to first order, and Gm = 1 / (R_D + 2/gm) scales as
1/R_D too. The threshold in PE still moves across the corners, because the
front-end gain rises less from ss_cold to ff_hot than the LSB does (row
threshold_tracking in the pending list, and crossings.rst). A code holds the
threshold only at the supply and temperature at which the search ran, so the
search must be run again (RSTN low) after either has changed.

Pins
----

======= ========= ==============================================================
Pin     Direction Function
======= ========= ==============================================================
INP     in        signal input, through 1 kohm from the 50 ohm cable termination
INN     in        reference input, through 1 kohm to the input bias
CLK     in        20 MHz clock for the search
RSTN    in        reset, active low; releasing it starts the search
OFS5:0  in        threshold offset in codes (25 for 0.5 PE)
VREF    in        DAC reference voltage, 0.332 V through 1 kohm
VTGT    in        node A target, VDD/2 through 1 kohm
VMID    in        MOUT set point, 0.8 V through 1 kohm
TOT     out       time over threshold, drives a sky130_fd_sc_hd__buf_4 and 50 fF
DONE    out       high once the threshold code is set
ERR     out       balance code below OFS, or balance at 63
VDD     supply    1.62 to 1.98 V
VSS     supply    ground
======= ========= ==============================================================

Conditions
----------

============================== ======== ======== ========
Condition                      Minimum  Typical  Maximum
============================== ======== ======== ========
Supply VDD                     1.62 V   1.8 V    1.98 V
Temperature                    -20 C    27 C     85 C
Clock                                   20 MHz
PMT gain                                3E6
Charge per PE                           0.481 pC
RSTN low after VDD settles     20 us
Input bias (INN, termination)           0.5 V
INP voltage                    VSS               VDD
Time between pulses            20 us
============================== ======== ======== ========

RSTN must stay low for 20 us after VDD has reached its final value, because
the biases take up to 15 us to come within 1% of their final values (startup
bench) and the search starts 0.8 us after RSTN rises. The channel bench
releases RSTN exactly 20 us after the supply ramp ends.

After VDD has been below 1.62 V, RSTN must be taken low again and held low
until 20 us after VDD is back within its range. With PRE low the MOUT servo
restores MOUT only slowly after a supply dip, and until it has the channel can
miss pulses. No bench runs a supply dip.

Search timing
-------------

Two clocks after RSTN rises CAL goes high. The logic waits 16 clocks so the
biases and node A settle, then tries each bit for 16 clocks, MSB first; CMP,
synchronised through two flops, keeps the bit when high. At clock 114 the code
becomes the balance minus OFS, saturating at 0 with ERR, and PRE falls. CAL
stays high for eight more clocks, so TOT stays masked while node A leaves the
balance and the MOUT servo takes over from the preset switch. At clock 122 CAL
falls and DONE rises (limit 128 clocks).

TOT is not masked before CAL rises. During the supply ramp and the reset time
the output gives a few pulses while the biases start (5, 2 and 3 at tt,
ss_cold and ff_hot in the channel bench); TOT is valid from DONE.

Blocks
------

gm
  Low-Vt PMOS pair (W 216 um, L 0.35 um) at 0.83 times the current density of
  the constant-gm cell's diode, with split, cascoded low-Vt tails of 12 times
  ICGM and R_D of three unit segments in parallel (430 ohm) between the sources.
  The drains fold into L = 2 um NMOS sinks degenerated by res_high_po, each a
  12-unit copy of the tail plus a fold current of twice IBIAS. The sinks are
  short so that their source resistors still degenerate them near 200 MHz, and
  an NMOS capacitor on their gate line keeps its filter corner near 200 kHz.
  Gain-boosted NMOS cascode output (L 0.25 um) on the INN side, with a
  matching cascode to VDD on the INP side. Each booster's output carries an
  NMOS capacitor (about 80 fF on the INP side, 60 fF on the output side) that
  puts the booster's loop crossing below the fold node's pole.
  Gm = 1 / (R_D + 2/gm). R_D is less than 2/gm (about 900 ohm at slow
  devices and 85 C), so that the noise of the sinks and tails, referred to INP
  through Gm, stays within the noise row at every supply and temperature.
  NMOS source-follower clamps from VDD hold INP and INN above VSS; the input
  network rests at the bench's input bias (0.5 V).

mirror
  Low-Vt cascoded PMOS mirror 1:18 (input W 2.5 um, L 0.35 um, at about 0.3 V
  overdrive), with short output cascodes so that MOUT carries little drain
  capacitance onto DIN. Its ratio sets the current into DIN at 1 PE to that
  which the DAC's 25 codes are scaled for. The DC sink at MOUT is fixed at 23 times IBIAS; a servo
  trims the current into the mirror input, and a fixed 5 uA source into the
  input centres the trim range. The servo's integrator (4.9 pF) has 80 kohm in
  series, a zero near 400 kHz for the loop in preset. C_C is 15 pF of MIM. The
  PRE switch is about 4 kohm, so that the servo's own offset leaves little
  current in it.

disc
  PM0:PM1 1:1 regular-Vt PMOS (W 28 um, L 1.25 um) at 60 uA, base sink I_0 and
  DIN bias sink from IBIAS, NMOS cascode to node A, low-Vt PMOS rest clamp
  whose replica sits on VTGT and holds node A about 0.12 V above it. The driver
  compares node A with VTGT in a low-Vt NMOS pair with diode loads whose
  currents are mirrored 2:1 onto one node (16 uA tail), so its switching point
  follows VTGT at every corner; then an inverter (TRIP), a NAND with CALB
  that holds TOT low while CAL is high, and a buffer. TRIP stays live during
  calibration and is a port for calcmp.
  Threshold: i_DIN = (balance - code) LSB.

dac_array
  63 unit NMOS sources (W 1 um, L 16 um) each its own instance, grouped into
  binary cells of 1, 2, 4 and seven thermometer cells of 8, one cascode and one
  switch each. I_DAC = code x LSB.

dac_ref
  OTA holding VREF across R_REF (16 segments), low-Vt reference diode, mirrors
  to VBN, VBC and the block biases; constant-gm cell of low-Vt PMOS
  (L 0.35 um, diode W 8 um) on 12 segments for ICGM (17 uA at tt); IBMIR
  (20 uA at tt) comes from the reference like IBGM, so the mirror's fixed sink
  follows the fold current; one start-up detector for both loops. The VBN diode carries half
  of I_REF as 29 unit copies, so LSB = VREF / (58 R_REF).

calcmp
  A minimum inverter on TRIP, then 300 kohm and 0.8 pF, then two inverters to
  CMP. The filter averages the driver's decisions over 240 ns, so noise at
  node A counts only over a band of 0.2 to 1 MHz. TRIP swings from rail to
  rail within a few millivolts at node A, so the inverter's own switching
  point does not move the balance. While CAL is high a PMOS mirror of 29
  fingers to one, all of W 0.5 um and L 4 um, sources IBCAL / 29 into node A,
  half an LSB (0.46 to 0.54 LSB over the three corners in the CI run of
  301c02d, model bench on the schematic of calcmp, row cal_source). That bias is switched off with CAL, and the inverters draw no
  current at rest.

The leaf cells are xschem schematics (xschem/), drawn with the signal from
left to right and each device's size reason beside it. ``make equivalence``
compares their netlists with netgen against an earlier revision
(schematics.rst).

.. figure:: gm_schematic.png

   gm: input clamps, constant-gm tail bias, PMOS pair with R_D, folded sinks
   and the gain-boosted cascode output.

.. figure:: disc_schematic.png

   disc: bias, PM0:PM1 input mirror and DIN sink, rest clamp, driver
   comparing node A with VTGT, TRIP, the CAL gate and the output buffer.

Results
-------

The two tables below are generated by doc/results.py from the whole
``signoff run signoff/channel.toml`` named in their first line. The electrical
table gives the least and the greatest figure over the three corners and the
typical one at tt, with the bench that made it. The corners are tt (1.8 V,
27 C), ss_cold (slow devices, high R and C, 1.62 V, -20 C) and ff_hot (fast
devices, low R and C, 1.98 V, 85 C). Every figure is simulated at transistor
level, the discriminator and the DAC unit array from their extracted layouts
and the other blocks from their schematics. The last row compares the
Verilog-A model's threshold with those transistors' in the same run. The
trimmed threshold without mismatch comes from the trim bench at tt and
ff_hot; at ss_cold the row is judged on 40 seeds.

.. include:: results.rst

These tables are from revision 301c02d, before R_D was reduced to three
segments and the mirror set to 1:18. At 9af31ad the noise bench gives 8.51,
8.03 and 8.56% of the 1 PE peak at tt, ss_cold and ff_hot (CI run), and its
figure lies between 7.55 and 9.28% at the twelve crossings of supply and
temperature with typical, slow and fast devices (crossings.rst). The worst
of them is slow devices at 1.98 V and 85 C.

The delay row is judged at tt, ss_cold and ff_hot. At slow and at fast devices
with 1.62 V and 85 C, which the delay bench does not run, the delay is longer
than at ss_cold (6.27 and 5.71 ns against 5.65 ns at 9af31ad, crossings.rst),
so ss_cold's figure is not the worst case of the specified ranges.

Overload recovery is the least delay after the start of a 4000 PE pulse at
which a 1 PE pulse gives exactly one output pulse (recovery bench, delays of
0.2 to 3 us). INP stays between VSS and VDD at every pulse size; its least
value is at 4000 PE.

The tot bench releases PRE 20 ns into each transient, and its pulse reaches
INP 180 ns later, while DIN is still settling from the preset. Its 1 PE width
is for that case. In use TOT is masked until CAL falls 400 ns after PRE, and
pulses come later still, so on a settled channel the 1 PE width is longer. A
copy of the tot bench with the pulse 3 us after PRE falls gave 14.5, 12.9 and
13.3 ns at 1 PE at tt, ss_cold and ff_hot against the bench's 12.9, 11.8 and
11.7 ns at ddc4de8. At 4000 PE the two agree within 2%.

The cable model is 1200 lumped sections of 0.125 ns and loses 4.96, 4.98 and
4.98 dB at 10, 30 and 100 MHz (cable bench at tt). Sections of 0.5 ns rang
after the reflection from the anode end and overstated the 1 PE peak at INP by
about 12% (doc/failures/cable_section_ringing.rst). In a study of the cable
alone in plain ngspice (not kept), sections of 0.0625 ns moved the peak at INP
by 0.5% against 0.125 ns.

The threshold is where TOT first rises as the current into DIN is ramped
slowly at the trimmed code (trim bench). The driver fires 5 to 7% of the
threshold before node A reaches VTGT. Because the search decides through the
driver, that offset and the driver's random offset are part of the balance
and cancel in the threshold. On so slow a ramp TOT chatters for a few hundred
nanoseconds near the threshold, because the driver has no hysteresis.

Curves
------

The curves below come from the whole ``signoff run`` of revision 301c02d
(the run that doc/results.rst gives), and the model's TOT record from ``make
records-tot`` at the same revision.

doc/plots.py draws them from the benches' run folders (``make datasheet
RUNS=build/signoff/channel`` for a whole run). Every bench simulates the
discriminator and the DAC unit array from their extracted layouts and the
other blocks from their schematics.

.. figure:: tot_width.png

   TOT width against pulse size at tt. The points are the transistors (tot
   bench, one transient for each size from the same operating point at the
   searched code, each pulse 180 ns after PRE falls). The line is the
   channel model's TOT record (``make
   records-tot``, model.rst). The model's front end and node A are linear,
   so its width grows only with the log of the pulse height and falls short
   of the transistors' above a few PE (44 against 286 ns at 4000 PE).

.. figure:: dac_code.png

   DAC current against code at tt, ss_cold and ff_hot, and its DNL and INL
   at tt against the end-point line (dac bench, each code held 500 ns and
   sampled at nine tenths of it). The DAC sinks this current from node A, so
   the threshold at DIN is (balance - code) LSB. Where a run holds mismatch
   seeds and no plain corner, as a whole run does, every seed's current is
   drawn and the DNL and INL show the seeds' range at each code.

.. figure:: delay_walk.png

   Delay and time walk against pulse size at tt, ss_cold and ff_hot. The
   pulses are the tot bench's, and the delay runs from INP crossing the
   threshold to TOT at mid-swing, with the threshold at INP taken from the
   delay bench (its threshold fraction of its 1 PE peak). The squares are the
   delay bench's own 1 PE figures, and plots.py prints how far the tot
   bench's 1 PE pulse lies from them. Walk is the time of TOT's rise after
   that for 4000 PE.

.. figure:: noise.png

   Input-referred noise at tt (noise bench, a .noise estimate). The density
   is the output noise at DIN divided by the mid-band gain from INP to DIN.
   The rising curve is its rms from 10 kHz up to each frequency as a share of
   the 1 PE peak at INP, and it ends at the bench's figure (limit 10%,
   dotted).

.. figure:: calibration.png

   Calibration at tt (channel bench, whole channel with the search logic in
   d_cosim): node A against VTGT, the output of calcmp's filter (TF), the DAC
   code, and CAL and DONE, from RSTN rising. Each bit is tried for 16 clocks,
   MSB first, and the code then drops by OFS (25) to the threshold code. The
   short spikes on the code, some tens of picoseconds long, come from several
   bits changing together.

.. figure:: recovery.png

   Overload recovery at tt (recovery bench): TOT for a 4000 PE pulse alone
   and with a 1 PE pulse at each delay that the bench's bisection tried. The
   bars mark where the bench counts TOT's pulses. The channel has recovered
   when exactly one pulse falls there and none falls there for the 4000 PE
   pulse alone.

Layout
------

The discriminator and the DAC unit array are drawn in Magic by layout/disc.tcl
and layout/dac_array.tcl (see disc_layout.rst and dac_array_layout.rst). Both
pass DRC and LVS in signoff/disc.toml and signoff/dac_array.toml.

.. image:: disc_layout.png

.. image:: dac_array_layout.png

Model, logic and flow
---------------------

The Verilog-A model of the channel and its agreement with the transistors are
described in model.rst, the search's bench around that model in logic.rst,
and the search through the stock OpenROAD flow in flow.rst.

Input clamp
-----------

The termination and INN's resistor return to an input bias of 0.5 V, so INP
and INN rest at 0.5 V. An NMOS source follower from VDD on each input
(W 300 um, L 0.15 um) has its gate held by a diode-connected replica at the
clamp's density at 6 mA, so it takes the cable's current with the pin above
VSS. The figures below are from the frontend bench on the schematic
(``signoff sim signoff/channel.toml frontend --corner tt``, ``ss_cold`` and
``ff_hot``) at the revision that brought the clamp in, with VREF 0.342 V. The
results table above gives the present least INP and clamp current.

========================================= ========== ========== ==========
Figure                                    tt         ss_cold    ff_hot
========================================= ========== ========== ==========
Least INP during 4000 PE, V               0.046      0.030      0.083
Greatest INP during 4000 PE, V            0.499      0.499      0.500
Clamp current at 4000 PE, mA              5.95       5.93       5.98
Clamp current at rest, uA                 0.041      0.004      0.38
1 PE peak at INP, mV                      1.56       1.56       1.54
========================================= ========== ========== ==========
