Driver with a rising S2 was slower
==================================

To let an NMOS rather than the NOR's series PMOS pair take S2's transition,
the driver's output mirrors were swapped so that S2 rises when node A falls,
CAL held S2 low through an NMOS, and an inverter (PMOS 1 um, NMOS 2 um) on S2
drove the output stage. In trial runs on the extracted netlist of 9dfd0a6 at
ss_cold the driver share grew from 1.88 ns to 2.28 ns, with a low-Vt NMOS in
the inverter as well.

Cause: at ss_cold the NMOS threshold is high enough that the inverter's DC trip
point sits at 0.67 to 0.71 V (operating points of single inverters), and with
the whole output stage as its load it only switched once S2 had risen to about
0.9 V. S2 rose no faster than it had fallen, about 0.4 V/ns, because its
current is set by node A's slow approach to VTGT and not by the mirror's
polarity.

Fix: S2 falls as before. A later attempt kept S2's polarity and moved CAL to
S2 instead (attempt 7 in doc/attempts/delay.rst, see
driver_cal_gating_trim_hang).
