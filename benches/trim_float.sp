LimitPump floating TRIM pins: the untrimmed code without ties
.param trim0=0 trim1=0 trim2=1 tied=1
.param shape=1 slope=2e3

* slow ramp up from 0 V, hold, and down; or a 0.2 V/us ramp from 0 V
VS src 0 pwl(0 0 {35u} 0.7 {45u} 0.7 {45u+0.35/slope} 1.05 {45u+0.8/slope} 0.6)
VF fast 0 pwl(0 0 5u 1.0)
BR VOUT_SRC 0 V={(shape==1)*v(src)+(shape==2)*v(fast)}
RS VOUT_SRC VOUT 100

XB VOUT VREF NBIAS 0 lp_bias
XD VOUT VDIV TRIM0 TRIM1 TRIM2 0 lp_divider
XC VOUT VDIV VREF NBIAS FLAG 0 lp_comparator
XINV FLAG 0 0 VOUT VOUT FLAGB sky130_fd_sc_hd__inv_1
CINV FLAGB 0 5f

* ties to code 100, opened when tied=0
RRU0 TRIM0 VOUT {1+(1-trim0)*1e12+(1-tied)*1e15}
RRD0 TRIM0 0 {1+trim0*1e12+(1-tied)*1e15}
RRU1 TRIM1 VOUT {1+(1-trim1)*1e12+(1-tied)*1e15}
RRD1 TRIM1 0 {1+trim1*1e12+(1-tied)*1e15}
RRU2 TRIM2 VOUT {1+(1-trim2)*1e12+(1-tied)*1e15}
RRD2 TRIM2 0 {1+trim2*1e12+(1-tied)*1e15}
* 10 TOhm from each node: at 0 V every device is off, and the operating point was
* singular and fell back to ngspice's transient start
.options itl1=1000 rshunt=1e13

.control
set num_threads=1
let rise_tied = 0
let rise_float = 0
let fall_float = 0
let early = 0
let pins = 0

* tied, then floating; the same slow ramp up and down
foreach state 1 0
  alterparam tied=$state
  alterparam shape=1
  reset
  tran 20n 445u 0 100n
  let fr = v(flag)/(v(vout)+1e-6)
  meas tran trip when fr=0.5 rise=1 from=40u
  meas tran vrise find v(vout) at=trip
  if $state = 1
    let rise_tied = vrise
  else
    let rise_float = vrise
    meas tran tdrop when fr=0.5 fall=1 from=220u
    meas tran vfall find v(vout) at=tdrop
    let fall_float = vfall
    meas tran s02 when v(vout)=0.2 rise=1
    meas tran s075 when v(vout)=0.75 rise=1
    meas tran ratio_slow max fr from=s02 to=s075
    let early = ratio_slow
    * pin levels over VOUT at the top of the ramp; bit set above half of it
    meas tran vtop avg v(vout) from=210u to=220u
    meas tran p0 avg v(trim0) from=210u to=220u
    meas tran p1 avg v(trim1) from=210u to=220u
    meas tran p2 avg v(trim2) from=210u to=220u
    let pins = 4*(p2 gt vtop/2) + 2*(p1 gt vtop/2) + (p0 gt vtop/2)
    let p0r = p0/vtop
    let p1r = p1/vtop
    let p2r = p2/vtop
    echo "trim0_ratio = $&p0r"
    echo "trim1_ratio = $&p1r"
    echo "trim2_ratio = $&p2r"
  end
  destroy all
end

* floating pins on a 0.2 V/us ramp from 0 V
alterparam shape=2
reset
tran 1n 12u 0 10n
let fr = v(flag)/(v(vout)+1e-6)
meas tran t02 when v(vout)=0.2 rise=1
meas tran t075 when v(vout)=0.75 rise=1
meas tran ratio_ramp max fr from=t02 to=t075
if ratio_ramp > early
  let early = ratio_ramp
end
meas tran q0 avg v(trim0) from=5u to=12u
meas tran q1 avg v(trim1) from=5u to=12u
meas tran q2 avg v(trim2) from=5u to=12u
let ramp_pins = 4*(q2 gt 0.5) + 2*(q1 gt 0.5) + (q0 gt 0.5)

let shift = (rise_float-rise_tied)*1e3
let hysteresis = (rise_float-fall_float)*1e3
echo "float_code = $&pins"
echo "float_ramp_code = $&ramp_pins"
echo "rise_tied_v = $&rise_tied"
echo "rise_float_v = $&rise_float"
echo "float_shift_mv = $&shift"
echo "float_hysteresis_mv = $&hysteresis"
echo "float_early_ratio = $&early"
.endc
.end
