* anode current of a pulse of pe photoelectrons starting at t0, 0.481 pC each, drawn out of the anode
.func pmt_pulse(pe, t0) {pe*0.481e-12/(6e-9-1.5e-9)*(exp(-max(time-t0,0)/6e-9)-exp(-max(time-t0,0)/1.5e-9))}

* 0.125 ns of 50 ohm line; 57.2 ohm of series loss in all gives 5 dB at 100 MHz.
* Sections of 0.5 ns ring after the reflection at 300 ns and give a false
* second output pulse from 500 pe up, and their dispersion added the last
* 0.1 dB that 56 ohm alone did not.
.subckt cable_section A B
Rs A m 0.04769
Ls m B 6.25n
Cp B 0 2.5p
Gp B 0 B 0 2.5e-8
.ends

* eight sections, 1 ns
.subckt cable_ns A B
X1 A n1 cable_section
X2 n1 n2 cable_section
X3 n2 n3 cable_section
X4 n3 n4 cable_section
X5 n4 n5 cable_section
X6 n5 n6 cable_section
X7 n6 n7 cable_section
X8 n7 B cable_section
.ends

* 5 ns
.subckt cable_block A B
X1 A n1 cable_ns
X2 n1 n2 cable_ns
X3 n2 n3 cable_ns
X4 n3 n4 cable_ns
X5 n4 B cable_ns
.ends

* 30 m, 150 ns
.subckt cable A B
X1 A n1 cable_block
X2 n1 n2 cable_block
X3 n2 n3 cable_block
X4 n3 n4 cable_block
X5 n4 n5 cable_block
X6 n5 n6 cable_block
X7 n6 n7 cable_block
X8 n7 n8 cable_block
X9 n8 n9 cable_block
X10 n9 n10 cable_block
X11 n10 n11 cable_block
X12 n11 n12 cable_block
X13 n12 n13 cable_block
X14 n13 n14 cable_block
X15 n14 n15 cable_block
X16 n15 n16 cable_block
X17 n16 n17 cable_block
X18 n17 n18 cable_block
X19 n18 n19 cable_block
X20 n19 n20 cable_block
X21 n20 n21 cable_block
X22 n21 n22 cable_block
X23 n22 n23 cable_block
X24 n23 n24 cable_block
X25 n24 n25 cable_block
X26 n25 n26 cable_block
X27 n26 n27 cable_block
X28 n27 n28 cable_block
X29 n28 n29 cable_block
X30 n29 B cable_block
.ends

* input bias, so that the clamps hold the largest pulses above ground
.subckt input_bias BIAS
Vin_bias bias_source 0 {vin_bias_level}
Rin_bias bias_source BIAS 10
Cin_bias BIAS 0 100n
.ends

* anode capacitance, cable, off-chip termination and series resistors, pads
.subckt pmt_input ANODE INP INN
Canode ANODE 0 5p
Xcable ANODE TERM cable
Rterm TERM BIAS 50
Rseries_p TERM INP 1k
Cpad_p INP 0 0.5p
Rseries_n INN BIAS 1k
Cpad_n INN 0 0.5p
Xbias BIAS input_bias
.ends
