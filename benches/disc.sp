* discriminator alone, current ratio of the PM0:PM1 mirror
.param vtgt_level={vdd}
.csparam sweep_top={vdd-0.3}

* IBIAS held at ground turns off every sink, the bias chain and the cascode
* MC0, so the two probes read PM0 and PM1 alone; VTGT at VDD keeps the clamp
* MR2 off. DIN and A sit at one voltage, so the pair has equal drains.

Vdd VDD 0 {vdd}
Vibias IBIAS 0 0
Vvtgt VTGT 0 {vtgt_level}
Vcal CAL 0 0
Vidac IDAC 0 0

Vnode node 0 1.0
Vpm0 node DIN 0
Vpm1 node A 0

XDUT DIN IDAC A VTGT CAL TOT TRIP IBIAS VDD 0 disc

.control
* DIN swept down from VDD, PM0's current rises
dc vnode $&sweep_top 0 -0.002
let pm0_ua = -1e6*i(vpm0)
let pm1_ua = -1e6*i(vpm1)

* at the 60 uA that the DIN sink draws in operation
meas dc din_v when pm0_ua=60
meas dc pm0_at find pm0_ua when pm0_ua=60
meas dc pm1_at find pm1_ua when pm0_ua=60
let ratio_error_pct = 100*abs(pm1_at/pm0_at - 1)
echo "din_v = $&din_v"
echo "pm1_ua = $&pm1_at"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
