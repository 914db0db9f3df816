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
                        (calcmp's source and the shift of the trip, about 1.1 LSB
                        in all where half an LSB was planned)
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
====================== ====================================================================

The bench also prints the parameters in readable units.

Agreement
---------

Each corner was run with ``signoff sim signoff/channel.toml model --corner
CORNER -j 2`` on revision ffd8bd5, with the discriminator and the DAC array
extracted (capacitance only) and the other blocks as schematics, without
mismatch. Thresholds are DC currents into DIN.

======= ========== ========== ======= ======= ====== ======== =======
Corner  Transistor Model      Error   Balance Code   LSB      DNL
        (uA)       (uA)       (%)     (both)  (both) (nA)     (LSB)
======= ========== ========== ======= ======= ====== ======== =======
tt      7.414      7.432      0.23    43      18     293.0    0.039
ss_cold 6.611      6.609      0.03    39      14     264.2    0.029
ff_hot  8.187      8.194      0.08    47      22     329.2    0.016
======= ========== ========== ======= ======= ====== ======== =======

The parameters of the same runs:

================ ========== ========== ==========
Parameter        tt         ss_cold    ff_hot
================ ========== ========== ==========
``i_rest``       42.89 LSB  38.35 LSB  46.54 LSB
``i_cal``        1.06 LSB   1.10 LSB   1.05 LSB
``mirror``       0.982      0.974      0.985
``gain``         12.27 mA/V 12.27 mA/V 13.42 mA/V
``tau_front``    2.37 ns    2.86 ns    2.64 ns
``tau_coupling`` 0.303 us   0.224 us   0.290 us
``tau_node_a``   2.15 ns    3.41 ns    1.78 ns
``tau_driver``   0.055 ns   0.073 ns   0.049 ns
================ ========== ========== ==========

At TOT's trip the current at node A other than PM1 and the cascode is 6.7 LSB
at tt, 5.5 LSB at ss_cold and 7.7 LSB at ff_hot (code 32), far above the
0.02 LSB planned for the rest clamp's leakage at VTGT. It is part of
``i_rest`` and so does not move the agreement, but it makes the rest current
depend on node A's trip voltage.

With the planted fault of the seven-unit MSB cell applied to a copy of
revision 547377b (the same bench with node A's lag taken from a step into
DIN), the model bench at tt gave a table DNL of 0.957 LSB, which
fails model_dac_dnl, and 0.24% on model_agreement.

The records that are too long for CI (TOT width against PE in fine steps,
calibration yield over many seeds) are not built on the model yet.
