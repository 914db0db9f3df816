MOUT servo too slow after power-up
==================================

In the first whole-channel transient at tt, MOUT rose to 1.7 V while PRE was
high and settled at 0.18 V after PRE fell. The servo that trims the DC sink at
MOUT had about 25 us to null the mirror current after power-up, but the search
started 1 us after the supply ramp. The drift of MOUT pushed current through
C_C into DIN during the search, so the searched code was 22 against 17 from the
DC search rule, and with MOUT on a rail the 1 PE pulse never reached node A.
The start-up bench shows the same servo at 26.6 us against the 20 us limit.

The same slowness made the operating points of the channel core at ss_cold
converge only through ngspice's transient fallback, whose default 10 us did
not settle the servo; node A then differed by 80 mV between solver options.
The DC benches now give that fallback 100 us.

Fix: the servo OTA's outputs are five times stronger while PRE is high, so
the integrator slews at 0.25 V/us; its output mirror is shorter, so the tail
collapse at PRE release no longer kicks VTRIM; the trim device is wider, so
VTRIM sits near the OTA's own diode voltages; the PRE switch is 3.8 kohm; and
the resistor from MOUT to VMID is 120 kohm, which damps the normal-mode loop
(65 degrees at 35 kHz in the stability bench at tt). The start-up bench now
gives 10.6 us at tt. That time is set by the gm block, whose folded current
overshoots to about 125 uA for several microseconds after power-up because
the fold sinks come up before the filtered tail gates, so the channel bench
releases RSTN 13 us after the supply ramp.
