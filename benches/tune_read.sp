* C7 read by transient on the probe, as wafer test takes it: uncut die at 27 C, unpowered
* A control-section fragment; the deck declares cuncut and ttune. VOUT is held at 0 V,
* the pads carry vprobe a side from 1 us, and cuncut is the carrier-frequency admittance
* over 27 periods from 2 us, over omega.
* An .ac reading at the unpowered point is not used: with every node at 0 V the sign of
* each pump device's Vds is numerical noise, which picks its source end and moves the
* reading by 0.17 pF with the netlist's order; the signal swings through both.
alterparam rfmode=0
alterparam rhold=1e15
alterparam vh0=0
alterparam vh1=0
alterparam vh2=0
alterparam probe=1
alterparam tprobe=1u
alterparam tune0=1
alterparam tune1=1
alterparam tune2=1
reset
option temp=27
save v(ANT_P) v(ANT_N) i(VTP) v(tc)
* window: 2 us plus 27 periods
tran 0.5n 3.99115u 0 0.5n
meas tran tread avg v(tc) from=2u to=3.99115u
let ttune = tread

* quadrature sums of pad voltage and current
let omega = 2*pi*13.56e6
let vdiff = v(ANT_P) - v(ANT_N)
let ipad = -i(VTP)
let vsin = vdiff*sin(omega*time)
let vcos = vdiff*cos(omega*time)
let isin = ipad*sin(omega*time)
let icos = ipad*cos(omega*time)
meas tran avsin integ vsin from=2u to=3.99115u
meas tran avcos integ vcos from=2u to=3.99115u
meas tran aisin integ isin from=2u to=3.99115u
meas tran aicos integ icos from=2u to=3.99115u
let cuncut = (aicos*avsin - aisin*avcos)/(avsin*avsin + avcos*avcos)/omega
destroy all
alterparam probe=0
alterparam tprobe=0
