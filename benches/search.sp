* search fixture: rail hold, temperature trace and operating-point hints
* The TRIM, TUNE and precharge fragments drive this hold; a measured run opens it.
* A deck sets icmode and vpre before including it.
.param vsearch={sqrt(0.4*pow(10,-1.2))}
.param rfmode=0 rhold=10 vh0=0 vh1=0.7 vh2=1.05
.param vamp={(rfmode==1)*vrun+(rfmode==2)*vsearch}

VH hold 0 pwl(0 {vh0} 35u {vh1} 45u {vh1} 220u {vh2})
RH VOUT hold {rhold}

BT tc 0 V=temper

* rail at t = 0: the hold's start in a search, else the deck's precharge (icmode 1) or 0 V
.param vstart={(icmode==0)*vh0+(icmode==1)*vpre}

* operating-point hints, as shares of the rail at t = 0
* Without them the detector's latches and the pump took gmin stepping at some rails
* (1.2 V at ss_cold, 0.9 V at tt). Hints guide Newton only; no node is held.
.nodeset v(XIP.VREF)=0.62 v(XIP.NBIAS)=0.43 v(XIP.VDIV)={0.7*vstart}
.nodeset v(XIP.Xbias.MIRROR)={0.56*vstart} v(XIP.Xbias.RUN)={vstart} v(XIP.Xbias.START)=0
.nodeset v(XIP.Xbias.CASCODE)=0.24 v(XIP.Xbias.SOURCE)=0.11
.nodeset v(XIP.Xcomp.D)={0.56*vstart} v(XIP.Xcomp.X)={0.15*vstart} v(FLAG)={vstart} v(XIP.Xcomp.HOLD)=0
.nodeset v(XIP.Xcomp.TAIL)=0.15 v(XIP.Xcomp.READY)={0.62*vstart} v(XIP.Xcomp.TIMER)={vstart} v(XIP.Xcomp.VLOW)=0
.nodeset v(XIP.Xcomp.ABOVE)={vstart} v(XIP.Xcomp.BELOW)=0 v(XIP.Xcomp.RELEASE)={vstart} v(XIP.Xcomp.ARMED)={vstart} v(XIP.Xcomp.DISARMED)=0
.nodeset v(XIP.Xrect.v1)={0.7*vstart} v(XIP.RF_P)={0.7*vstart} v(XIP.RF_N)={0.7*vstart}
.nodeset v(XIP.Xrect.ga1)={0.43*vstart} v(XIP.Xrect.gb1)={0.43*vstart}
.nodeset v(XIP.Xrect.ga2)={0.68*vstart} v(XIP.Xrect.gb2)={0.68*vstart}
.nodeset v(XIP.Xrect.a1)={0.26*vstart} v(XIP.Xrect.b1)={0.26*vstart}
.nodeset v(XIP.Xrect.a2)={0.96*vstart} v(XIP.Xrect.b2)={0.96*vstart}
.nodeset v(XIP.Xlim.G)={0.13*vstart} v(XIP.Xlim.S1)={0.56*vstart}
.options itl1=1000 rshunt=1e13
