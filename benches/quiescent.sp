LimitPump quiescent current, no RF
.include ../cells/lp_harvester.spice

* antenna port through the board network, source at rest
RSP ANT_P lpr 39.2
RSN ANT_N lnr 39.2
LP lpr 0 5u
LN lnr 0 5u

VS src 0 pwl(0 0 5u 1.0)
RS src rail 100
VSENSE rail VOUT 0
XIP ANT_P ANT_N VOUT FLAG 0 0 VOUT 0 lp_harvester
XINV FLAG 0 0 rail rail FLAGB sky130_fd_sc_hd__inv_1
CINV FLAGB 0 5f
* 10 TOhm from each node: at 0 V every device is off, and the operating point was
* singular and fell back to ngspice's transient start
.options itl1=1000 rshunt=1e13

.control
set num_threads=1
* the rectifier inputs settle to v1 through 0.3 MOhm on 50 pF, a 15 us time constant
tran 100n 400u 0 200n
meas tran iavg avg i(VSENSE) from=300u to=400u
meas tran vflag avg v(FLAG) from=300u to=400u
let iq_ua = iavg*1e6
echo "iq_ua = $&iq_ua"
echo "flag_at_1v0_v = $&vflag"
.endc
.end
