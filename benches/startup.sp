bias start-up from 0 v, supply ramps of 1 us and 1 ms
.include $ROOT/spice/channel.sp
.include $ROOT/spice/dac.sp
.include $ROOT/benches/include/pmt.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/include/levels.sp

.param tramp=1u

* supply and bench voltages, ramped together
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vtarget target_s 0 pwl(0 0 {tramp} {vdd/2})
Rtarget target_s vtgt 1k
Ctarget vtgt 0 10p
Vreference reference_s 0 pwl(0 0 {tramp} {vref_level})
Rreference reference_s vref 1k
Creference vref 0 10p
Vmid mid_s 0 pwl(0 0 {tramp} {vmid_level})
Rmid mid_s vmid 1k
Cmid vmid 0 10p

* reset state: code 0, calibration off, preset on from power-up
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
Vcal cal 0 0
Vpre pre 0 pwl(0 0 {tramp} {vdd})

* quiet photomultiplier
xinput anode inp inn pmt_input

* channel
xdut inp inn code0 code1 code2 code3 code4 code5 pre cal vref vtgt vmid tot cmp vdd 0 channel_core

.control
set signals = ( reference constant_gm mirror_bias gm_bias disc_bias servo )
set floors = ( 0.2 5u 5u 2u 2u 0.2u )
set worst = 0

* A bias that ends near zero is given 1 ms, so a dead state fails.
foreach pass 1 2
  if $pass = 1
    set ramp = fast
    alterparam tramp = 1u
    reset
    save v(xdut.xdac.xref.vr) @m.xdut.xgm.xmcg.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmirror.xmref.msky130_fd_pr__nfet_01v8[id] @m.xdut.xgm.xmbn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac.xref.xmodc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmirror.xmtrim.msky130_fd_pr__nfet_01v8[id]
    tran 10n 41u 0 20n uic
    let tr = 1u
  else
    set ramp = slow
    alterparam tramp = 1m
    reset
    save v(xdut.xdac.xref.vr) @m.xdut.xgm.xmcg.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmirror.xmref.msky130_fd_pr__nfet_01v8[id] @m.xdut.xgm.xmbn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac.xref.xmodc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmirror.xmtrim.msky130_fd_pr__nfet_01v8[id]
    tran 1u 1.04m 0 200n uic
    let tr = 1m
  end
  let reference = v(xdut.xdac.xref.vr)
  let constant_gm = @m.xdut.xgm.xmcg.msky130_fd_pr__nfet_01v8[id]
  let mirror_bias = @m.xdut.xmirror.xmref.msky130_fd_pr__nfet_01v8[id]
  let gm_bias = @m.xdut.xgm.xmbn.msky130_fd_pr__nfet_01v8[id]
  * The discriminator's bias is read at its source in dac_ref, since extraction
  * renumbers the devices of the drawn discriminator.
  let disc_bias = @m.xdut.xdac.xref.xmodc.msky130_fd_pr__pfet_01v8_lvt[id]
  let servo = @m.xdut.xmirror.xmtrim.msky130_fd_pr__nfet_01v8[id]
  let last = length(time) - 1
  set k = 1
  foreach signal $signals
    let x = $signal
    let final = x[$&last]
    let outside = abs(x - final) gt 0.01*abs(final)
    let settle = vecmax(time*outside) - tr
    if settle < 0
      let settle = 0
    end
    if abs(final) < $floors[$k]
      let settle = 1m
    end
    let next = $k + 1
    set k = $&next
    let settle = 1e6*settle
    echo "{$signal}_{$ramp}_us = $&settle"
    if settle > $worst
      set worst = $&settle
    end
  end
end
echo "settle_us = $worst"
.endc
.end
