* calibration dac, idac over all 64 codes
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/dac.sp
.include $ROOT/benches/include/levels.sp

* gear, because the trapezoidal rule rings on the charge of the long unit gates
.option method=gear

.param vidac=0.45 tcode=500n tedge=1n
.csparam tcode={tcode}

* supply and reference
Vdd VDD 0 {vdd}
Vref vref_bench 0 {vref_level}
Cref vref_bench 0 10p
Rref vref_bench VREF 1k

* code inputs, a binary count of one code per tcode
Vcode0 code0_bench 0 PULSE(0 {vdd} {1*tcode} {tedge} {tedge} {1*tcode-tedge} {2*tcode})
Rcode0 code0_bench CODE0 100
Vcode1 code1_bench 0 PULSE(0 {vdd} {2*tcode} {tedge} {tedge} {2*tcode-tedge} {4*tcode})
Rcode1 code1_bench CODE1 100
Vcode2 code2_bench 0 PULSE(0 {vdd} {4*tcode} {tedge} {tedge} {4*tcode-tedge} {8*tcode})
Rcode2 code2_bench CODE2 100
Vcode3 code3_bench 0 PULSE(0 {vdd} {8*tcode} {tedge} {tedge} {8*tcode-tedge} {16*tcode})
Rcode3 code3_bench CODE3 100
Vcode4 code4_bench 0 PULSE(0 {vdd} {16*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
Rcode4 code4_bench CODE4 100
Vcode5 code5_bench 0 PULSE(0 {vdd} {32*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})
Rcode5 code5_bench CODE5 100

* cascode source of the discriminator
Vidac idac_bench 0 {vidac}
Ridac idac_bench IDAC 100

* bias loads, nmos diodes of the receiving blocks
Vmeter_icgm ICGM icgm_load 0
XMload_icgm icgm_load icgm_load 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmeter_ibmir IBMIR ibmir_load 0
XMload_ibmir ibmir_load ibmir_load 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmeter_ibgm IBGM ibgm_load 0
XMload_ibgm ibgm_load ibgm_load 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmeter_ibdisc IBDISC ibdisc_load 0
XMload_ibdisc ibdisc_load ibdisc_load 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmeter_ibcal IBCAL ibcal_load 0
XMload_ibcal ibcal_load ibcal_load 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XDUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VREF IDAC ICGM IBMIR IBGM IBDISC IBCAL VDD 0 dac

.control
op
let bias = 1e6*i(vmeter_icgm)
echo "icgm_ua = $&bias"
let bias = 1e6*i(vmeter_ibmir)
echo "ibmir_ua = $&bias"
let bias = 1e6*i(vmeter_ibgm)
echo "ibgm_ua = $&bias"
let bias = 1e6*i(vmeter_ibdisc)
echo "ibdisc_ua = $&bias"
let bias = 1e6*i(vmeter_ibcal)
echo "ibcal_ua = $&bias"

* code sweep, sampled at nine tenths of each code
let tstep = tcode/10
let tstop = 64*tcode
tran $&tstep $&tstop
linearize i(vidac)
let sampled = -i(vidac)
let idac = vector(64)
set code = 0
while $code < 64
  let index = 10*$code + 9
  let idac[$code] = sampled[$&index]
  let next = $code + 1
  set code = $&next
end

* linearity, end-point
let lsb = (idac[63] - idac[0])/63
let step = idac[1,63] - idac[0,62]
let dnl = step/lsb - 1
let inl = (idac - idac[0])/lsb - vector(64)
let lsb_ua = 1e6*lsb
let full_scale_ua = 1e6*idac[63]
let monotonic = vecmin(step) gt 0
let dnl_max_lsb = vecmax(abs(dnl))
let inl_max_lsb = vecmax(abs(inl))
echo "lsb_ua = $&lsb_ua"
echo "full_scale_ua = $&full_scale_ua"
echo "monotonic = $&monotonic"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"

* code sweep for the datasheet
let codes = vector(64)
setscale codes
wrdata dac_codes.txt idac inl
.endc
.end
