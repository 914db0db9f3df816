* front end: gm and mirror from the pmt input to a stand-in discriminator input, biased by dac_ref
.include $ROOT/benches/include/pmt.sp
.include $ROOT/benches/include/levels.sp

.param t_release=2u t_pulse=14u t_step=16u t_large=24u t_stop=25u
.csparam t_release={t_release}
.csparam t_pulse={t_pulse}
.csparam t_step={t_step}
.csparam t_large={t_large}
.csparam t_stop={t_stop}

Vdd vdd 0 {vdd}

* bias currents
Vreference reference_s 0 {vref_level}
Rreference reference_s vref 1k
Creference vref 0 10p
Xref vref vbn vbc icgm ibmir ibgm ibdisc ibcal vdd 0 dac_ref
XMcal_load ibcal ibcal 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cvbn vbn 0 30f
Cvbc vbc 0 30f

* bench references
Vmid_src vmid_bench 0 {vmid_level}
Rmid vmid_bench vmid 1k
Cmid vmid_bench 0 10p

* precharge released at t_release
Vpre pre_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release+2n} 0)
Rpre pre_src pre 1k

* one pe, a held step of anode current for the coupling time constant, then 4000 pe
Bpmt anode 0 I = pmt_pulse(1, t_pulse) + 2u*min(max((time-t_step)/10n, 0), 1) + pmt_pulse(4000, t_large)
Xinput anode inp inn pmt_input

Xgm inp inn gm_out ibgm icgm vdd 0 gm
Xmirror gm_out mout dout ibmir vmid pre vdd 0 mirror

* discriminator input stand-in: pm0 diode, its copy and the 50 ua bias sink
Vdin dout din 0
XMpm0 din din vdd vdd sky130_fd_pr__pfet_01v8 L=1.2 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XMpm1 node_a din vdd vdd sky130_fd_pr__pfet_01v8 L=1.2 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
Rnode_a node_a 0 18k
XMdin_ref ibdisc ibdisc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdin_sink din ibdisc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

.save i(vdd) v(inn) v(inp) v(xinput.term) v(mout) v(din) i(vdin) v(xgm.f1) v(xgm.f2) v(xmirror.vtrim) v(pre)
.save @m.xgm.xmt2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xmt2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xgm.xmt2c.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xmt2c.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xgm.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xmp2.msky130_fd_pr__pfet_01v8_lvt[vth]
.save @m.xgm.xms2.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xms2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xgm.xmsf2.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xmsf2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xgm.xma2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgm.xma2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xgm.xmal2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xgm.xmal2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xgm.xmc2.msky130_fd_pr__nfet_01v8[id] @m.xgm.xmclamp_pl.msky130_fd_pr__nfet_01v8[id]
.save @m.xgm.xmc2.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xmirror.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmirror.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xmirror.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmirror.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xmirror.xm2c.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmirror.xm2c.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xmirror.xmsk.msky130_fd_pr__nfet_01v8[vds] @m.xmirror.xmsk.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xmirror.xmsk_c.msky130_fd_pr__nfet_01v8[vds] @m.xmirror.xmsk_c.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xmirror.xmtrim.msky130_fd_pr__nfet_01v8[vds] @m.xmirror.xmtrim.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xmirror.xmtrim.msky130_fd_pr__nfet_01v8[id]
.save @m.xmpm0.msky130_fd_pr__pfet_01v8[vgs] @m.xmpm0.msky130_fd_pr__pfet_01v8[vth]

.control
tran 0.1n $&t_stop 0 1n

* quiescent point just before the pulse
let k = floor(mean(time lt (t_pulse - 100n))*length(time))
let mout_v = v(mout)[$&k]
let fold_inp_v = v(xgm.f1)[$&k]
let fold_out_v = v(xgm.f2)[$&k]
let din_v = v(din)[$&k]
let din_quiet = i(vdin)[$&k]
let trim_ua = 1e6*@m.xmirror.xmtrim.msky130_fd_pr__nfet_01v8[id][$&k]
let trim_mout_ua = 20*trim_ua
let supply_ua = -1e6*i(vdd)[$&k]
let pm0_overdrive_v = abs(@m.xmpm0.msky130_fd_pr__pfet_01v8[vgs][$&k]) - abs(@m.xmpm0.msky130_fd_pr__pfet_01v8[vth][$&k])
echo "mout_v = $&mout_v"
echo "fold_inp_v = $&fold_inp_v"
echo "fold_out_v = $&fold_out_v"
let fold_below_gate_vt_mv = 1000*(v(inn)[$&k] + abs(@m.xgm.xmp2.msky130_fd_pr__pfet_01v8_lvt[vth][$&k]) - fold_out_v)
echo "fold_below_gate_vt_mv = $&fold_below_gate_vt_mv"
echo "din_v = $&din_v"
echo "trim_ua = $&trim_ua"
echo "trim_mout_ua = $&trim_mout_ua"
echo "supply_ua = $&supply_ua"
let fold_ua = 1e6*@m.xgm.xmc2.msky130_fd_pr__nfet_01v8[id][$&k]
let inp_rest_v = v(inp)[$&k]
let clamp_rest_ua = 1e6*@m.xgm.xmclamp_pl.msky130_fd_pr__nfet_01v8[id][$&k]
echo "fold_ua = $&fold_ua"
echo "inp_rest_v = $&inp_rest_v"
echo "clamp_rest_ua = $&clamp_rest_ua"
echo "pm0_overdrive_v = $&pm0_overdrive_v"

* saturation margins
let margin_gm_tail_mv = 1000*(abs(@m.xgm.xmt2.msky130_fd_pr__pfet_01v8_lvt[vds][$&k]) - abs(@m.xgm.xmt2.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&k]))
let margin_gm_tail_casc_mv = 1000*(abs(@m.xgm.xmt2c.msky130_fd_pr__pfet_01v8_lvt[vds][$&k]) - abs(@m.xgm.xmt2c.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&k]))
let margin_gm_pair_mv = 1000*(abs(@m.xgm.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds][$&k]) - abs(@m.xgm.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&k]))
let margin_gm_sink_mv = 1000*(@m.xgm.xms2.msky130_fd_pr__nfet_01v8[vds][$&k] - @m.xgm.xms2.msky130_fd_pr__nfet_01v8[vdsat][$&k])
let margin_gm_fold_sink_mv = 1000*(@m.xgm.xmsf2.msky130_fd_pr__nfet_01v8[vds][$&k] - @m.xgm.xmsf2.msky130_fd_pr__nfet_01v8[vdsat][$&k])
let margin_gm_boost_mv = 1000*(@m.xgm.xma2.msky130_fd_pr__nfet_01v8_lvt[vds][$&k] - @m.xgm.xma2.msky130_fd_pr__nfet_01v8_lvt[vdsat][$&k])
let margin_gm_boost_load_mv = 1000*(abs(@m.xgm.xmal2.msky130_fd_pr__pfet_01v8_lvt[vds][$&k]) - abs(@m.xgm.xmal2.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&k]))
let margin_gm_casc_mv = 1000*(@m.xgm.xmc2.msky130_fd_pr__nfet_01v8[vds][$&k] - @m.xgm.xmc2.msky130_fd_pr__nfet_01v8[vdsat][$&k])
let margin_mirror_in_mv = 1000*(abs(@m.xmirror.xm1.msky130_fd_pr__pfet_01v8_lvt[vds][$&k]) - abs(@m.xmirror.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&k]))
let margin_mirror_out_mv = 1000*(abs(@m.xmirror.xm2.msky130_fd_pr__pfet_01v8_lvt[vds][$&k]) - abs(@m.xmirror.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&k]))
let margin_mirror_out_casc_mv = 1000*(abs(@m.xmirror.xm2c.msky130_fd_pr__pfet_01v8_lvt[vds][$&k]) - abs(@m.xmirror.xm2c.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&k]))
let margin_mirror_sink_mv = 1000*(@m.xmirror.xmsk.msky130_fd_pr__nfet_01v8[vds][$&k] - @m.xmirror.xmsk.msky130_fd_pr__nfet_01v8[vdsat][$&k])
let margin_mirror_sink_casc_mv = 1000*(@m.xmirror.xmsk_c.msky130_fd_pr__nfet_01v8[vds][$&k] - @m.xmirror.xmsk_c.msky130_fd_pr__nfet_01v8[vdsat][$&k])
let margin_trim_mv = 1000*(@m.xmirror.xmtrim.msky130_fd_pr__nfet_01v8[vds][$&k] - @m.xmirror.xmtrim.msky130_fd_pr__nfet_01v8[vdsat][$&k])
echo "margin_gm_tail_mv = $&margin_gm_tail_mv"
echo "margin_gm_tail_casc_mv = $&margin_gm_tail_casc_mv"
echo "margin_gm_pair_mv = $&margin_gm_pair_mv"
echo "margin_gm_sink_mv = $&margin_gm_sink_mv"
echo "margin_gm_fold_sink_mv = $&margin_gm_fold_sink_mv"
echo "margin_gm_boost_mv = $&margin_gm_boost_mv"
echo "margin_gm_boost_load_mv = $&margin_gm_boost_load_mv"
echo "margin_gm_casc_mv = $&margin_gm_casc_mv"
echo "margin_mirror_in_mv = $&margin_mirror_in_mv"
echo "margin_mirror_out_mv = $&margin_mirror_out_mv"
echo "margin_mirror_out_casc_mv = $&margin_mirror_out_casc_mv"
echo "margin_mirror_sink_mv = $&margin_mirror_sink_mv"
echo "margin_mirror_sink_casc_mv = $&margin_mirror_sink_casc_mv"
echo "margin_trim_mv = $&margin_trim_mv"

* release of the precharge
let kr = floor(mean(time lt t_release)*length(time))
let kp = floor(mean(time lt t_pulse)*length(time))
let release_window = i(vdin)[$&kr,$&k] - din_quiet
let release_step_ua = 1e6*max(abs(vecmax(release_window)), abs(vecmin(release_window)))
echo "release_step_ua = $&release_step_ua"

* one pe
let inp_quiet = v(inp)[$&k]
let ks = floor(mean(time lt t_step)*length(time))
let pulse_inp = v(inp)[$&kp,$&ks]
let pulse_din = i(vdin)[$&kp,$&ks]
let peak_1pe_inp_mv = 1000*(inp_quiet - vecmin(pulse_inp))
let din_peak_ua_per_pe = 1e6*(vecmax(pulse_din) - din_quiet)
echo "peak_1pe_inp_mv = $&peak_1pe_inp_mv"
echo "din_peak_ua_per_pe = $&din_peak_ua_per_pe"
let inp_half = inp_quiet - 0.0005*peak_1pe_inp_mv
let din_half = din_quiet + 0.5e-6*din_peak_ua_per_pe
meas tran t_inp_half when v(inp)=$&inp_half fall=1 from=$&t_pulse
meas tran t_din_half when i(vdin)=$&din_half rise=1 from=$&t_pulse
let delay_inp_din_ns = 1e9*(t_din_half - t_inp_half)
echo "delay_inp_din_ns = $&delay_inp_din_ns"

* held step: the decay of the din current gives the coupling time constant
meas tran step_peak max i(vdin) from=$&t_step to=$&t_large
meas tran t_step_peak max_at i(vdin) from=$&t_step to=$&t_large
let step_level = din_quiet + (step_peak - din_quiet)/exp(1)
meas tran t_step_decay when i(vdin)=$&step_level fall=1 from=$&t_step_peak
let coupling_tau_us = 1e6*(t_step_decay - t_step_peak)
echo "coupling_tau_us = $&coupling_tau_us"

* 4000 pe: the pin stays within the rails, and the clamp takes the cable's current
meas tran inp_min_v min v(inp) from=$&t_large to=$&t_stop
meas tran inp_max_v max v(inp) from=$&t_large to=$&t_stop
let clamp_current = (v(xinput.term) - v(inp))/1k
meas tran clamp_peak min clamp_current from=$&t_large to=$&t_stop
let clamp_ma_4000pe = -1000*clamp_peak
echo "clamp_ma_4000pe = $&clamp_ma_4000pe"
.endc
.end
