bias_char
Vs vout 0 dc 1.0
Xdut vout vref nbias 0 lp_bias
* unit mirror, drain held at 0.5 V
Vu du 0 dc 0.5
XMU du nbias 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Btemp tsense 0 V=temper
.option method=gear
.nodeset v(vref)=0.6 v(xdut.mirror)=0.55 v(xdut.cascode)=0.24 v(xdut.source)=0.11 v(xdut.run)=1.0 v(xdut.start)=0 v(nbias)=0.4

.control
set num_threads=1
save i(vs) i(vu) vref tsense
* each point: 30 us transient, mean over the last 10 us

* at the corner temperature
alter vs dc=0.75
tran 100n 30u 0 100n
linearize
let n = length(time)
let k0 = n - 101
let k1 = n - 1
let it = -mean(i(vs)[k0,k1])*1e9
let iu = -mean(i(vu)[k0,k1])*1e9
let vr = mean(v(vref)[k0,k1])
let tc = mean(v(tsense)[k0,k1])
set it_a = $&it
set iu_a = $&iu
set vr_a = $&vr
set tc_a = $&tc
alter vs dc=1.0
tran 100n 30u 0 100n
linearize
let n = length(time)
let k0 = n - 101
let k1 = n - 1
let it = -mean(i(vs)[k0,k1])*1e9
let iu = -mean(i(vu)[k0,k1])*1e9
let vr = mean(v(vref)[k0,k1])
let tc = mean(v(tsense)[k0,k1])
set it_b = $&it
set iu_b = $&iu
set vr_b = $&vr
set tc_b = $&tc
alter vs dc=1.8
tran 100n 30u 0 100n
linearize
let n = length(time)
let k0 = n - 101
let k1 = n - 1
let it = -mean(i(vs)[k0,k1])*1e9
let iu = -mean(i(vu)[k0,k1])*1e9
let vr = mean(v(vref)[k0,k1])
let tc = mean(v(tsense)[k0,k1])
set it_c = $&it
set iu_c = $&iu
set vr_c = $&vr
set tc_c = $&tc

* temperature slope at 1.0 V
option temp=0
alter vs dc=1.0
tran 100n 30u 0 100n
linearize
let n = length(time)
let k0 = n - 101
let k1 = n - 1
let it = -mean(i(vs)[k0,k1])*1e9
let iu = -mean(i(vu)[k0,k1])*1e9
let vr = mean(v(vref)[k0,k1])
let tc = mean(v(tsense)[k0,k1])
set it_cold = $&it
set iu_cold = $&iu
set vr_cold = $&vr
set tc_cold = $&tc
option temp=70
alter vs dc=1.0
tran 100n 30u 0 100n
linearize
let n = length(time)
let k0 = n - 101
let k1 = n - 1
let it = -mean(i(vs)[k0,k1])*1e9
let iu = -mean(i(vu)[k0,k1])*1e9
let vr = mean(v(vref)[k0,k1])
let tc = mean(v(tsense)[k0,k1])
set it_hot = $&it
set iu_hot = $&iu
set vr_hot = $&vr
set tc_hot = $&tc

let vcold = $vr_cold
let vhot = $vr_hot
let tcold = $tc_cold
let thot = $tc_hot
if abs(tcold) > 0.5 or abs(thot - 70) > 0.5
  echo "bias_char: temperature did not follow option temp"
  let drift = 1e6
else
  let drift = (vhot - vcold)/(thot - tcold)*1e6
end
let rel = $it_a / $it_b
echo "itotal_0v75_na = $it_a"
echo "itotal_1v0_na = $it_b"
echo "itotal_1v8_na = $it_c"
echo "iu_0v75_na = $iu_a"
echo "iu_1v0_na = $iu_b"
echo "iu_1v8_na = $iu_c"
echo "vref_0v75_v = $vr_a"
echo "vref_1v0_v = $vr_b"
echo "vref_1v8_v = $vr_c"
echo "itotal_0v75_rel = $&rel"
echo "vref_drift_uv_per_k = $&drift"
.endc
.end
