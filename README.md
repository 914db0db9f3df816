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

The table is the one that `signoff run signoff/channel.toml` wrote (build/signoff/channel/spec/table.md)
through `.ci/run` in a clean clone of revision ff02fd9; the circuits and benches are the same here, but for an
optional pulse during the search in the channel deck, which is off by default. Every figure is from the
schematic netlists of the leaf cells (no block is drawn yet, so "extracted" in a row's wording is not yet met),
at the corners of the locked limits file: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, high R and C) and
ff_hot (1.98 V, 85 C, low R and C). That run ended SIGNOFF FAIL because threshold_trimmed was not yet listed as pending and because three
cable figures were asked for as goals of a bench that no row runs; the row is now listed and the goals are
removed, and the corrected revision has not been run whole yet. Rows that are not met, and the
parts not built yet (Verilog-A model, logic flow, layouts, planted faults), stand in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Threshold after trim within 5% of 0.5 PE (25 codes), at least 39 of 40 seeds, extracted | at least 0.975 | 0.95 | share of seeds | ss_cold, mean of 40 samples | 0.95 | 0.95 | missed on the schematic |
| Threshold after trim, worst seed | at least 0.475, at most 0.525 | 0.52816 | PE | ss_cold sample 34 | 0.49133 | 0.52816 | missed on the schematic (stretch) |
| Threshold spread before trim (sigma/mean) | no limit | 0.081235 |  | ss_cold, sigma/mean of 40 samples | 0.081235 | 0.081235 | measured on the schematic (stretch) |
| Front-end gain spread (sigma/mean) | no limit | 0.1276 |  | ss_cold, sigma/mean of 40 samples | 0.1276 | 0.1276 | measured on the schematic (stretch) |
| DAC monotonic in every seed, extracted | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| DAC \|DNL\| in every seed, extracted | at most 0.5 | 0.12244 | LSB | ss_cold sample 37 | 0.025642 | 0.12244 | met on the schematic |
| DAC \|INL\| (end-point) in every seed, extracted | at most 0.25 | 0.13798 | LSB | ss_cold sample 38 | 0.028675 | 0.13798 | met on the schematic |
| Calibration time, whole channel, typical | at most 128 | 114 | clock cycles | tt | 114 | 114 | met on the schematic |
| Output pulses for a 1 PE pulse after calibration, typical | at least 1, at most 1 | 1 | pulses | tt | 1 | 1 | met on the schematic |
| Output pulses for a 0.3 PE pulse after calibration, typical | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| Calibration time, whole channel | at most 128 | 114 | clock cycles | tt | 114 | 114 | met on the schematic |
| Output pulses for a 1 PE pulse after calibration | at least 1, at most 1 | 1 | pulses | tt | 1 | 1 | met on the schematic |
| Output pulses for a 0.3 PE pulse after calibration | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| Supply power after calibration | at most 2.5 | 2.2441 | mW | tt | 2.2441 | 2.2441 | met on the schematic |
| TOT width rises monotonically from 1 to 4000 PE, one output pulse each | at least 1 | 0 |  | ff_hot | 0 | 1 | missed on the schematic |
| Input crossing threshold to driver output at mid-swing, 1 PE, extracted | at most 5 | 8.0016 | ns | ff_hot | 6.4164 | 8.0016 | missed on the schematic |
| Input-referred noise, 10 kHz to 500 MHz, .noise estimate | at most 10 | 6.7156 | % of 1 PE peak | ff_hot | 6.5078 | 6.7156 | met on the schematic |
| Model threshold against the transistors' threshold | at most 3 |  | % |  |  |  | not measured |
| Least phase margin of the channel's feedback amplifiers | at least 60 | 56.69 | deg | ss_cold | 56.69 | 67.508 | missed on the schematic |
| Self-checking logic bench around the model | at most 0 | 0 | failed checks | tt | 0 | 0 | met |
| Checks that the logic bench made | at least 1 | 7683 | checks | tt | 7683 | 7683 | met |
| Unknown outputs after reset, Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Routed logic, detailed-route DRC | at most 0 |  | violations |  |  |  | not measured |
| Routed logic, antenna check | at most 0 |  | violations |  |  |  | not measured |
| Setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Setup slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Bias start-up from 0 V, supply ramps of 1 us and 1 ms, to within 1% of final | at most 20 | 14.092 | us | ss_cold | 12.342 | 14.092 | met on the schematic |

The whole run took about 63 minutes on 8 cores, of which the 40-seed trim bench took 41; the aim of
30 minutes is not met yet.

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
| xschem/ | the six leaf cells (gm, mirror, disc, dac_array, dac_ref, calcmp), first placed from netlists by import_netlist.tcl |
| spice/ | the SPICE levels: dac, channel, and the co-simulation wrapper of the search |
| rtl/ | the search logic in SystemVerilog |
| benches/ | ngspice decks and Tcl command benches, with the PMT and cable model |
| tcl/ | measurement procedures, the search rule and the ngspice session helper |
| tests/ | Tcl unit tests, Icarus logic benches |
| signoff/ | the configuration, the locked limits copy, and the pending list |
| doc/ | datasheet, design review, design failure notes |
