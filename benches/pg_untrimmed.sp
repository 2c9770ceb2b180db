LimitPump power-good threshold at the untrimmed code
VS src 0 pwl(0 0 35u 0.7 45u 0.7 220u 1.05)
RS src VOUT 100
XB VOUT VREF NBIAS 0 lp_bias
XD VOUT VDIV 0 0 VOUT 0 lp_divider
XC VOUT VDIV VREF NBIAS FLAG 0 lp_comparator
XINV FLAG 0 0 VOUT VOUT FLAGB sky130_fd_sc_hd__inv_1
CINV FLAGB 0 5f
* 10 TOhm from each node: at 0 V every device is off, and the operating point was
* singular and fell back to ngspice's transient start
.options itl1=1000 rshunt=1e13

.control
set num_threads=1
tran 20n 220u 0 100n
let fr = v(flag)/(v(vout)+1e-6)
meas tran trip when fr=0.5 rise=1 from=40u
meas tran vrise find v(vout) at=trip
let rise_mv = vrise*1e3
echo "rise_mv = $&rise_mv"
.endc
.end
