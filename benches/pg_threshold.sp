LimitPump power-good threshold bench
.param trim0=0 trim1=0 trim2=1
.param shape=0
.param slope=2e3

* rail shapes: 0 slow trim ramp, 1 slow up and down, 2 and 3 ramps from 0 V at 0.2 and 4 V/us
VS src 0 pwl(0 0 {35u} 0.7 {45u} 0.7 {45u+0.35/slope} 1.05 {45u+0.8/slope} 0.6)
VF fast 0 pwl(0 0 {1/((shape==2)*0.2e6+(shape==3)*4e6+(shape<2))} 1.0)
BR VOUT_SRC 0 V={(shape<2)*v(src)+(shape>=2)*v(fast)}
RS VOUT_SRC VOUT 100

XB VOUT VREF NBIAS 0 lp_bias
XD VOUT VDIV TRIM0 TRIM1 TRIM2 0 lp_divider
XC VOUT VDIV VREF NBIAS FLAG 0 lp_comparator
XINV FLAG 0 0 VOUT VOUT FLAGB sky130_fd_sc_hd__inv_1
CINV FLAGB 0 5f

RRU0 TRIM0 VOUT {1+(1-trim0)*1e12}
RRD0 TRIM0 0 {1+trim0*1e12}
RRU1 TRIM1 VOUT {1+(1-trim1)*1e12}
RRD1 TRIM1 0 {1+trim1*1e12}
RRU2 TRIM2 VOUT {1+(1-trim2)*1e12}
RRD2 TRIM2 0 {1+trim2*1e12}
BT tc 0 V=temper
* 10 TOhm from each node: at 0 V every device is off, and the operating point was
* singular and fell back to ngspice's transient start
.options itl1=1000 rshunt=1e13

.control
set num_threads=1
let tcorner = 0
let best = 99
let trimcode = 4
let early = 0
let rise = 0
let fall = 0
let k = 0

tran 1n 2n
let tcorner = v(tc)[0]
destroy all

.include trim_search.sp

* up and down at the corner temperature
alterparam shape=1
reset
option temp=$&tcorner
tran 20n 445u 0 100n
meas tran tmeasured avg v(tc) from=1u to=445u
echo "trace measured temp $&tmeasured"
let fr = v(flag)/(v(vout)+1e-6)
meas tran trip when fr=0.5 rise=1 from=40u
meas tran vrise find v(vout) at=trip
meas tran tdrop when fr=0.5 fall=1 from=220u
meas tran vfall find v(vout) at=tdrop
meas tran s02 when v(vout)=0.2 rise=1
meas tran s075 when v(vout)=0.75 rise=1
meas tran ratio_slow max fr from=s02 to=s075
meas tran vtop avg v(vout) from=210u to=220u
meas tran dtop avg v(vdiv) from=210u to=220u
let k = dtop/vtop
let rise = vrise
let fall = vfall
let early = ratio_slow
destroy all

* ramps from 0 V with the detector discharged
foreach form 2 3
  alterparam shape=$form
  reset
  option temp=$&tcorner
  tran 1n 12u 0 10n
  let fr = v(flag)/(v(vout)+1e-6)
  meas tran t02 when v(vout)=0.2 rise=1
  meas tran t075 when v(vout)=0.75 rise=1
  meas tran ratio_ramp max fr from=t02 to=t075
  echo "trace ramp $form early $&ratio_ramp"
  if ratio_ramp > early
    let early = ratio_ramp
  end
  if $form = 2
    let lag = abs(k*v(vout)-v(vdiv))
    meas tran t05 when v(vout)=0.5 rise=1
    meas tran lag_max max lag from=t05 to=5u
    let lagmv = lag_max*1e3
    echo "vdiv_lag_mv = $&lagmv"
  end
  destroy all
end

let hysteresis = (rise-fall)*1e3
echo "rise_v = $&rise"
echo "hysteresis_mv = $&hysteresis"
echo "flag_early_ratio = $&early"
.endc
.end
