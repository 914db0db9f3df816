# Time-over-threshold discriminator channel, SKY130

One discriminator channel of a photomultiplier readout chip for a water-Cherenkov detector,
at transistor level in SKY130 1.8 V devices. Each anode pulse of 1 to 4000 photoelectrons (PE)
becomes one digital pulse on TOT whose leading edge marks the arrival time and whose width
grows with the charge. At start-up a successive-approximation search steps a 6-bit current DAC
until node A of the current comparator balances, and the threshold is then set 25 codes
(0.5 PE) below that balance.

```
PMT -> 30 m cable -> 50 ohm -> 1 kohm -> INP --+-- gm ------ OUT --> mirror 1:20 --- MOUT
                              1 kohm -> INN --+   (PMOS pair, R_D,      (servo holds MOUT
                                                   NMOS cascode)         at VMID, PRE)
                                                                            | C_C
                                                                           DIN
                        VTGT --> calcmp --> CMP --> search --> CODE[5:0]    |
                                   ^                  |                  disc: PM0:PM1 1:1,
                                   |                  v                  node A, clamp,
                                 node A <----- dac (dac_ref, array) ---> driver --> TOT
```

## Results

Figures from `signoff run signoff/channel.toml` on the schematic (no block is drawn yet), at
the corners of the locked limits file: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C) and ff_hot
(1.98 V, 85 C). The table is filled from that run's report; rows that are not met, or not built
yet, stand in `signoff/pending` with their reason.

RESULTS_TABLE

## Set-up and use

The machine needs ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog,
xschem, Tcl 8.6 with tcllib, the SKY130 PDK under `$PDK_ROOT`, and the sign-off command
`signoff`, which judges every row of the specification. Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

    make channel     # netlists, the search logic for d_cosim, and the whole channel at tt
    make check       # Tcl unit tests, the Icarus logic benches, and signoff run

`make bench BENCH=trim CORNER=ss_cold` runs one bench at one corner while designing.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the six leaf cells (gm, mirror, disc, dac_array, dac_ref, calcmp) |
| spice/ | the SPICE levels: dac, channel, and the co-simulation wrapper of the search |
| rtl/ | the search logic in SystemVerilog |
| benches/ | ngspice decks and Tcl command benches, with the PMT and cable model |
| tcl/ | measurement procedures, the search rule and the ngspice session helper |
| tests/ | Tcl unit tests, Icarus logic benches |
| signoff/ | the configuration, the locked limits copy, and the pending list |
| doc/ | datasheet, design review, design failure notes |
