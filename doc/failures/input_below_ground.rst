Input pin below ground at 4000 PE
=================================

With the 50 ohm termination and INN's 1 kohm returned to ground, INP rested at
0 V and the only low-side protection was an NMOS with gate and source on VSS.
At 4000 PE the cable pulls about 5.7 mA through the 1 kohm series resistor,
and that device conducted it as a forward-biased junction, so INP fell to
about -0.7 V at every corner. The specification keeps the largest pulses
within the rails.

No clamp can hold INP at 0 V with INP also resting at 0 V, because the clamp
would then conduct at rest. The input therefore rests at a bench bias
(VIN_BIAS, 0.5 V from a source with 10 ohm and 100 nF, behind the termination
and INN's resistor), and the clamp is an NMOS source follower from VDD
(W 300 um, L 0.15 um) whose gate is held by a diode-connected replica of one
three-hundredth of its width at about 17 uA (tt), so the clamp carries
about 6 mA with its source near VSS in every corner. At rest its gate is about 0.5 V below that
point; it leaks 0.004 uA at ss_cold and 0.38 uA at ff_hot. INN has the same
clamp, so the leak and the pad load match.

The 0.5 V bias raises the pair's sources by 0.5 V, which regular-Vt PMOS in the
pair could not afford at ss_cold (1.62 V). The pair and the constant-gm cell
are now low-Vt PMOS (see threshold_tracking).

The frontend bench (schematic, ``signoff sim signoff/channel.toml frontend
--corner tt,ss_cold,ff_hot``) gives a least INP of 0.046, 0.030 and 0.083 V
during the 4000 PE pulse, with 5.95, 5.93 and 5.98 mA through the clamp; INP
never rises above its 0.5 V rest.
