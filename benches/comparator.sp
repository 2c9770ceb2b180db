comparator: trip points, hysteresis, current and hold-low of lp_comparator
.param vsupply=1.0 vbegin=0 tramp=1u
.param vstart=0.5 vpeak=0.7 tdelay=30u tedge=14.3u kfollow=0 ibias=20n vreference=0.6

* rail, and the inverter's own copy of it
VS VOUT 0 pwl(0 {vbegin} {tramp} {vsupply})
VI VINV 0 pwl(0 {vbegin} {tramp} {vsupply})

* bias fixture: I_U into the bias block's mirror device
IU 0 NBIAS {ibias}
XD NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference through the bias block's source impedance
VR REFSOURCE 0 {vreference}
RR REFSOURCE VREF 1Meg

* divider tap: triangle plus k VOUT, through its source resistance
VT TRIANGLE 0 pwl(0 {vstart} {tdelay} {vstart} {tdelay+tedge} {vpeak} {tdelay+2*tedge} {vstart})
ED DRIVE TRIANGLE VOUT 0 {kfollow}
RD DRIVE VDIV 1.7Meg

XDUT VOUT VDIV VREF NBIAS FLAG 0 lp_comparator
XLOAD FLAG 0 0 VINV VINV Y sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(flag) v(vdiv) v(vref) v(vout) i(VS) v(xdut.x)

* each triangle starts 30 us after the rail ramps up from 0 V, the start-up hold released
* trips on X, the comparator's own node: FLAG adds the hold; flag_delay_us is its lag
* slowest triangle, 0.0014 V/us at VDIV
alterparam tedge=143u
reset
tran 100n 320u
let difference = v(vdiv)-v(vref)
meas tran rise_slow find difference when v(xdut.x)=0.5 fall=1 from=25u
meas tran fall_slow find difference when v(xdut.x)=0.5 rise=1 from=25u
meas tran decide_slow when v(xdut.x)=0.5 fall=1 from=25u
meas tran flag_slow when v(flag)=0.5 rise=1 from=25u
let flag_delay_us = 1e6*(flag_slow-decide_slow)
echo "flag_delay_us = $&flag_delay_us"
let rise_mv = 1000*rise_slow
let hysteresis_mv = 1000*(rise_slow-fall_slow)
echo "rise_offset_mv = $&rise_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* slow triangle, 0.014 V/us at VDIV
alterparam tedge=14.3u
reset
tran 20n 60u
let difference = v(vdiv)-v(vref)
meas tran rise_medium find difference when v(xdut.x)=0.5 fall=1 from=25u
meas tran fall_medium find difference when v(xdut.x)=0.5 rise=1 from=25u
let rise_medium_mv = 1000*rise_medium
let hysteresis_medium_mv = 1000*(rise_medium-fall_medium)
echo "rise_offset_medium_mv = $&rise_medium_mv"
echo "hysteresis_medium_mv = $&hysteresis_medium_mv"

* 0.14 V/us at VDIV, the rail's 0.2 V/us
alterparam vstart=0.4
alterparam vpeak=0.8
alterparam tedge=2.86u
reset
tran 5n 37u
let difference = v(vdiv)-v(vref)
meas tran rise_fast find difference when v(xdut.x)=0.5 fall=1 from=25u
meas tran fall_fast find difference when v(xdut.x)=0.5 rise=1 from=25u
let rise_fast_mv = 1000*rise_fast
let hysteresis_fast_mv = 1000*(rise_fast-fall_fast)
echo "rise_offset_fast_mv = $&rise_fast_mv"
echo "hysteresis_fast_mv = $&hysteresis_fast_mv"

* slowest triangle at 0.75 V
alterparam vsupply=0.75
alterparam vstart=0.5
alterparam vpeak=0.7
alterparam tedge=143u
reset
tran 100n 320u
let difference = v(vdiv)-v(vref)
meas tran rise_low find difference when v(xdut.x)=0.375 fall=1 from=25u
meas tran fall_low find difference when v(xdut.x)=0.375 rise=1 from=25u
let rise_low_mv = 1000*rise_low
let hysteresis_low_mv = 1000*(rise_low-fall_low)
echo "rise_offset_075_mv = $&rise_low_mv"
echo "hysteresis_075_mv = $&hysteresis_low_mv"

* held states at 1.0 V, 30 us after the ramp
alterparam vsupply=1.0
alterparam vstart=0.7
alterparam vpeak=0.7
reset
tran 50n 50u
meas tran current_high avg i(VS) from=40u to=50u
meas tran flag_high avg v(flag) from=40u to=50u
let i_high_na = -1e9*current_high
let flag_high_ratio = flag_high/1.0
echo "i_high_na = $&i_high_na"
echo "flag_high_ratio = $&flag_high_ratio"
set i_high = $&i_high_na
alterparam vstart=0.5
alterparam vpeak=0.5
reset
tran 50n 50u
meas tran current_low avg i(VS) from=40u to=50u
meas tran flag_low avg v(flag) from=40u to=50u
let i_low_na = -1e9*current_low
let flag_low_ratio = flag_low/1.0
echo "i_low_na = $&i_low_na"
echo "flag_low_ratio = $&flag_low_ratio"
let i_total_na = $i_high
if i_low_na > i_total_na
  let i_total_na = i_low_na
end
echo "i_total_na = $&i_total_na"

* bias block dead, so no I_U and VREF at 0, with VDIV high, at 1.0 V and 1.8 V
alterparam ibias=0
alterparam vreference=0
alterparam vstart=0.7
alterparam vpeak=0.7
reset
tran 50n 50u
meas tran flag_nobias avg v(flag) from=40u to=50u
let nobias_ratio = flag_nobias/1.0
echo "flag_nobias_ratio_10 = $&nobias_ratio"
set nobias = $&nobias_ratio
alterparam vsupply=1.8
alterparam vstart=1.2
alterparam vpeak=1.2
reset
tran 50n 50u
meas tran flag_nobias_high avg v(flag) from=40u to=50u
let nobias_high_ratio = flag_nobias_high/1.8
echo "flag_nobias_ratio_18 = $&nobias_high_ratio"
let flag_nobias_ratio = $nobias
if nobias_high_ratio > flag_nobias_ratio
  let flag_nobias_ratio = nobias_high_ratio
end
echo "flag_nobias_ratio = $&flag_nobias_ratio"

* no bias current, rail from 0 V to 1.8 V at 0.2 V/us and 4 V/us, VDIV = 0.69 VOUT
alterparam tramp=9u
alterparam vstart=0
alterparam vpeak=0
alterparam kfollow=0.69
reset
tran 20n 12u
let ratio = v(flag)/(v(vout)+1e-6)
meas tran ramp_slow max ratio from=1.5u to=12u
echo "flag_ramp_ratio = $&ramp_slow"
alterparam tramp=0.45u
reset
tran 2n 3u
let ratio = v(flag)/(v(vout)+1e-6)
meas tran ramp_fast max ratio from=0.075u to=3u
echo "flag_fast_ramp_ratio = $&ramp_fast"
.endc
.end
