* lp_comparator: power-good comparator with hysteresis and a start-up hold
.subckt lp_comparator VOUT VDIV VREF NBIAS FLAG GND

* input pair, weak inversion
* W/L 0.5 lowers TAIL by 45 mV against 4/2, for D's headroom at 0.75 V, ss and 0 C.
* Gate area 4.5 um2: while FLAG is high M1 sits in triode and half its channel charge
* loads X. At 8 um2 that charge set most of the fall's delay; at 0.5 um2 the hysteresis
* spread over 30 samples at ss and 0 C was 39 to 74 mV.
XM1 X VDIV TAIL GND sky130_fd_pr__nfet_01v8_lvt w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM2 D VREF TAIL GND sky130_fd_pr__nfet_01v8_lvt w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* tail, three times I_U
* 1 um fingers as in the bias's NBIAS diode: wider fingers carry more per um, and a single
* 6 um device gave five times I_U. Two in series for area. At 2 I_U the flag's fall came
* under 0.75 V on a 0.16 V/us discharge: the delay is X slewing on the overdrive.
XM5A TAIL NBIAS T5 GND sky130_fd_pr__nfet_01v8_lvt w=6 l=4 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32
XM5B T5 NBIAS GND GND sky130_fd_pr__nfet_01v8_lvt w=6 l=4 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32

* PMOS mirror, diode on D
* W/L 1 for D's headroom: at sf and 0 C the lvt PMOS threshold is near 0.66 V, and at
* W/L 0.5 M2 fell into triode below 0.8 V and the fall came late.
XM3 D D VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XM4 X D VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* hysteresis: 0.62 of the tail sinks from D while X is high
* The rise then needs VDIV above VREF by about nVt ln(4.3); the fall trips near VDIV = VREF.
* An NMOS ratio holds at every corner; the cross-coupled lvt PMOS loads lost it at fs and
* 70 C, where their threshold is near 0.15 V and the off device leaks a tenth of the tail.
* Stacked like M5, for area: this ratio sets the hysteresis spread over mismatch.
XM6A HS NBIAS H6 GND sky130_fd_pr__nfet_01v8_lvt w=3.72 l=4 nf=4 ad=0.5394 as=0.8091 pd=4.88 ps=7.32
XM6B H6 NBIAS GND GND sky130_fd_pr__nfet_01v8_lvt w=3.72 l=4 nf=4 ad=0.5394 as=0.8091 pd=4.88 ps=7.32
* switch, standard threshold
* Off at X's low level, near TAIL; an lvt switch leaked there at ff and 70 C.
XM7 D X HS GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the same current into the tail while FLAG is high
* It leaves the falling trip where it is and slews X faster on a discharge.
XM7B TAIL FLAG HS GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter, small gates on X
XM8 FLAG X PU VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM9 FLAG X GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-up switch, off during the hold
* In series with M8 and 4 um long, so that at fs and 70 C the pair leaks less than M13
* pulls down from 0.15 V of VOUT.
XM8S PU HOLD VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up hold
* HOLD keeps FLAG low, and X high, from 0 V until VREF is near its final value and a
* delay has passed. VREF settles 10 us or more after the bias starts, while VDIV tracks
* VOUT at once. Only VLOW couples to VOUT, through 32 fF; HOLD and X are driven, so a
* fast rise of VOUT does not reach FLAG.
* mirror, 0.2 I_U
XM14 READY NBIAS GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM15 READY READY VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.5 l=5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VLOW pull-up, 0.1 I_U
XM16 VLOW READY VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* release on VREF, standard threshold
* Outruns M16 at 0.75 to 0.85 of the final VREF over the corners. Two 10 um devices in
* series: the ss model fails its parameter check at W 0.42, L 20.
XM12A VLOW VREF VL2 GND sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM12B VL2 VREF GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* VLOW up with VOUT before the bias runs
XCP VLOW VOUT sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* delay: GO charged by 0.2 I_U, reset at once
* About 70 fF to 0.4 V takes 5 to 10 us, which VREF needs at ff and 70 C.
XM18 CH READY VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.5 l=5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM19 GO VLOW CH VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM20 GO VLOW GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCR GO GND sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* keeper: GO follows VOUT once released
* Without it GO lags a fast return of VOUT and re-arms the hold.
XM21 GO HOLD VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* HOLD inverter
XM22 HOLD GO VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM23 HOLD GO GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* X high while held
XM17 X GO VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* FLAG pull-down, on HOLD
* W/L 24 outruns the pull-up's leakage from 0.15 V of VOUT.
XM13 FLAG HOLD GND GND sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
* FLAG load, 20 fF
* Keeps the ramp's coupling through the pull-up and the load's gate under a fifth of VOUT.
XC2 FLAG GND sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* estimated wire loads
CX X GND 1f
CD D GND 2f
CT TAIL GND 1f
CH VLOW GND 1f
CF FLAG GND 3f
.ends lp_comparator
