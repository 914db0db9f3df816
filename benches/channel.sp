tot channel: supply ramp, reset, calibration, then 0.3 pe and 1 pe pulses
.include $ROOT/spice/channel.sp
.include $ROOT/spice/dac.sp
.include $ROOT/spice/search.sp
.include $ROOT/benches/include/pmt.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/include/levels.sp

.param tramp=2u trst=15u tsmall=23.5u tlarge=24.5u
.param npe_cal=0 tcal=17u

* supply
Vsupply supply 0 pwl(0 0 {tramp} {vdd})
Rsupply supply vdd 0.2
Cdecouple vdd 0 1n
Vip vdd vdd_ip 0

* bench voltages, each through 1 kohm with 10 pF
Vtarget target_s 0 pwl(0 0 {tramp} {vdd/2})
Rtarget target_s vtgt 1k
Ctarget vtgt 0 10p
Vreference reference_s 0 pwl(0 0 {tramp} {vref_level})
Rreference reference_s vref 1k
Creference vref 0 10p
Vmid mid_s 0 pwl(0 0 {tramp} {vmid_level})
Rmid mid_s vmid 1k
Cmid vmid 0 10p

* clock and reset, 50 ohm with 0.2 ns edges
Vclock clock_s 0 pulse(0 {vdd} {tramp} 0.2n 0.2n 24.8n 50n)
Rclock clock_s clk 50
Vreset reset_s 0 pwl(0 0 {trst} 0 {trst+0.2n} {vdd})
Rreset reset_s rstn 50

* offset 25
Rofs0 vdd ofs0 1k
Rofs1 0 ofs1 1k
Rofs2 0 ofs2 1k
Rofs3 vdd ofs3 1k
Rofs4 vdd ofs4 1k
Rofs5 0 ofs5 1k

* photomultiplier
Bpmt anode 0 I=pmt_pulse(0.3, tsmall) + pmt_pulse(1, tlarge) + pmt_pulse({npe_cal}, {tcal})
xinput anode inp inn pmt_input

* channel
xdut inp inn clk rstn ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 vref vtgt vmid tot done err vdd_ip 0 channel

* tot load
xload tot 0 0 vdd vdd tot_buffered sky130_fd_sc_hd__buf_4
Cload tot 0 50f

.control
save v(vdd) v(tot) v(done) v(err) v(rstn) v(inp) i(vip) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5)
tran 0.1n 25.5u 0 0.5n
meas tran supply find v(vdd) at=22u
let half = supply/2
meas tran t_reset when v(rstn)=half rise=1
meas tran t_done when v(done)=half rise=1
let cal_cycles = ceil((t_done - t_reset)/50n)
let t_quiet = t_done + 1u
meas tran i_quiet avg i(vip) from=$&t_quiet to=23.4u
let power_mw = abs(i_quiet) * supply * 1000
meas tran inp_rest avg v(inp) from=24.55u to=24.64u
meas tran inp_min min v(inp) from=24.65u to=24.8u
let peak_1pe_mv = (inp_rest - inp_min) * 1000
let pulses_0p3pe = 0
let pulses_1pe = 0
let first = 0
let second = 0
meas tran first when v(tot)=half rise=1 from=23.45u to=24.4u
meas tran second when v(tot)=half rise=2 from=23.45u to=24.4u
let pulses_0p3pe = (first gt 0) + (second gt 0)
let first = 0
let second = 0
meas tran first when v(tot)=half rise=1 from=24.45u to=25.5u
meas tran second when v(tot)=half rise=2 from=24.45u to=25.5u
let pulses_1pe = (first gt 0) + (second gt 0)
meas tran c0 find v(xdut.code0) at=23.4u
meas tran c1 find v(xdut.code1) at=23.4u
meas tran c2 find v(xdut.code2) at=23.4u
meas tran c3 find v(xdut.code3) at=23.4u
meas tran c4 find v(xdut.code4) at=23.4u
meas tran c5 find v(xdut.code5) at=23.4u
meas tran error find v(err) at=23.4u
let code = (c0 gt half) + 2*(c1 gt half) + 4*(c2 gt half) + 8*(c3 gt half) + 16*(c4 gt half) + 32*(c5 gt half)
let err = error gt half
echo "cal_cycles = $&cal_cycles"
echo "pulses_0p3pe = $&pulses_0p3pe"
echo "pulses_1pe = $&pulses_1pe"
echo "power_mw = $&power_mw"
echo "peak_1pe_mv = $&peak_1pe_mv"
echo "code = $&code"
echo "err = $&err"
.endc
.end
