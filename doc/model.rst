Channel model
=============

model/channel.va is a Verilog-A model of one channel, from the pin voltages
and the code to TOT and CMP. It is continuous in time and uses none of
``cross``, ``timer``, ``transition``, ``idtmod`` or ``absdelay``, because
OpenVAF compiles them but gives wrong results. ``make model`` compiles it with
OpenVAF to build/model/channel.osdi, which ngspice loads with ``osdi`` (or
``pre_osdi`` in a start-up file). An instance takes the prefix N and its
parameters come on a ``.model`` line of type ``channel_model``.

Every parameter is taken by the model bench (benches/model.tcl) from block
simulations of the transistors at the same corner, and the bench compares the
model's threshold with the transistors' on the row model_agreement.

Equations
---------

The code and CAL inputs are smooth steps about ``vth``:

.. math::

   b_k = \tfrac12\left(1 + \tanh\frac{V(\mathrm{CODE}k) - v_{th}}{v_{soft}}\right),
   \qquad c = \tfrac12\left(1 + \tanh\frac{V(\mathrm{CAL}) - v_{th}}{v_{soft}}\right)

The DAC current is the 64-entry table interpolated between codes by the six
bit levels, so it equals ``dac``\ *n* at code *n* and a fault in the array
moves the model. It is never code times LSB.

The front end is a transconductance with one pole and the high-pass of C_C
and the MOUT servo, referred to DIN:

.. math::

   \tau_f \dot F + F = g\,(V(\mathrm{INN}) - V(\mathrm{INP})), \qquad
   \tau_c \dot C + C = F, \qquad
   i_{DIN} = F - C + i_{din}

Node A carries the current of PM1 less the sink, and settles with one time
constant:

.. math::

   I_A = i_{rest} - \mathrm{DAC}(b) + c\,i_{cal} - m\,i_{DIN}, \qquad
   \tau_A \dot A + A = I_A

CMP is a smooth high-gain stage on node A, high while the current at node A
is above the trip (:math:`I_A > 0`). The driver is a first-order lag on a
tanh, and TOT is held low while CAL is high:

.. math::

   \mathrm{CMP} = V_{DD}\,\tfrac12\left(1 + \tanh\frac{A}{i_{soft}}\right), \qquad
   \tau_d \dot D + D = \tfrac12\left(1 - \tanh\frac{A}{i_{soft}}\right), \qquad
   \mathrm{TOT} = V_{DD}\,D\,(1 - c)

The states are kept in LSB of current inside the model. CMP and TOT are
voltage outputs referred to VSS. The inputs draw no current.

Ports
-----

======= ========= ===================================================
Port    Direction Function
======= ========= ===================================================
INP     input     pin, through the 1 kohm series resistor
INN     input     reference input
CODE0-5 input     DAC code, high above ``vth``
CAL     input     calibration, high above ``vth``
TOT     output    time over threshold, low while CAL is high
CMP     output    high while node A is above the trip
VDD     supply    output high level
VSS     supply    reference of every voltage
======= ========= ===================================================

Parameters
----------

The bench holds node A with a voltage source 15 and 5 mV below the trip and
extrapolates each current to the trip, because the driver is metastable with
node A exactly there. The trips themselves are the voltages of node A where
TOT rises (CAL low) and where CMP falls (CAL high, balance code) on slow ramps
of DIN current with node A free. calcmp's filter delays CMP, so its trip is
taken on two ramps of different slopes and extrapolated to zero slope. CMP's
trip lies about 2 mV above TOT's, because calcmp and the driver's output stage
switch at different levels of TRIP.

================ ====== ==================================================================
Parameter        Unit   Source in the model bench
================ ====== ==================================================================
``dac0``-63      A      code sweep with CAL low at TOT's trip: the cascode's current at
                        node A less I_0 at code 0
``lsb``          A      end-point LSB of that table
``i_rest``       A      current at node A with no DIN current, plus the table's entry,
                        mean over the 64 codes (PM1 less I_0, less the rest clamp's
                        current at the trip)
``i_cal``        A      the same with CAL high at CMP's trip, less ``i_rest``
                        (calcmp's half-LSB source and the shift of the trip)
``mirror``       1      fall of node A's current over 2 to 10 uA into DIN, 10 mV below
                        TOT's trip
``gain``         A/V    peak of PM0's current step over the INP step, for a 1 mV step
                        at the termination
``tau_front``    s      10 to 90% rise of that current step over ln 9
``tau_coupling`` s      time from its peak to 1/e of it
``tau_node_a``   s      delay of TOT for a step of current out of node A to 1.5
                        times the threshold, less the driver's part, over
                        ln(1.5 / (1.5 - ``mirror``))
``tau_driver``   s      10 to 90% rise of TOT in that step over ln 9
``i_din``        A      DC current into DIN from a bench, 0 in use
``i_soft``       A      width of the tanh stages, set to 0.001 LSB
``vth``          V      VDD/2
``v_soft``       V      width of the input steps, 20 mV
================ ====== ==================================================================

A bench that drives the model alone may keep the defaults, which give a
280 nA LSB with an ideal table and a balance near code 45.

Model bench
-----------

The bench runs once for each corner and lists every block in ``cell``. It
finds the transistors' threshold as the trim bench does, that is the
search's rule by ``bench::rule_sweep`` and then the first rise of TOT on a
slow ramp of DIN current by ``bench::trip_sweep``. It then takes the
parameters above, writes them to model_parameters.spice in its run folder,
and runs the model in ngspice. On the model it applies the same search rule
over CMP with CAL high, and finds the DIN current at which TOT rises at the
model's code from operating points, because the DIN current enters the model
as a parameter. Any failed simulation or parse stops the bench with an error.

====================== ====================================================================
Figure                 Meaning
====================== ====================================================================
threshold_error_pct    100 x \|model threshold / transistor threshold - 1\|, row
                       model_agreement (at most 3%)
model_dac_dnl_lsb      largest DNL of the table, own row model_dac_dnl (at most 0.5 LSB)
model_threshold_ua     model's threshold, as DC current into DIN
threshold_ua           transistors' threshold, as DC current into DIN
balance, code          transistors' balance and searched code
model_balance,         the model's
model_code
node_a_leak_lsb        current at node A other than PM1 and the cascode, at TOT's trip
                       (the rest clamp), code 32
trip_tot_mv,           node A above VTGT where TOT rises and CMP falls
trip_cmp_mv
cal_source_lsb         current that CAL adds at node A held at CMP's trip, mean over
                       the codes, in the table's LSB (calcmp's source), own row
                       cal_source (0.4 to 0.6 LSB)
====================== ====================================================================

The bench also prints the parameters in readable units.

Agreement
---------

The figures below are the model bench's in the whole CI run of revision
301c02d, with the discriminator and the DAC array extracted (capacitance only)
and the other blocks as schematics, without mismatch. Thresholds are DC
currents into DIN.

======= ========== ========== ======= ======= ====== ======== =======
Corner  Transistor Model      Error   Balance Code   LSB      DNL
        (uA)       (uA)       (%)     (both)  (both) (nA)     (LSB)
======= ========== ========== ======= ======= ====== ======== =======
tt      7.070      7.081      0.15    43      18     281.5    0.038
ss_cold 6.593      6.592      0.02    38      13     253.8    0.033
ff_hot  8.050      8.058      0.10    46      21     316.5    0.016
======= ========== ========== ======= ======= ====== ======== =======

The parameters of the same runs:

================ ========== ========== ==========
Parameter        tt         ss_cold    ff_hot
================ ========== ========== ==========
``i_rest``       42.68 LSB  38.33 LSB  46.05 LSB
``i_cal``        0.54 LSB   0.51 LSB   0.56 LSB
``mirror``       0.982      0.975      0.983
``gain``         12.41 mA/V 12.25 mA/V 13.50 mA/V
``tau_front``    2.52 ns    2.96 ns    2.78 ns
``tau_coupling`` 0.304 us   0.235 us   0.298 us
``tau_node_a``   1.93 ns    2.98 ns    1.62 ns
``tau_driver``   0.054 ns   0.073 ns   0.048 ns
================ ========== ========== ==========

calcmp's source alone (``cal_source_lsb``) is 0.52, 0.46 and 0.54 LSB at tt,
ss_cold and ff_hot. At TOT's trip the current at node A other than PM1 and
the cascode is 7.0 LSB at tt, 5.7 LSB at ss_cold and 8.2 LSB at ff_hot (code
32), far above the 0.02 LSB planned for the rest clamp's leakage at VTGT. It
is part of ``i_rest`` and so does not move the agreement, but it makes the
rest current depend on node A's trip voltage.

With the planted fault of the seven-unit MSB cell applied to a copy of
revision 547377b (the same bench with node A's lag taken from a step into
DIN), the model bench at tt gave a table DNL of 0.957 LSB, which
fails model_dac_dnl, and 0.24% on model_agreement.

Long records
------------

``make records`` (or ``records-tot``, ``records-offset``, ``records-yield``)
runs these outside CI and outside ``all``. It first runs the model bench at tt
and ss_cold into build/records/model, and the record benches
(benches/records/records.toml, a configuration that includes
signoff/channel.toml and that CI does not run) read the model_parameters.spice
written there. Every figure below comes from the model with that parameter set,
except where a column says transistors. They were made by one ``make -j2
records`` from a clean build of revision f79ed9a, with the discriminator and
DAC array extracted (capacitance only) and the other blocks as schematics.
The model bench in that run gave 0.0279% and 0.0388 LSB at tt, the same
threshold_error_pct and model_dac_dnl_lsb as the CI run of 90f0041, because
model/channel.va is unchanged.

TOT width against PE
~~~~~~~~~~~~~~~~~~~~

Bench tot_curve, tt. The model runs 200 sizes from 1 to 4000 PE, evenly
spaced in log PE, on 0.01 ns steps; the transistors run 12 of them with the
tot bench's deck and analysis. Both use the search's code (18 for both).
The curve is build/records/tot_curve.csv with the columns ``pe``,
``model_tot_ns`` and ``transistor_tot_ns`` (empty where the transistors were
not run).

========= =========== ================
PE        Model (ns)  Transistors (ns)
========= =========== ================
1         10.16       12.07
2.117     16.63       29.24
4.484     22.00       44.22
9.494     26.87       52.77
20.10     31.25       66.32
42.57     34.97       110.81
93.97     37.99       184.93
199.0     39.95       213.85
421.3     41.24       232.87
892.1     42.07       252.63
1889      42.65       272.49
4000      43.10       275.65
========= =========== ================

The model gives one pulse at every size and widths that rise over all 200
points. It disagrees with the transistors: 16% short at 1 PE and up to 84%
short at 4000 PE. The model's front end, mirror and node A are linear, so its
width grows only with the log of the pulse height, while the transistors'
width grows to 276 ns. The model is not to be used for TOT widths above
1 PE until it has the transistors' large-signal behaviour.

Threshold against OFS
~~~~~~~~~~~~~~~~~~~~~

Bench offset, tt. For each OFS from 0 to 63 the search logic (rtl/search.sv
under Icarus through d_cosim) runs around the model with calcmp's filter, as
the search_model bench does but with the tt parameter set. The threshold at
the reached code is the DC current into DIN at which TOT rises, over the
model's own peak DIN current for 1 PE (13.74 uA, the transistors' trim bench
gives 13.98 uA). build/records/offset.csv holds every OFS.

===== ===== === ==============
OFS   Code  ERR Threshold (PE)
===== ===== === ==============
0     43    0   TOT high at rest
1     42    0   0.0135
10    33    0   0.2083
20    23    0   0.4259
24    19    0   0.5125
25    18    0   0.5348
26    17    0   0.5557
30    13    0   0.6427
40    3     0   0.8599
43    0     0   0.9252
44-63 0     1   0.9252
===== ===== === ==============

The step is about 0.0217 PE a code. At every OFS the logic reached DONE at
clock 122 and the code and ERR that the search's rule gives on the model's
operating points (balance 43), so the rule alone is faithful at tt. At OFS 0
the code is the balance, and with CAL low the rest current is below the
DAC's, so TOT is high without input. The transistors' threshold at OFS 25 is
0.526 PE (trim bench, CI run of 90f0041).

Calibration yield
~~~~~~~~~~~~~~~~~

Bench yield, ss_cold, 1000 seeds drawn from Tcl's generator with seed 1. Each
seed runs the search's rule on the model's operating points (the logic agrees
with it at every OFS above) and finds TOT's threshold at the reached code. The
threshold is read in PE as the trim bench reads it, over the peak DIN current
for 1 PE without mismatch (12.94 uA from the model, 13.02 uA in the trim
bench). The spreads come from the CI run of 90f0041 at ss_cold, 40 samples:

======================== ============================== ==========================
Model parameter          Drawn from                      Sigma
======================== ============================== ==========================
``i_rest``               threshold_untrimmed_spread      0.2504 of the untrimmed
                                                          threshold, 6.07 LSB
``mirror``               pm_ratio_sigma over its mean    0.013049 / 0.98884
``dac0``-63 scale        dac bench lsb_ua                0.002263 / 0.26533 uA
``dac0``-63 errors       dac bench dnl_max_lsb mean      0.0118 LSB a unit, so the
                         (0.0750 LSB)                    mean worst DNL is 0.0751
front-end gain           front_end_gain_spread           0.04062
======================== ============================== ==========================

The DAC errors are drawn for the three binary cells (1, 2 and 4 units) and
the seven thermometer cells of 8 units. The driver's offset (13.1% of the
threshold in the trim bench) is not drawn on its own: the search decides
through the driver, so it moves CMP's trip with TOT's and is already part of
the untrimmed spread.

================================================ ====================
Figure                                           Value
================================================ ====================
Seeds within 5% of 0.5 PE with ERR low           966 of 1000 (96.6%)
The same, threshold over the seed's own gain      703 of 1000
Seeds with ERR high                              10 (balance 19 to 24)
Threshold mean, sigma                            0.5040, 0.0118 PE
Range                                            0.380 to 0.537 PE
Worst seeds                                      437 (0.380 PE, ERR),
                                                 453 (0.423, ERR),
                                                 129 (0.438, ERR),
                                                 399 (0.451, ERR),
                                                 72 (0.537, code 20)
================================================ ====================

The record fails the specification's 39 of 40 (97.5%), as the transistors do
(37 of 40). Of the 34 failing seeds, 10 have a balance below OFS 25 and 24
lie above 0.525 PE, because the mean sits 0.8% high and the rounding to the
code below the balance adds up to one LSB (3.8%). See
doc/failures/calibration_yield_model.rst.

Speed
~~~~~

In the same tot_curve run, the 12 transistor sizes took 274.5 s of ngspice
transient and the model 0.52 s on the same sizes and analysis (0.1 ns step,
2 ns largest step), a ratio of 526. The model's 200 sizes on 0.01 ns steps
took 212 s. On the same 12 sizes the 2 ns and 0.01 ns steps differ by 0.085 ns
at most in the model's width. Times are wall-clock on a shared machine.
