limiter_ripple
* 2.0 V through 1 kOhm sets 0.25 to 0.5 mA in the clamp across corners
VS src 0 2.0
RS src vout 1k
CS vout 0 50p
* 0.3 mA peak at 13.56 MHz, about 140 mV peak to peak on the store alone
IR 0 vout sin(0 0.3m 13.56meg)
VI vout vlim 0
X1 vlim 0 0 0 lp_limiter

.control
save v(vout) i(VI) v(x1.g)
tran 0.2n 8u 0 0.2n

* last eight periods, and the four before them for growth
let period = 1/13.56e6
let t_end = 8e-6
let t_a = t_end-8*period
let t_b = t_end-4*period
let t_c = t_end-12*period

meas tran vout_mean_v avg v(vout) from=$&t_a to=$&t_end
meas tran vout_crest_v max v(vout) from=$&t_a to=$&t_end
meas tran vout_low min v(vout) from=$&t_a to=$&t_end
meas tran clamp_mean avg i(VI) from=$&t_a to=$&t_end
meas tran clamp_max max i(VI) from=$&t_a to=$&t_end
meas tran clamp_min min i(VI) from=$&t_a to=$&t_end
meas tran late_max max i(VI) from=$&t_b to=$&t_end
meas tran late_min min i(VI) from=$&t_b to=$&t_end
meas tran early_max max i(VI) from=$&t_c to=$&t_b
meas tran early_min min i(VI) from=$&t_c to=$&t_b
meas tran late_mean avg v(vout) from=$&t_b to=$&t_end
meas tran early_mean avg v(vout) from=$&t_c to=$&t_b
meas tran gate_max max v(x1.g) from=$&t_a to=$&t_end
meas tran gate_min min v(x1.g) from=$&t_a to=$&t_end

let vout_ripple_mv = (vout_crest_v-vout_low)*1e3
let clamp_mean_ma = clamp_mean*1e3
let clamp_pp_ratio = (clamp_max-clamp_min)/0.6m
let ripple_growth = (late_max-late_min)/(early_max-early_min)
let vout_drift_mv = (late_mean-early_mean)*1e3
let gate_ripple_mv = (gate_max-gate_min)*1e3
let rings = 0
if clamp_pp_ratio > 1
  let rings = 1
end
if abs(ripple_growth-1) > 0.05
  let rings = 1
end

echo "vout_mean_v = $&vout_mean_v"
echo "vout_crest_v = $&vout_crest_v"
echo "vout_ripple_mv = $&vout_ripple_mv"
echo "clamp_mean_ma = $&clamp_mean_ma"
echo "clamp_pp_ratio = $&clamp_pp_ratio"
echo "ripple_growth = $&ripple_growth"
echo "vout_drift_mv = $&vout_drift_mv"
echo "gate_ripple_mv = $&gate_ripple_mv"
echo "rings = $&rings"
.endc
.end
