Bench probes lost on the extracted discriminator
================================================

The delay bench read PM0's current as @m.xdut.xdisc.xpm0.msky130_fd_pr__pfet_01v8,
the schematic's instance name. The extracted netlist numbers the devices afresh
and has one device a finger, so the first delay run on the drawn discriminator
stopped with no such vector. A first repair added the fingers with a sign for
those drawn drain-to-source, and read zero, because the model gives the same
current for a finger either way round.

The plain decks benches/startup.sp (MB0's current) and benches/noise.sp (the
noise share of PM0 and MS0) stopped the same way.

Fix: tcl/bench.tcl finds a device of the discriminator by its model, gate and
drain and source nets in $SIGNOFF_NETLIST, and the benches save and add the
currents of all its fingers. The schematic netlist gives the same single
probe as before. A plain deck cannot search the netlist, so startup.sp reads
the discriminator's bias current at its source in dac_ref (XMODC, in series
with MB0), and noise.sp no longer prints the noise share of PM0 and MS0.
