bias_start
* ramp fixture: PWL source through a small series resistance
Vs src 0 dc 0 pwl(0 0 5u 1.0)
Rs src vout 100
* the multiplier's own current, through a sense source
Vsense vout vbias 0
Xdut vbias vref nbias 0 lp_bias

* its loads in the IP: the comparator on VREF and NBIAS, the divider at code 100
Xdiv vout vdiv 0 0 vout 0 lp_divider
Xcomp vout vdiv vref nbias flag 0 lp_comparator
Xinv flag 0 0 vout vout flagb sky130_fd_sc_hd__inv_1
Cinv flagb 0 5f
* gear: trapezoidal rings in the source current after the start-up spike
.option method=gear
* 10 TOhm from each node: at 0 V every device is off, and the operating point was
* singular and fell back to ngspice's transient start. The running state took gmin
* stepping at some crossings with the default Newton limit.
.options itl1=10000 rshunt=1e13
.nodeset v(vref)=0.6 v(xdut.mirror)=0.55 v(xdut.cascode)=0.24 v(xdut.source)=0.11 v(xdut.run)=1.0 v(xdut.start)=0 v(nbias)=0.4

.control
set num_threads=1
save vout i(vsense) vref

* running state: VOUT held at 1.0 V, started from the nodeset
alter @vs[pwl] = [ 0 1.0 1u 1.0 ]
tran 50n 20u 0 100n
let last = length(time) - 1
let irun_na = i(vsense)[last]*1e9
let vref_v = v(vref)[last]
set irun_keep = $&irun_na
set vref_keep = $&vref_v

* ramp from 0 V
alter @vs[pwl] = [ 0 0 5u 1.0 ]
tran 20n 60u 0 50n
let irun_na = $irun_keep
let vref_v = $vref_keep
let t = time
let iv = i(vsense)*1e9
let vv = v(vout)
let n = length(t)
let band = 0.1*irun_na
let k = 0
let tcross = -1
let tin = -1
let out_at_end = 0
while k < n
  if tcross < 0
    if vv[k] >= 0.8
      let tcross = t[k]
      let tin = t[k]
    end
  end
  if tcross >= 0
    if abs(iv[k] - irun_na) > band
      let tin = -1
      let out_at_end = 1
    else
      if out_at_end > 0
        let tin = t[k]
        let out_at_end = 0
      end
    end
  end
  let k = k + 1
end

if irun_na < 1
  echo "bias_start: reference solution is not running"
  let start_us = 1000
else
  if tcross < 0
    echo "bias_start: VOUT never passed 0.8 V"
    let start_us = 1000
  else
    if tin < 0
      echo "bias_start: the ramped multiplier never started"
      let start_us = 1000
    else
      let start_us = (tin - tcross)*1e6
    end
  end
end
echo "start_us = $&start_us"
echo "irun_na = $&irun_na"
echo "vref_v = $&vref_v"
.endc
.end
