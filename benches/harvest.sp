LimitPump harvest bench

.param pin_dbm=-12 rload=100e3
.param vsearch={sqrt(0.4*pow(10,-1.2))}
.param rfmode=0 rhold=10 vh0=0 vh1=0.7 vh2=1.05 icmode=0
.param vguess={1.0+0.4*(pin_dbm>-6)}
.param tune0=0 tune1=0 tune2=0 trim0=0 trim1=0 trim2=1
.param vamp={(rfmode==1)*vrun+(rfmode==2)*vsearch}

.include board.sp

* rail hold for the searches, open in the measured run
VH hold 0 pwl(0 {vh0} 35u {vh1} 45u {vh1} 220u {vh2})
RH VOUT hold {rhold}

* temperature trace
BT tc 0 V=temper

.param vstart={(icmode==0)*vh0+(icmode==1)*vguess}
* precharge of the store, and of the pump's inner nodes at their pumped share of it
* The pump's gate nodes settle through diode currents of nA, so from their DC values
* they take tens of us to reach the pumped state.
.ic v(VOUT)={vstart} v(XIP.Xrect.v1)={0.5*vstart}
.ic v(XIP.Xrect.ga1)={0.28*vstart} v(XIP.Xrect.gb1)={0.28*vstart}
.ic v(XIP.Xrect.ga2)={0.65*vstart} v(XIP.Xrect.gb2)={0.65*vstart}
* operating-point hints, for a rail above the power-good trip
.param ns_a={vstart-0.4} ns_ready={vstart-0.3}
.nodeset v(XIP.RF_P)={vstart/2} v(XIP.RF_N)={vstart/2}
.nodeset v(XIP.VREF)=0.6 v(XIP.NBIAS)=0.4 v(XIP.Xlim.G)=0.3
.nodeset v(XIP.Xcomp.A)={ns_a} v(XIP.Xcomp.B)={vstart} v(FLAG)={vstart} v(XIP.Xcomp.HOLD)=0
.nodeset v(XIP.Xcomp.TAIL)=0.3 v(XIP.Xcomp.READY)={ns_ready}
.nodeset v(XIP.Xvbn.x0)=0 v(XIP.Xvbn.y0)=0 v(XIP.Xvbn.x1)=0 v(XIP.Xvbn.y1)=0 v(XIP.Xvbn.x2)=0 v(XIP.Xvbn.y2)=0
.options itl1=1000 rshunt=1e13

.control
set num_threads=1

* results kept across analyses
let tcorner = 0
let best = 99
let trimcode = 4
let bestcurrent = -1
let tunecode = 0

* corner temperature, read before the searches
tran 1n 2n
let tcorner = v(tc)[0]
destroy all

.include trim_search.sp

* TUNE: most current into the rail held at 1.2 V at -12 dBm
alterparam rfmode=2
alterparam rhold=1
alterparam vh0=1.2
alterparam vh1=1.2
alterparam vh2=1.2
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code % 2
  let b1 = floor($code/2) % 2
  let b2 = floor($code/4)
  alterparam tune0=$&b0
  alterparam tune1=$&b1
  alterparam tune2=$&b2
  reset
  option temp=27
  tran 1n 2.5u 0 0.35n
  meas tran tsearch avg v(tc) from=1u to=2.5u
  meas tran ihold avg i(VH) from=1.4676u to=2.5u
  echo "trace tune $code temp $&tsearch current $&ihold"
  if ihold > bestcurrent
    let bestcurrent = ihold
    let tunecode = $code
  end
  destroy all
end
let b0 = tunecode % 2
let b1 = floor(tunecode/2) % 2
let b2 = floor(tunecode/4)
alterparam tune0=$&b0
alterparam tune1=$&b1
alterparam tune2=$&b2
echo "trace code tune $&tunecode"

* measured run at the corner temperature
* The first 12 us, from a precharge below the final output, settle the rectifier's
* inner nodes; the run proper is the 40 us after them.
alterparam rfmode=1
alterparam rhold=1e15
alterparam icmode=1
reset
option temp=$&tcorner
let loadohm = @RL[resistance]
echo "trace measured load $&loadohm"
echo "trace measured start 12e-6"
echo "trace measured stop 52e-6"
tran 1n 52u 0 0.35n
* a 1 ns grid keeps the raw file small; the carrier period is 74 ns
linearize
write harvest.raw
.endc
.end
