tot channel: supply ramp, reset, calibration, then 0.3 pe and 1 pe pulses
.include $ROOT/spice/channel.sp
.include $ROOT/spice/dac.sp
.include $ROOT/spice/search.sp
.include $ROOT/benches/include/pmt.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/include/levels.sp

* treset_min is the least reset time that the datasheet states: RSTN stays low
* that long after VDD reaches its final value, because the startup bench gives
* up to about 14 us at ss_cold for the biases to settle after the ramp
.param tramp=2u treset_min=20u
.param trst={tramp+treset_min}
.param tsmall={trst+8.5u} tlarge={trst+9.5u} tstop={trst+10.5u}
.param npe_cal=0 tcal={trst+2u}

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

* bench times as voltages, for the measures below
Vtime_small time_small 0 {tsmall}
Vtime_large time_large 0 {tlarge}
Vtime_stop time_stop 0 {tstop}

* channel
xdut inp inn clk rstn ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 vref vtgt vmid tot done err vdd_ip 0 channel

* tot load
xload tot 0 0 vdd vdd tot_buffered sky130_fd_sc_hd__buf_4
Cload tot 0 50f

.tran 0.1n {tstop} 0 2n

.control
save v(vdd) v(tot) v(done) v(err) v(rstn) v(inp) i(vip) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5) v(time_small) v(time_large) v(time_stop)
save v(xdut.xcore.a) v(vtgt) v(xdut.xcore.xcalcmp.tf) v(xdut.cal) v(xdut.cmp)
run
let tsmall = v(time_small)[0]
let tlarge = v(time_large)[0]
let tstop = v(time_stop)[0]
let t_supply = tsmall - 1u
meas tran supply find v(vdd) at=$&t_supply
let half = supply/2
meas tran t_reset when v(rstn)=half rise=1
meas tran t_done when v(done)=half rise=1
let cal_cycles = ceil((t_done - t_reset)/50n)
let t_quiet = t_done + 1u
let t_code = tsmall - 100n
meas tran i_quiet avg i(vip) from=$&t_quiet to=$&t_code
let power_mw = abs(i_quiet) * supply * 1000
let t_rest = tlarge + 50n
let t_rest_end = tlarge + 140n
let t_peak = tlarge + 150n
let t_peak_end = tlarge + 300n
meas tran inp_rest avg v(inp) from=$&t_rest to=$&t_rest_end
meas tran inp_min min v(inp) from=$&t_peak to=$&t_peak_end
let peak_1pe_mv = (inp_rest - inp_min) * 1000

* rising edges of TOT from the start of the ramp, by window
let high = v(tot) gt half
let last = length(high) - 1
let before_last = length(high) - 2
let rises = high[1,$&last] * (1 - high[0,$&before_last])
let edge_time = time[1,$&last]
let small_from = tsmall - 50n
let large_from = tlarge - 50n
let pulses_before_done = floor(mean(rises * (edge_time le t_done)) * length(rises) + 0.5)
let pulses_after_done = floor(mean(rises * (edge_time gt t_done)) * length(rises) + 0.5)
let pulses_0p3pe = floor(mean(rises * (edge_time ge small_from) * (edge_time lt large_from)) * length(rises) + 0.5)
let pulses_1pe = floor(mean(rises * (edge_time ge large_from)) * length(rises) + 0.5)
let false_pulses_after_done = pulses_after_done - floor(mean(rises * (edge_time gt t_done) * (edge_time ge small_from)) * length(rises) + 0.5)

meas tran c0 find v(xdut.code0) at=$&t_code
meas tran c1 find v(xdut.code1) at=$&t_code
meas tran c2 find v(xdut.code2) at=$&t_code
meas tran c3 find v(xdut.code3) at=$&t_code
meas tran c4 find v(xdut.code4) at=$&t_code
meas tran c5 find v(xdut.code5) at=$&t_code
meas tran error find v(err) at=$&t_code
let code = (c0 gt half) + 2*(c1 gt half) + 4*(c2 gt half) + 8*(c3 gt half) + 16*(c4 gt half) + 32*(c5 gt half)
let err = error gt half
echo "cal_cycles = $&cal_cycles"
echo "pulses_0p3pe = $&pulses_0p3pe"
echo "pulses_1pe = $&pulses_1pe"
echo "pulses_before_done = $&pulses_before_done"
echo "false_pulses_after_done = $&false_pulses_after_done"
echo "power_mw = $&power_mw"
echo "peak_1pe_mv = $&peak_1pe_mv"
echo "code = $&code"
echo "err = $&err"

* search waveforms for the datasheet
let cut-tstart = t_reset - 300n
let cut-tstop = t_done + 700n
cutout
set wr_singlescale
wrdata search.txt v(xdut.xcore.a) v(vtgt) v(xdut.xcore.xcalcmp.tf) v(xdut.cal) v(xdut.cmp) v(done) v(rstn) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5)
.endc
.end
