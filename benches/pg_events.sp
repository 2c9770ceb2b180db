LimitPump power-good detector through field events
.param trim0=0 trim1=0 trim2=1
.param shape=0
.param trise=0.5u
* each event starts at tev, the detector settled at the starting level
.param tev=60u
.param vfloor=0.8
.param tdip={5e-6*ln(1.44/vfloor)}

* rail shapes: 0 slow trim ramp; 1 a field return (fall to 1.04 V over 10 us, rise to
* 1.61 V in trise); 2 a discharge with tau 5 us from 1.44 V; 3 a dip to 0.57 V over 5 us
* and back to 1.3 V in 3 us; 4 the discharge of 2 stopped at vfloor, then back to 1.44 V
* with tau 0.3 us. Each event shape starts from 0 V, ramped over 10 us.
VS0 src0 0 pwl(0 0 35u 0.7 45u 0.7 220u 1.05)
VS1 src1 0 pwl(0 0 10u 1.3 {tev} 1.3 {tev+10u} 1.04 {tev+10u+trise} 1.61)
BS2 src2 0 V=1.44*min(time/10e-6,1)*exp(-max(time-{tev},0)/5e-6)
VS3 src3 0 pwl(0 0 10u 1.3 {tev} 1.3 {tev+5u} 0.57 {tev+8u} 1.3)
BS4 src4 0 V=time<{tev+tdip}?v(src2):1.44-(1.44-{vfloor})*exp(-(time-{tev+tdip})/0.3e-6)
* shapes picked by range: after alterparam, shape==3 read false
BR VOUT_SRC 0 V={(shape<0.5)*v(src0)+(abs(shape-1)<0.5)*v(src1)+(abs(shape-2)<0.5)*v(src2)+(abs(shape-3)<0.5)*v(src3)+(shape>3.5)*v(src4)}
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

tran 1n 2n
let tcorner = v(tc)[0]
destroy all

.include trim_search.sp

* every figure starts failing and is set only from measures that cannot fail
let flag_min_ratio = 0
let settled_ratio = 0
let fall_vout_v = 0
let reassert_us = 1000
let reassert_vout_v = 0
let dip_mid_us = 1000
let dip_low_ratio = 1

* (a) field return, rise in 0.5 us and in 0.2 us; lowest flag over output from the
* start of the fall to 20 us after the return
let worst = 1
foreach rise 0.5u 0.2u
  alterparam shape=1
  alterparam trise=$rise
  reset
  option temp=$&tcorner
  save v(vout) v(flag) v(tc)
  tran 10n 90u 0 20n
  meas tran tmeasured avg v(tc) from=1u to=90u
  echo "trace measured temp $&tmeasured"
  let fr = v(flag)/(v(vout)+1e-6)
  meas tran frset min fr from=50u to=60u
  meas tran frmin min fr from=60u to=90u
  echo "trace return $rise settled $&frset lowest $&frmin"
  if frset < worst
    let worst = frset
  end
  if frmin < worst
    let worst = frmin
  end
  destroy all
end
let flag_min_ratio = worst

* (b) discharge from 1.44 V with tau 5 us: the output when FLAG falls through half of it
alterparam shape=2
reset
option temp=$&tcorner
save v(vout) v(flag)
tran 10n 75u 0 20n
let half = v(flag)-0.5*v(vout)
let fr = v(flag)/(v(vout)+1e-6)
meas tran frset min fr from=50u to=60u
meas tran halfmin min half from=60u to=75u
let settled_ratio = frset
if frset > 0.9
  if halfmin < 0
    meas tran tfall when half=0 fall=1 from=60u
    meas tran vfall find v(vout) at=tfall
    let fall_vout_v = vfall
  end
end
destroy all

* (c) dip to 0.57 V and back: time from the start of the rise until FLAG rises through
* half of the output; FLAG must have fallen in the dip
alterparam shape=3
reset
option temp=$&tcorner
save v(vout) v(flag)
tran 10n 85u 0 20n
let half = v(flag)-0.5*v(vout)
let fr = v(flag)/(v(vout)+1e-6)
meas tran frset min fr from=50u to=60u
meas tran frdip min fr from=60u to=85u
meas tran halfend max half from=65u to=85u
let dip_low_ratio = frdip
if frset > 0.9
  if frdip < 0.5
    meas tran tdrop when half=0 fall=1 from=60u
    let tfrom = tdrop
    if tfrom < 65e-6
      let tfrom = 65e-6
    end
    let halfafter = halfend
    if tdrop > 65e-6
      meas tran halfafter max half from=tdrop to=85u
    end
    if halfafter > 0
      meas tran trise when half=0 rise=1 from=$&tfrom
      let reassert_us = (trise-65e-6)*1e6
      meas tran vreassert find v(vout) at=trise
      let reassert_vout_v = vreassert
    end
  end
end
if settled_ratio > frset
  let settled_ratio = frset
end
destroy all

* (d) the discharge of (b) stopped 3 to 30 mV above and below the output where FLAG fell
* there, then a fast return: the longest stretch of FLAG between 0.1 and 0.9 of the output
if fall_vout_v > 0
  let dip_mid_us = 0
  let vedge = fall_vout_v
  foreach offset 0.03 0.01 0.003 -0.003 -0.01 -0.03
    let floorlevel = vedge + $offset
    alterparam shape=4
    alterparam vfloor=$&floorlevel
    reset
    option temp=$&tcorner
    save v(vout) v(flag)
    tran 10n 90u 0 10n
    linearize
    let fr = v(flag)/(v(vout)+1e-6)
    meas tran dlow min v(vout) from=60u to=90u
    let n = length(time)
    let k = 0
    let tmid = -1
    let longest = 0
    while k < n
      if time[k] >= 60e-6
        if fr[k] > 0.1
          if fr[k] < 0.9
            if tmid < 0
              let tmid = time[k]
            end
            if time[k] - tmid > longest
              let longest = time[k] - tmid
            end
          else
            let tmid = -1
          end
        else
          let tmid = -1
        end
      end
      let k = k + 1
    end
    let longest_us = longest*1e6
    echo "trace dip floor $&dlow middle_us $&longest_us"
    if longest_us > dip_mid_us
      let dip_mid_us = longest_us
    end
    destroy all
  end
end

echo "flag_min_ratio = $&flag_min_ratio"
echo "fall_vout_v = $&fall_vout_v"
echo "reassert_us = $&reassert_us"
echo "reassert_vout_v = $&reassert_vout_v"
echo "dip_mid_us = $&dip_mid_us"
echo "dip_low_ratio = $&dip_low_ratio"
echo "settled_ratio = $&settled_ratio"
.endc
.end
