* lp_comparator
.subckt lp_comparator VOUT VDIV VREF NBIAS FLAG GND

* input pair, gm/ID near 27, 2 mV sigma each
XM1 A VDIV TAIL GND sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 B VREF TAIL GND sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail, 1.5 times I_U
XM5 TAIL NBIAS GND GND sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58

* loads: 0.5 um fingers, ratios by finger count, L off the 2 um bin edge
* A side small for speed; M7/M3 sets the falling trip
XM3 A A VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=2.5 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XM7 B A VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 nf=6 ad=0.435 as=0.58 pd=4.74 ps=6.32
* B side sized for matching; M6/M4 sets the rising trip
XM4 B B VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=2.5 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
XM6 A B VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 nf=6 ad=0.435 as=0.58 pd=4.74 ps=6.32

* pull-up, three times M3
XM8 FLAG A VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 nf=6 ad=0.435 as=0.58 pd=4.74 ps=6.32
* pull-down, half of I_U
XM9 FLAG NBIAS SINK GND sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 SINK NBIAS GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up hold
* HOLD keeps FLAG and the latch low until VREF is near its final value. The bias
* takes 10 us or more to settle near 0.6 V, and VDIV sits above the lagging VREF.
XM11 HOLD VOUT VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=2.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.8 pF, release about 10 us, as VREF needs at ff_hot
XC1 HOLD VOUT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* pull-up, I_U/2
XM14 READY NBIAS GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM15 READY READY VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=2.5 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XM16 HOLD READY VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=2.5 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
* release on VREF, standard threshold
* Outruns I_U/2 only near the final VREF; kept small, as gate area on VREF slows the bias.
XM12 HOLD VREF GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* latch set low
XM17 B HOLD GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* FLAG pull-down, on HOLD
XM13 FLAG HOLD GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* FLAG load, 20 fF
* Keeps the ramp's coupling through M8 and the load's gate under a fifth of VOUT.
XC2 FLAG GND sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* estimated wire loads
CA A GND 2f
CB B GND 2f
CT TAIL GND 1f
CS SINK GND 1f
CH HOLD GND 2f
CR READY GND 1f
CF FLAG GND 3f
.ends lp_comparator
