Search logic layout
===================

The search logic (rtl/search.sv, module ``search``) is synthesised, placed
and routed in the sky130hd standard cells by the OpenROAD flow scripts
installed under ``$FLOW_HOME``, which are used as installed. flow/run.tcl
calls the flow's own make targets synth, floorplan, place, cts, route and
finish with flow/config.mk as the design configuration, and points the flow's
work folder at build/flow/, which it empties first. It then reads the flow's
reports and prints six figures. The script is the command bench ``flow`` in
signoff/channel.toml::

    signoff sim signoff/channel.toml flow --out build/sim/flow-flow -j 2

The flow runs with two threads and takes about 1.5 minutes. Detailed
routing and global routing with its repair take about half of that.

.. image:: search_layout.png

The picture is drawn from the flow's GDS by the same script as the other
layout pictures::

    $PYTHON_EXE layout/png.py build/flow/results/sky130hd/search/base/6_final.gds doc/search_layout.png 600

Floorplan
---------

The core is placed at 35% utilisation with an aspect ratio of 1 and a margin
of 2 um, which gives a die of 63.4 um by 63.4 um. The flow's I/O placer puts
the 19 pins on metal2 and metal3 at the edges, and the platform's power grid
(metal1 rails, metal4 and metal5 stripes) is used unchanged.

The block holds 24 registers, 23 with asynchronous reset and one with
asynchronous set (``pre``). Yosys reads the SystemVerilog with its built-in
slang front end.

Constraints
-----------

flow/search.sdc:

========================== ==================================================
Item                       Value
========================== ==================================================
Clock ``clk``              50 ns (20 MHz)
Clock uncertainty          0.2 ns setup, 0.05 ns hold
Timing derate              0.95 early, 1.05 late, on cells and nets
Inputs                     10 ns late, 0 ns early, driven by ``buf_2``
Outputs                    10 ns late, 0 ns early, 20 fF load
========================== ==================================================

Port delays count from the mean arrival of the clock at the registers
(``at_mean_arrival`` from the sign-off command's sdc.tcl). Before the clock
tree exists that is the ideal clock edge, so the flow's own timing repair
after clock tree synthesis is skipped (``SKIP_CTS_REPAIR_TIMING``).
flow/post_cts.tcl reads the SDC again once the tree is built, then repairs
setup and hold and legalises the placement.

The flow repairs and reports two corners at once (``CORNERS``):

====== ===============================
Corner Liberty
====== ===============================
slow   sky130_fd_sc_hd__ss_100C_1v60
fast   sky130_fd_sc_hd__ff_n40C_1v95
====== ===============================

Synthesis maps against the platform's typical Liberty. Hold is repaired to a
margin of 0.1 ns. Parasitics at finish come from the flow's OpenRCX run with
the platform's one rule file, so both corners see the same wires.

Figures
-------

flow/corners.tcl runs at the end of the flow's final report, in the same
OpenSTA session with the extracted parasitics, and writes the worst setup and
hold slack of each corner to reports/.../6_corner_slack.rpt. These include the
recovery and removal checks of the reset. The bench reads:

========================= ====================================================
Figure                    Source
========================= ====================================================
``drc_violations``        the detailed router's last violation count in
                          5_2_route.log, which must equal the entries in its
                          report 5_route_drc.rpt
``antenna_violations``    the last antenna check's net count in 5_2_route.log,
                          which must agree with drt_antennas.log (empty when
                          clean)
``setup_slack_slow_ns``,  6_corner_slack.rpt; the lesser of the two corners
``hold_slack_slow_ns``,   must match the flow's own worst slack in
``setup_slack_fast_ns``,  6_report.json within 1 ps, and 6_final.sdc must hold
``hold_slack_fast_ns``    both derates
========================= ====================================================

A missing report, an unread line or a disagreement stops the bench with a
non-zero exit and prints no figure.

Results
-------

From ``signoff sim signoff/channel.toml flow --out build/sim/flow-flow -j 2``
at revision 561e8f6 (87 s for the flow):

======================== ========== ======= ========
Figure                   Value      Limit   Status
======================== ========== ======= ========
Detailed-route DRC       0          0       met
Antenna violations       0          0       met
Setup slack, slow        34.263 ns  >= 0    met
Hold slack, slow         0.565 ns   >= 0    met
Setup slack, fast        38.176 ns  >= 0    met
Hold slack, fast         0.162 ns   >= 0    met
======================== ========== ======= ========

The detailed router reached zero violations in its fourth pass. The finished
block has 527 instances (338 fill, 46 tap, 24 registers, 22 repair buffers and
4 clock tree cells) and 2371 um of signal wire. Setup has a wide margin at
20 MHz, and the fast corner's hold slack is the smallest figure.

The flow's ``make lvs`` and KLayout DRC were not run. The sign-off command
does not time or check this layout, because the channel configuration is of
kind models.
