rectifier_core: lp_rectifier alone, driven through the divider capacitors
* A balanced 13.56 MHz source of 2 x 25 Ohm drives the core through the real C_D,
* two 288-unit MIM capacitors as in lp_vbn, into 100 kOhm and the 50 pF store.
* The drive gives about 1.0 V peak between RF_P and RF_N, the level the whole circuit
* reaches at -12 dBm at tt.
.param fin=13.56meg vant=1.05 rsrc=25 rload=100e3 vpre=1.45

VSP sp 0 sin(0 {vant/2} {fin})
VSN sn 0 sin(0 {-vant/2} {fin})
RSP sp ANT_P {rsrc}
RSN sn ANT_N {rsrc}
XCDP ANT_P RF_P sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=288
XCDN ANT_N RF_N sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=288

XDUT RF_P RF_N VOUT 0 lp_rectifier

RL VOUT 0 {rload}
XCS VOUT 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=243

* store precharged within 10% of its settled level at every corner (1.32 to 1.60 V);
* the inner nodes start from the operating point
.ic v(VOUT)={vpre}

.control
set num_threads=1
save v(VOUT) v(RF_P) v(RF_N) v(xdut.v1) v(xdut.ga1) v(xdut.gb1) v(xdut.ga2) v(xdut.gb2)
tran 0.2n 150u 0 0.35n

* the last 27 carrier periods, measured, and the same window 50 us earlier
let period = 1/13.56e6
let t_end = 150e-6
let t_a = t_end-27*period
let t_c = t_end-50e-6
let t_d = t_c-27*period
meas tran vout_v avg v(VOUT) from=$&t_a to=$&t_end
meas tran vout_early avg v(VOUT) from=$&t_d to=$&t_c
meas tran v1_v avg v(xdut.v1) from=$&t_a to=$&t_end
meas tran v1_early avg v(xdut.v1) from=$&t_d to=$&t_c
meas tran ga1_v avg v(xdut.ga1) from=$&t_a to=$&t_end
meas tran ga1_early avg v(xdut.ga1) from=$&t_d to=$&t_c
meas tran gb1_v avg v(xdut.gb1) from=$&t_a to=$&t_end
meas tran gb1_early avg v(xdut.gb1) from=$&t_d to=$&t_c
meas tran ga2_v avg v(xdut.ga2) from=$&t_a to=$&t_end
meas tran ga2_early avg v(xdut.ga2) from=$&t_d to=$&t_c
meas tran gb2_v avg v(xdut.gb2) from=$&t_a to=$&t_end
meas tran gb2_early avg v(xdut.gb2) from=$&t_d to=$&t_c
meas tran rfp_max max v(RF_P) from=$&t_a to=$&t_end
meas tran rfp_min min v(RF_P) from=$&t_a to=$&t_end
meas tran rfn_max max v(RF_N) from=$&t_a to=$&t_end
meas tran rfn_min min v(RF_N) from=$&t_a to=$&t_end

* settling: the largest move of a window mean over those 50 us
let drift = abs(vout_v-vout_early)
let moved = abs(v1_v-v1_early)
if moved > drift
  let drift = moved
end
let moved = abs(ga1_v-ga1_early)
if moved > drift
  let drift = moved
end
let moved = abs(gb1_v-gb1_early)
if moved > drift
  let drift = moved
end
let moved = abs(ga2_v-ga2_early)
if moved > drift
  let drift = moved
end
let moved = abs(gb2_v-gb2_early)
if moved > drift
  let drift = moved
end
let drift_mv = drift*1e3
* differential peak between RF_P and RF_N
let rf_peak_v = ((rfp_max-rfp_min)+(rfn_max-rfn_min))/2

echo "vout_v = $&vout_v"
echo "drift_mv = $&drift_mv"
echo "rf_peak_v = $&rf_peak_v"
.endc
.end
