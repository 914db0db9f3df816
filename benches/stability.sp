loop gain of the reference ota loop, the constant-gm cell and the mout servo
.include $ROOT/spice/channel.sp
.include $ROOT/spice/dac.sp
.include $ROOT/benches/include/pmt.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/include/levels.sp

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

* mid-scale code, normal mode
Vcode0 code0 0 0
Vcode1 code1 0 {vdd}
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 {vdd}
Vcode5 code5 0 0
Vcal cal 0 0
Vpre pre 0 0

* quiet photomultiplier
xinput anode inp inn pmt_input

* channel
xdut inp inn code0 code1 code2 code3 code4 code5 pre cal vref vtgt vmid tot cmp vdd 0 channel_core
xload tot 0 0 vdd vdd tot_buffered sky130_fd_sc_hd__buf_4
Cload tot 0 50f

* tian probes across the reference sense line and the constant-gm gate line, opened by the control block
Vprobe_ref xdut.xdac.xref.vr xdut.xdac.xref.vs dc 0 ac 0
Iprobe_ref 0 xdut.xdac.xref.vs dc 0 ac 0
Vprobe_cgm xdut.xdac.xref.d2 xdut.xdac.xref.d2s dc 0 ac 0
Iprobe_cgm 0 xdut.xdac.xref.d2s dc 0 ac 0

* The servo closes inside mirror, so its return ratio comes from the impedance at the integrator node
* with the loop closed and with mout held by 1 F: T = Z_open/Z_closed - 1.
Iservo 0 xdut.xmirror.vtrim dc 0 ac 0
Chold xdut.mout 0 1e-18

.control
* Where Newton fails (ss_cold) the operating point comes from a transient, which
* must run long enough for the slow normal-mode mout servo to settle.
optran 1 1 1 2u 3m 0
alter @r.xdut.xdac.xref.xrs.rbody[resistance] = 1e12
alter @r.xdut.xdac.xref.xrgs.rbody[resistance] = 1e12

* reference loop, voltage then current injection
alter vprobe_ref acmag = 1
ac dec 40 1 10g
let ref_vx = v(xdut.xdac.xref.vr)
let ref_vy = v(xdut.xdac.xref.vs)
alter vprobe_ref acmag = 0
alter iprobe_ref acmag = 1
ac dec 40 1 10g
let ref_iv = i(vprobe_ref)
alter iprobe_ref acmag = 0
let tv = -ac1.ref_vx/ac1.ref_vy
let ti = -ac2.ref_iv/(1 + ac2.ref_iv)
let ref_loop = (tv*ti - 1)/(tv + ti + 2)
let ref_mag = mag(ref_loop)
let ref_phase = 180/pi*cph(ref_loop)
meas ac ref_ugf when ref_mag=1 fall=1
meas ac ref_phase_deg find ref_phase at=ref_ugf
let ref_pm_deg = 180 + ref_phase_deg
let ref_ugf_mhz = 1e-6*ref_ugf
set ref_pm = $&ref_pm_deg
set ref_ugf = $&ref_ugf_mhz

* constant-gm cell, positive feedback, stable while its gain stays under 1
alter vprobe_cgm acmag = 1
ac dec 40 1 10g
let cgm_vx = v(xdut.xdac.xref.d2)
let cgm_vy = v(xdut.xdac.xref.d2s)
alter vprobe_cgm acmag = 0
alter iprobe_cgm acmag = 1
ac dec 40 1 10g
let cgm_iv = i(vprobe_cgm)
alter iprobe_cgm acmag = 0
let tv = -ac3.cgm_vx/ac3.cgm_vy
let ti = -ac4.cgm_iv/(1 + ac4.cgm_iv)
let cgm_loop = (tv*ti - 1)/(tv + ti + 2)
let cgm_gain_max = vecmax(mag(cgm_loop))
set cgm_gain = $&cgm_gain_max

* mout servo, normal mode
alter iservo acmag = 1
ac dec 20 10 100meg
let z_closed = v(xdut.xmirror.vtrim)
alter chold 1
ac dec 20 10 100meg
let servo_loop = v(xdut.xmirror.vtrim)/ac5.z_closed - 1
let servo_mag = mag(servo_loop)
let servo_phase = 180/pi*cph(servo_loop)
meas ac servo_ugf when servo_mag=1 fall=1
meas ac servo_phase_deg find servo_phase at=servo_ugf
let servo_pm_deg = 180 + servo_phase_deg
let servo_ugf_khz = servo_ugf/1000
set servo_pm = $&servo_pm_deg
set servo_ugf = $&servo_ugf_khz

* mout servo, preset held
alter chold 1e-18
alter vpre dc = $&vdd_level
ac dec 20 10 100meg
let z_closed = v(xdut.xmirror.vtrim)
alter chold 1
ac dec 20 10 100meg
let servo_loop = v(xdut.xmirror.vtrim)/ac7.z_closed - 1
let servo_mag = mag(servo_loop)
let servo_phase = 180/pi*cph(servo_loop)
meas ac servo_pre_ugf when servo_mag=1 fall=1
meas ac servo_pre_phase_deg find servo_phase at=servo_pre_ugf
let servo_pre_pm_deg = 180 + servo_pre_phase_deg
let servo_pre_ugf_khz = servo_pre_ugf/1000
set servo_pre_pm = $&servo_pre_pm_deg
set servo_pre_ugf = $&servo_pre_ugf_khz

let phase_margin_min_deg = $ref_pm
if $servo_pm < phase_margin_min_deg
  let phase_margin_min_deg = $servo_pm
end
if $servo_pre_pm < phase_margin_min_deg
  let phase_margin_min_deg = $servo_pre_pm
end
echo "ref_pm_deg = $ref_pm"
echo "ref_ugf_mhz = $ref_ugf"
echo "cgm_gain_max = $cgm_gain"
echo "servo_pm_deg = $servo_pm"
echo "servo_ugf_khz = $servo_ugf"
echo "servo_pre_pm_deg = $servo_pre_pm"
echo "servo_pre_ugf_khz = $servo_pre_ugf"
echo "phase_margin_min_deg = $&phase_margin_min_deg"
.endc
.end
