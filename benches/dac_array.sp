* dac unit array alone, current of each cell against its number of units
.param vidac=0.45 vbc_level=0.85 iref=1.9u

.csparam vgate={vdd}

* vbc_level is what dac_ref gives at tt; iref is eight units at the tt lsb of the dac bench

Vdd VDD 0 {vdd}

* VBN from eight unit copies as a diode, fed from the bench
Iref VDD VBN {iref}
Rref VDD VBN 100meg
XMref0 VBN VBN 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref1 VBN VBN 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref2 VBN VBN 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref3 VBN VBN 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref4 VBN VBN 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref5 VBN VBN 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref6 VBN VBN 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref7 VBN VBN 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

Vvbc vbc_bench 0 {vbc_level}
Rvbc vbc_bench VBC 10k

* switch gates, all off to start
Vb0 b0_bench 0 0
Rb0 b0_bench B0 100
Vb1 b1_bench 0 0
Rb1 b1_bench B1 100
Vb2 b2_bench 0 0
Rb2 b2_bench B2 100
Vt0 t0_bench 0 0
Rt0 t0_bench T0 100
Vt1 t1_bench 0 0
Rt1 t1_bench T1 100
Vt2 t2_bench 0 0
Rt2 t2_bench T2 100
Vt3 t3_bench 0 0
Rt3 t3_bench T3 100
Vt4 t4_bench 0 0
Rt4 t4_bench T4 100
Vt5 t5_bench 0 0
Rt5 t5_bench T5 100
Vt6 t6_bench 0 0
Rt6 t6_bench T6 100

* cascode source of the discriminator
Vidac idac_bench 0 {vidac}
Ridac idac_bench IDAC 100

XDUT B0 B1 B2 T0 T1 T2 T3 T4 T5 T6 IDAC VBN VBC 0 dac_array

.control
let units = vector(10)
let units[0] = 1
let units[1] = 2
let units[2] = 4
let units[3] = 8
let units[4] = 8
let units[5] = 8
let units[6] = 8
let units[7] = 8
let units[8] = 8
let units[9] = 8
let cell_current = vector(10)

* one cell on at a time
set cells = ( vb0 vb1 vb2 vt0 vt1 vt2 vt3 vt4 vt5 vt6 )
set index = 0
foreach cell $cells
  alter $cell dc = $&vgate
  op
  let cell_current[$index] = -i(vidac)
  alter $cell dc = 0
  let next = $index + 1
  set index = $&next
end

* every cell on
foreach cell $cells
  alter $cell dc = $&vgate
end
op
let full_scale_ua = -1e6*i(vidac)
let vbn = v(vbn)

* each cell against its share of the sum of all ten, in units
let unit = 10*mean(cell_current)/63
let cell_error_lsb = vecmax(abs(cell_current/unit - units))
let unit_na = 1e9*unit
echo "unit_na = $&unit_na"
echo "full_scale_ua = $&full_scale_ua"
echo "vbn = $&vbn"
echo "cell_error_lsb = $&cell_error_lsb"
.endc
.end
