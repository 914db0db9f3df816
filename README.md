# Time-over-threshold discriminator channel, SKY130

One discriminator channel of a photomultiplier readout chip for a water-Cherenkov detector,
at transistor level in SKY130 1.8 V devices. Each anode pulse of 1 to 4000 photoelectrons (PE)
becomes one digital pulse on TOT whose leading edge marks the arrival time and whose width
grows with the charge. At start-up a successive-approximation search steps a 6-bit current DAC
until node A of the current comparator balances, and the threshold is then set 25 codes
(0.5 PE) below that balance.

```
PMT -> 30 m cable -> 50 ohm -> 1 kohm -> INP --+-- gm ------ OUT --> mirror 1:18 --- MOUT
                              1 kohm -> INN --+   (PMOS pair, R_D,      (servo holds MOUT
                                                   NMOS cascode)         at VMID, PRE)
                                                                            | C_C
                                                                           DIN
                 search <-- CMP <-- calcmp <-- TRIP ----------------+      |
                   |                  (filter)                      |   disc: PM0:PM1 1:1,
                   v                                                |   node A, clamp,
               CODE[5:0] --> dac (dac_ref, array) --> node A --> driver (VTGT) --> TOT
```

## Results

Figures from the whole `.ci/run` of revision 301c02d in a clean clone (`signoff run` on each
configuration in signoff/, 20 passed, 0 failed, 38 minutes on 8 cores, against the 30 that the
specification aims at). The discriminator and the DAC unit array are drawn in Magic (layout/), pass DRC
and LVS in `signoff/disc.toml` and `signoff/dac_array.toml` (both SIGNOFF PASS), and are simulated
extracted in every channel bench; the other blocks are schematics. The channel configuration ends
SIGNOFF OPEN: every row that fails stands in `signoff/pending`. The electrical table (minimum,
typical and maximum over the corners) and the full table by corner are in doc/datasheet.rst
(doc/results.rst, generated from that run by doc/results.py). Rows that name 9af31ad (R_D of three
segments, mirror 1:18, VREF 0.332 V) come from the channel benches of the `.ci/run` of that revision
in a clean clone, and doc/results.rst is not yet regenerated from it.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Threshold after trim, seeds within 5% of 0.5 PE, ss_cold | 39 of 40 at 9af31ad (0.484 to 0.518 PE; seed 29 at 0.469 PE, its balance of 23 codes below OFS, ERR high), threshold at TOT's first rise | 39 of 40 | met |
| Threshold without mismatch, tt and ff_hot | 0.498 and 0.540 PE (trim bench at 9af31ad) | 0.475 to 0.525 (own row) | missed at ff_hot (pending) |
| DAC monotonic, DNL, INL, 40 seeds, three corners | 0.179 / 0.118 LSB worst | 0.5 / 0.25 LSB | met, extracted array |
| Calibration cycles, 1 PE fires, 0.3 PE quiet, ERR low | 122, 1, 0, 0 at every corner | 128 | met |
| Pulses after DONE other than the test pulses | 0 at every corner | 0 (own row) | met |
| Power at tt | 2.21 mW at 9af31ad | 2.5 mW | met |
| Delay, 1 PE | 4.65 tt, 5.65 ss_cold, 4.86 ff_hot ns at 9af31ad | 5 ns | missed at ss_cold (pending), and by more at slow and at fast devices with 1.62 V and 85 C (6.27 and 5.71 ns at 9af31ad, doc/crossings.rst), which the delay bench does not run |
| Input noise | 8.509 tt, 8.026 ss_cold, 8.563 ff_hot % at 9af31ad; 7.55 to 9.28% over the twelve supply and temperature crossings (doc/crossings.rst) | 10% | met |
| Node A noise in the decision filter's band, CAL high | 0.034 to 0.153 LSB rms | 0.25 (own row) | met |
| TOT one pulse each, widths rising, 1 to 4000 PE | one pulse each at every corner | | met |
| Overload recovery | 1.5 us | 1 us (own row) | missed (pending) |
| Least phase margin (reference OTA, constant-gm cell, both gain boosters of gm, MOUT servo) | 64.9 deg at 9af31ad (ff_hot) | 60 deg | met |
| Bias start-up | 12.2 us (tt) | 20 us | met |
| INP at 4000 PE | 0.028 V above VSS at least | within the rails (own rows) | met |
| PRE release, ss_cold, 10 seeds | no false pulse, one pulse at 1 PE | own rows | met |
| Least seed's front-end gain | 0.905 of nominal at 9af31ad | 0.85 (own row) | met |
| Model threshold against the transistors' | 0.022 to 0.145% | 3% | met (model, with block runs at each corner) |
| calcmp's half-LSB source | 0.460 to 0.544 LSB | 0.4 to 0.6 LSB (own row) | met |
| Model's DAC DNL | 0.038 LSB worst (tt) | 0.5 LSB (own row) | met |
| Model's long records (`make records`, outside CI) | TOT width 16% short of the transistors at 1 PE, 84% at 4000 PE; 966 of 1000 seeds within 5% of 0.5 PE; 526 times faster | | recorded in doc/model.rst |
| Logic bench around the model, reset test | 0 failures in 48 checks, 0 unknown | | met |
| Search through the OpenROAD flow | 0 DRC, 0 antenna; setup 34.263 / 38.176 ns, hold 0.565 / 0.162 ns (slow / fast) | 0, 0, slack at least 0 | met |

Planted faults caught in that run: the seven-unit MSB cell (dac_dnl, and the model's DAC DNL), the
decision path's last inverter taking its input one stage early (calibration_in_range), a search that
decides one clock after each trial (logic_failures), and a DAC unit drawn as a dummy (LVS). Attempts
on the rows that are still missed are recorded in doc/attempts/.

## Set-up and use

The machine needs ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog,
xschem, Magic, OpenVAF, OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl 8.6 with tcllib, the SKY130 PDK
under `$PDK_ROOT`, matplotlib for the datasheet's curves (`python3 -m pip install matplotlib`, from
PyPI), and the sign-off command
`signoff`, which judges every row of the specification. Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

    make channel     # netlists, the search logic for d_cosim, and the whole channel at tt
    make check       # Tcl unit tests, the Icarus logic benches, and signoff run

`make bench BENCH=trim CORNER=ss_cold` runs one bench at one corner while designing.
`make datasheet RUNS=build/signoff/channel` draws the datasheet's curves (doc/*.png) from the run
folders of a whole run with doc/plots.py. It is not part of `all` or CI, which runs only the script's
test on a made-up case (tests/cases/plots/). `make records` runs the channel model's long records
(TOT width from 1 to 4000 PE against the transistors, threshold against OFS, calibration yield over
1000 seeds, speed), whose results are in doc/model.rst; `make equivalence` compares the leaf
schematics with netgen against an older revision (doc/schematics.rst); `make png` redraws the
layout and schematic pictures.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the six leaf cells (gm, mirror, disc, dac_array, dac_ref, calcmp) and the script that compares them with an older revision |
| spice/ | the SPICE levels: dac, channel, and the co-simulation wrapper of the search |
| rtl/ | the search logic in SystemVerilog |
| model/ | the Verilog-A channel model, compiled by OpenVAF, and the procedures of its long records |
| flow/ | the script, configuration and constraints that take the search through the stock OpenROAD flow |
| benches/ | ngspice decks and Tcl command benches, with the PMT and cable model; records/ holds the model's long records |
| tcl/ | measurement procedures, the search rule and the ngspice session helper |
| tests/ | Tcl unit tests, Icarus logic unit benches, the plot script's test case, planted faults |
| signoff/ | the configuration, the locked limits copy, and the pending list |
| layout/ | Magic scripts that draw the discriminator and the DAC unit array, and the PNG writer |
| doc/ | datasheet (with results.rst, generated by results.py from a whole run), design review, design failure notes (failures/), recorded attempts on unmet rows (attempts/) |
