Search logic verification
=========================

The search (rtl/search.sv, module ``search``) is judged by the command bench
``logic`` in signoff/channel.toml, which runs ``tclsh tests/logic/run.tcl``
and prints three figures:

======================= ==================================== ================
Figure                  Source                               Row
======================= ==================================== ================
``failures``            search around the channel model      logic_failures
``checks``              search around the channel model      logic_checks
``unknown_after_reset`` Icarus reset test, search_reset_tb   logic_reset
======================= ==================================== ================

The bench has no corners. Icarus runs the logic, and the channel model around
it takes fixed parameters, so the three rows are judged at tt only.

The Icarus bench tests/logic/search_tb.sv stays a unit test. ``make
logictest`` runs it with the reset test (``tclsh tests/logic/run.tcl unit``)
and fails on any failed check or unknown output. search_tb runs 768
calibrations (balances 0 to 63, each exact and 0.4 LSB either side, at OFS 25,
0, 40 and 63) against a behavioural node A that answers 640 ns after a code
change, and three resets in the middle of a search. At d6cf1e0 ``make
logictest`` gave 0 failures in 8451 checks and 0 unknown outputs.

Bench around the channel model
------------------------------

benches/search_model.tcl writes one ngspice deck for each case and runs it in
batch. Each deck contains:

- the search in ``d_cosim`` (Icarus) through the wrapper spice/search.sp,
  with its sky130_fd_sc_hd__buf_2 output buffers on the models of signoff's
  tt header;
- the Verilog-A channel model (model/channel.va, compiled by ``make model``
  to build/model/channel.osdi), driven by CODE[5:0] and CAL, with its inputs
  at rest and 50 fF on TOT;
- calcmp's filter, 300 kohm and 0.8 pF, between the model's CMP and the
  search's CMP input;
- a 20 MHz clock and RSTN through 50 ohm with 0.2 ns edges, RSTN released at
  200 ns, and each OFS pin tied through 1 kohm.

The bench compiles rtl/search.sv into its own run folder for ``d_cosim``, so a
patched copy of the project runs the patched logic. A run stops at 6.8 us,
132 clock periods after RSTN rises. Any ngspice error, or a time reversal
reported by the co-simulation, stops the bench with no figure.

Model parameters:

=================== ============================= =================================
Parameter           Value                         Note
=================== ============================= =================================
``lsb``             280 nA
``i_rest``          balance x ``lsb``             balance in codes, set per case
``i_cal``           140 nA                        calcmp's half LSB
``dac0``..``dac63`` code x ``lsb``                ideal table
``tau_node_a``      40 ns
``vth``             VDD/2                         code and CAL input threshold
=================== ============================= =================================

The model's CMP is node A's sign with no filter. calcmp's filter is placed in
the bench, so that CMP reaches the search about 0.17 us after node A crosses,
as in the channel. Node A's 40 ns and the filter's 240 ns make up the
channel's settling of about 0.3 us, and a search that decides too early reads
a stale CMP. The slowest case is the MSB trial at balance 31.49, where node A
swings from about +32 LSB to -0.01 LSB. There the model's CMP fell 323 ns
after CODE5 rose and the filtered CMP 493 ns after it, while the search
samples CMP 700 ns after the trial (the deck search_31p49_25.sp of the run
below, rerun with CMP saved). Giving the whole 0.3 us to ``tau_node_a``
instead misrounds the correct search (doc/failures/logic_node_a_single_pole.rst).

Checks
------

Each case makes three checks, read from the run's waveforms:

============ =====================================================================
Check        Passes when
============ =====================================================================
DONE         DONE rises by clock 122, counting the first clock edge after RSTN
             rises as clock 1 (the datasheet's figure; the limit is 128)
Code         CODE at the end of the run equals max(0, B - OFS), where B is the
             balance rounded to the nearest code and capped at 63
ERR          ERR at the end of the run is high exactly when B < OFS or B = 63
============ =====================================================================

Cases
-----

The balances cover both ends of the code range and pairs 0.01 LSB either side
of a rounding point. The pairs at 31.5 sit on the MSB decision, 0.49 and 0.51
on the LSB alone, and 62.49 and 62.51 on the change of ERR at code 63. The
offsets include 0, the nominal 25, 63, and offsets above the balance.

========= ===== ============= ============
Balance   OFS   Expected CODE Expected ERR
========= ===== ============= ============
0.3       0     0             0
0.49      0     0             0
0.51      0     1             0
10.51     5     6             0
20.49     21    0             1
20.51     21    0             0
20.49     25    0             1
31.49     25    6             0
31.51     25    7             0
41.49     40    1             0
41.51     40    2             0
47.49     63    0             1
52.49     0     52            0
62.49     25    37            0
62.51     25    38            1
62.7      63    0             1
========= ===== ============= ============

Results
-------

From ``signoff sim signoff/channel.toml logic --out build/sim/logic-logic -j
1`` at revision d6cf1e0, with the channel model of revision d4698b2 (85 s on
one core):

======================= ======= ========== ========
Figure                  Value   Limit      Status
======================= ======= ========== ========
``failures``            0       0          met
``checks``              48      at least 1 met
``unknown_after_reset`` 0       0          met
======================= ======= ========== ========

Every case raised DONE at clock 122 and gave the expected code and ERR.

Planted fault
-------------

tests/faults/search_wait.patch leaves out the compare on the bit timer, so the
search tries a bit on every clock and decides it on a CMP that the
synchroniser still holds from before the trial. The ``[[fault]]`` entry
``search_wait`` rebuilds with ``make logic`` and must fail logic_failures.

In a copy of the project at d6cf1e0 with the patch applied and ``make logic``
run, the same command gave 20 failures in 48 checks (92 s). DONE rose at
clock 17 in every case, 13 of the 16 codes and 7 of the ERR levels were
wrong, and the cases at balances 47.49, 62.51 and 62.7 passed by chance. The reset test in
the same run counted 2 unknown outputs, because the patched search decides
its bits before that bench's node A drives CMP.

The fault was run by hand as above. The sign-off command's own faults check
was not run on this revision.

Not covered
-----------

The bench tests the logic's sequence and rounding through the model. It does
not test how finely the transistors resolve a balance near a rounding point.
The model's parameters are the fixed values above, not those that the model
bench derives from the block runs.
