* lp_comparator: power-good comparator with latched hysteresis and a start-up hold
.subckt lp_comparator VOUT VDIV VREF NBIAS FLAG GND

* input pair
* lvt L 2 curve: 20 nA/um, gm/ID 26
* W/L 0.5 for D's headroom
* small drains on X
XM1 X VDIV TAIL GND sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 D VREF TAIL GND sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, two times I_U
* lvt L 4 as NBIAS's diode
* two in series, half I_U
XM5A0 TAIL NBIAS STACK0 GND sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5B0 STACK0 NBIAS GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5A1 TAIL NBIAS STACK1 GND sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5B1 STACK1 NBIAS GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5A2 TAIL NBIAS STACK2 GND sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5B2 STACK2 NBIAS GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5A3 TAIL NBIAS STACK3 GND sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5B3 STACK3 NBIAS GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS mirror, diode on D
* lvt L 1 curve: 5 nA/um, gm/ID 20
* W/L 4 for D at sf and 0 C
* At W/L 8 the diode runs under 2 Vt at fs and 70 C and the offset grew to 95 mV.
XM3 D D VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
XM4 X D VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16

* hysteresis: I_H steered by X and ABOVE
* X low, ABOVE sinks I_H from X; X high, BELOW sinks it from D, which the mirror adds to X.
* The trips sit at Ia - Ib = +-I_H: a ratio of NBIAS mirrors, not a PMOS threshold.
* switches, in triode
XM6 X ABOVE STEER GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* open while held
XM6B STEER RELEASE HS GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7 D BELOW HS GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* closed while held
* Held in the low state, FLAG rises at the rising threshold even after a lagging VREF.
XM7B D HOLD HS GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* I_H, 0.23 of the tail
* as the tail, 0.92 um fingers
* At 0.25 the fall on a discharge came under 0.75 V at sf and 0 C.
XM8A HS NBIAS HSTACK GND sky130_fd_pr__nfet_01v8_lvt w=0.92 l=4 nf=1 ad=0.2668 as=0.2668 pd=2.42 ps=2.42
XM8B HSTACK NBIAS GND GND sky130_fd_pr__nfet_01v8_lvt w=0.92 l=4 nf=1 ad=0.2668 as=0.2668 pd=2.42 ps=2.42

* ABOVE inverter, small gates on X
* standard NMOS, above TAIL
* PMOS L 0.5 for leakage
XM9 ABOVE X VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 ABOVE X GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* BELOW inverter
XM11 BELOW ABOVE VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 BELOW ABOVE GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage
* pull-up, L 4
XM20 FLAG BELOW PU VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM21 FLAG BELOW GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up switch, off while held
XM22 PU HOLD VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* FLAG pull-down, on HOLD
* W/L 24 outruns the pull-up's leakage from 0.15 V of VOUT.
XM23 FLAG HOLD GND GND sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
* FLAG load, 20 fF
XC2 FLAG GND sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* start-up hold
* HOLD keeps FLAG low until VREF nears its level and TIMER has run. A fall once FLAG was up
* re-arms it; TIMER then stays reset until the comparator is above, whatever the depth.
* mirror, 0.2 I_U
XM30 READY NBIAS GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM31 READY READY VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.5 l=5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VLOW pull-up, 0.1 I_U
XM32 VLOW READY VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* release on VREF, standard threshold
* L 30, release near 0.93 VREF
* L 20 let FLAG rise with VREF 3 % low. The ss model fails its check at W 0.42, L 20.
XM33A VLOW VREF VL2 GND sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM33B VL2 VREF VL3 GND sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM33C VL3 VREF GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VLOW up with VOUT before the bias runs
XCP VLOW VOUT sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* timer, 0.2 I_U into 46 fF
* About 10 us at tt: VREF's creep to 2 % after a cut that left the bias half running.
XM34 CH READY VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.5 l=5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM35 TIMER VLOW CH VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCR TIMER GND sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
* HOLD inverter
* short PMOS, less coupling
XM37 HOLD TIMER VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM38 HOLD TIMER GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RELEASE inverter
XM49 RELEASE HOLD VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM50 RELEASE HOLD GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset on VLOW while held
* Not once released: a fast return lifts VLOW through its 32 fF.
XM39 TIMER VLOW RESETLOW GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM40 RESETLOW HOLD GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset while below, once armed
* L 4: BELOW and ARMED overlap as FLAG rises; at L 0.5 that reset TIMER.
XM41 TIMER BELOW RESETFALL GND sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM42 RESETFALL ARMED GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ARMED latch
* set by FLAG
XM43 ARMED DISARMED VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM44 ARMED DISARMED GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM45 DISARMED ARMED VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM46 DISARMED ARMED GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM47 DISARMED FLAG GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cleared while held, above or VREF low
XM48 ARMED HOLD DISARM GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM51 DISARM ABOVE GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM52 DISARM VLOW GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* power-up default, ARMED low
XCA1 ARMED GND sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCA2 DISARMED VOUT sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* estimated wire loads
CW1 X GND 1f
CW2 D GND 2f
CW3 TAIL GND 1f
CW4 HS GND 1f
CW5 VLOW GND 1f
CW6 FLAG GND 3f
CW7 TIMER GND 1f
.ends lp_comparator
