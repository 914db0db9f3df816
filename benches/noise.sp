front-end noise at din referred to inp, and node a noise in calibration
.include $ROOT/spice/channel.sp
.include $ROOT/spice/dac.sp
.include $ROOT/benches/include/pmt.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/include/levels.sp

.options sparse
.csparam vdd_level={vdd}

* supply and bench voltages
Vdd vdd 0 {vdd}
Vtarget target_s 0 {vdd/2}
Rtarget target_s vtgt 1k
Ctarget vtgt 0 10p
Vreference reference_s 0 {vref_level}
Rreference reference_s vref 1k
Creference vref 0 10p
Vmid mid_s 0 {vmid_level}
Rmid mid_s vmid 1k
Cmid vmid 0 10p

* code 17, normal mode
Vcode0 code0 0 {vdd}
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 {vdd}
Vcode5 code5 0 0
Vcal cal 0 0
Vpre pre 0 0

* one pe for the peak at inp, and the small-signal anode current
Bpmt anode 0 I = pmt_pulse(1, 5n)
Iac 0 anode dc 0 ac 1
Ibalance 0 xdut.a dc 0
xinput anode inp inn pmt_input

* channel
xdut inp inn code0 code1 code2 code3 code4 code5 pre cal vref vtgt vmid tot cmp vdd 0 channel_core
xload tot 0 0 vdd vdd tot_buffered sky130_fd_sc_hd__buf_4
Cload tot 0 50f

.control
* Where Newton fails (ss_cold) the operating point comes from a transient, which
* must run long enough for the slow normal-mode mout servo to settle.
optran 1 1 1 2u 3m 0
tran 0.05n 200n
let inp_quiet = v(inp)[0]
let peak_1pe_inp_mv = 1000*(inp_quiet - vecmin(v(inp)))
echo "peak_1pe_inp_mv = $&peak_1pe_inp_mv"
set peak_mv = $&peak_1pe_inp_mv

ac dec 20 10k 500meg
let gain = mag(v(xdut.din)/v(inp))
let gain_mid = vecmax(gain)
echo "gain_inp_din = $&gain_mid"
set gain_mid = $&gain_mid

noise v(xdut.din) iac dec 20 10k 500meg 1
setplot noise2
wrdata noise_din.txt noise1.onoise_spectrum
let noise_uv_rms = 1e6*onoise_total/$gain_mid
let noise_pct_of_pe = 100*noise_uv_rms/(1000*$peak_mv)
echo "noise_uv_rms = $&noise_uv_rms"
echo "noise_pct_of_pe = $&noise_pct_of_pe"

* shares of the output noise power
let share = 100*(onoise_total_r.xinput.rseries_p^2 + onoise_total_r.xinput.rseries_n^2)/onoise_total^2
echo "noise_share_series_resistors_pct = $&share"
let share = 100*(onoise_total_r.xinput.rterm^2)/onoise_total^2
echo "noise_share_termination_pct = $&share"
let share = 100*(onoise_total_r.xdut.xgm.xrda.rbody^2 + onoise_total_r.xdut.xgm.xrda.rhead^2 + onoise_total_r.xdut.xgm.xrdb.rbody^2 + onoise_total_r.xdut.xgm.xrdb.rhead^2)/onoise_total^2
echo "noise_share_gm_rd_pct = $&share"
let share = 100*(onoise_total.m.xdut.xgm.xmp1.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xdut.xgm.xmp2.msky130_fd_pr__pfet_01v8_lvt^2)/onoise_total^2
echo "noise_share_gm_pair_pct = $&share"
let share = 100*(onoise_total.m.xdut.xgm.xmt1.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xdut.xgm.xmt2.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xdut.xgm.xmt1c.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xdut.xgm.xmt2c.msky130_fd_pr__pfet_01v8_lvt^2)/onoise_total^2
echo "noise_share_gm_tails_pct = $&share"
let share = 100*(onoise_total.m.xdut.xgm.xms1.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xgm.xms2.msky130_fd_pr__nfet_01v8^2 + onoise_total_r.xdut.xgm.xrs1a.rbody^2 + onoise_total_r.xdut.xgm.xrs1a.rhead^2 + onoise_total_r.xdut.xgm.xrs1b.rbody^2 + onoise_total_r.xdut.xgm.xrs1b.rhead^2 + onoise_total_r.xdut.xgm.xrs2a.rbody^2 + onoise_total_r.xdut.xgm.xrs2a.rhead^2 + onoise_total_r.xdut.xgm.xrs2b.rbody^2 + onoise_total_r.xdut.xgm.xrs2b.rhead^2)/onoise_total^2
echo "noise_share_gm_sinks_pct = $&share"
let share = 100*(onoise_total.m.xdut.xgm.xmc2.msky130_fd_pr__nfet_01v8^2)/onoise_total^2
echo "noise_share_gm_cascode_pct = $&share"
let share = 100*(onoise_total.m.xdut.xgm.xmsf2.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xgm.xma2.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xdut.xgm.xmal2.msky130_fd_pr__pfet_01v8_lvt^2)/onoise_total^2
echo "noise_share_gm_fold_pct = $&share"
let share = 100*(onoise_total.m.xdut.xgm.xmclamp_pl.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xgm.xmclamp_nl.msky130_fd_pr__nfet_01v8^2)/onoise_total^2
echo "noise_share_gm_clamps_pct = $&share"
let share = 100*(onoise_total.m.xdut.xgm.xmcg.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xgm.xmtr_n.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xgm.xmtr_p.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xdut.xgm.xmbn.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xgm.xmbp.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xdut.xgm.xmbp_ref.msky130_fd_pr__nfet_01v8^2 + onoise_total_r.xdut.xgm.xrsg.rbody^2 + onoise_total_r.xdut.xgm.xrtg.rbody^2)/onoise_total^2
echo "noise_share_gm_bias_pct = $&share"
let share = 100*(onoise_total.m.xdut.xmirror.xm1.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xdut.xmirror.xm1c.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xdut.xmirror.xm2.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xdut.xmirror.xm2c.msky130_fd_pr__pfet_01v8_lvt^2)/onoise_total^2
echo "noise_share_mirror_pct = $&share"
let share = 100*(onoise_total.m.xdut.xmirror.xmsk.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xmirror.xmsk_c.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xmirror.xmref.msky130_fd_pr__nfet_01v8^2 + onoise_total_r.xdut.xmirror.xrsk.rbody^2 + onoise_total_r.xdut.xmirror.xrp.rbody^2)/onoise_total^2
echo "noise_share_mirror_sink_pct = $&share"
let share = 100*(onoise_total.m.xdut.xmirror.xmtrim.msky130_fd_pr__nfet_01v8^2 + onoise_total_r.xdut.xmirror.xrtrim.rbody^2 + onoise_total_r.xdut.xmirror.xrtrim.rhead^2 + onoise_total.m.xdut.xmirror.xmoa.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xdut.xmirror.xmob.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xdut.xmirror.xmla.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xdut.xmirror.xmlb.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xdut.xmirror.xmout_a.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xdut.xmirror.xmout_bn.msky130_fd_pr__nfet_01v8^2)/onoise_total^2
echo "noise_share_servo_pct = $&share"

* calibration: cal and pre high, node a brought near vtgt by stepping the code
alter vcal dc = $&vdd_level
alter vpre dc = $&vdd_level
set code = 0
foreach bit 32 16 8 4 2 1 0
  let trial = $code + $bit
  set trial = $&trial
  set k = 0
  foreach weight 1 2 4 8 16 32
    let level = (floor($trial/$weight) - 2*floor($trial/(2*$weight))) * $&vdd_level
    set level = $&level
    alter vcode$k dc = $level
    let next = $k + 1
    set k = $&next
  end
  op
  if $bit = 0
    let a_low = v(xdut.a)
    set a_low = $&a_low
  else
    if v(xdut.a) gt v(vtgt)
      set code = $trial
    end
  end
end
let trial = $code + 1
set trial = $&trial
set k = 0
foreach weight 1 2 4 8 16 32
  let level = (floor($trial/$weight) - 2*floor($trial/(2*$weight))) * $&vdd_level
  set level = $&level
  alter vcode$k dc = $level
  let next = $k + 1
  set k = $&next
end
op
let volts_per_lsb = $a_low - v(xdut.a)
set volts_per_lsb = $&volts_per_lsb
noise v(xdut.a) iac dec 20 10k 500meg 1
let node_a_noise_lsb = onoise_total/$volts_per_lsb
echo "node_a_code = $code"
echo "node_a_volts_per_lsb = $volts_per_lsb"
echo "node_a_noise_lsb = $&node_a_noise_lsb"
* the driver decides while CAL is high, and calcmp averages its output over
* the filter's 240 ns, which sets the band; node a is brought to the driver's
* trip by a dc current so that the driver and the filter's inverter are linear,
* one code up first, so that the two balance currents give the lsb
foreach offset 1 0
  let trial = $code + $offset
  set trial = $&trial
  set k = 0
  foreach weight 1 2 4 8 16 32
    let level = (floor($trial/$weight) - 2*floor($trial/(2*$weight))) * $&vdd_level
    set level = $&level
    alter vcode$k dc = $level
    let next = $k + 1
    set k = $&next
  end
  set bound_low = -1.5e-6
  set bound_high = 1.5e-6
  set step = 0
  while $step < 14
    let middle = ($bound_low + $bound_high)/2
    set middle = $&middle
    alter ibalance dc = $middle
    op
    if v(xdut.xcalcmp.tb) gt v(xdut.trip)
      set bound_high = $middle
    else
      set bound_low = $middle
    end
    let next = $step + 1
    set step = $&next
  end
  if $offset = 1
    set balance_next = $middle
  end
end
let lsb_amps = $balance_next - $middle
set lsb_amps = $&lsb_amps
alter ibalance ac = 1
alter iac ac = 0
ac dec 20 10k 500meg
let transresistance = mag(v(xdut.xcalcmp.tf))
let stage_gain = transresistance[0]
set stage_gain = $&stage_gain
let band_level = $stage_gain/sqrt(2)
set band_level = $&band_level
meas ac cal_band_hz when transresistance = $band_level fall=1
alter ibalance ac = 0
alter iac ac = 1
noise v(xdut.xcalcmp.tf) iac dec 20 10k 500meg 1
let cal_noise_lsb = onoise_total/($stage_gain*$lsb_amps)
let lsb_ua = 1e6*$lsb_amps
echo "lsb_ua = $&lsb_ua"
echo "cal_noise_lsb = $&cal_noise_lsb"
.endc
.end
