* lp_bias: self-biased beta multiplier with a quiet start-up
.subckt lp_bias VOUT VREF NBIAS GND

* PMOS mirror, W/L 1: VSG leaves the cascode room at 0.75 V
* gate area small, as MIRROR's capacitance sets the settling
XP1 VREF MIRROR VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2 MIRROR MIRROR VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP3 NBIAS MIRROR VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* M1, reference: three units in series, L 60
* moderate inversion, near the zero-drift point
XM1A VREF VREF STACK1 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1B STACK1 VREF STACK2 GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1C STACK2 VREF GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* M2: three units in parallel, K = 9
* a large K lowers the loop gain and speeds settling
XM2A CASCODE VREF SOURCE GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2B CASCODE VREF SOURCE GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2C CASCODE VREF SOURCE GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cascode, weak inversion
XMC MIRROR VREF CASCODE GND sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* source resistor, 6 MOhm
XR SOURCE GND GND sky130_fd_pr__res_high_po w=0.35 l=6000

* NBIAS diode, the comparator's mirror size
XMN NBIAS NBIAS GND GND sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up latch
* MS1 pulls MIRROR down while START is high
XMS1 MIRROR START GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MS3 holds RUN low against leakage
* L 20: at sf and 0 C, with the lvt PMOS threshold near 0.66 V, an L 4 device held RUN
* at 0.18 V until VOUT reached 0.71 V, and the multiplier ran at five times its current.
XMS3 RUN START GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* four times the mirror's W/L, so it outruns MS3
XMS2 RUN MIRROR VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* inverter, quiet once RUN sits at VOUT
XMIP START RUN VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN START RUN GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MOS capacitor, delays the release
XMS4 GND RUN GND GND sky130_fd_pr__nfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire loads
CW1 VREF GND 5f
CW2 MIRROR GND 5f
CW3 NBIAS GND 5f
CW4 RUN GND 2f
CW5 SOURCE GND 5f

* line feed-forward, 20 fF
* CASCODE's charge to ground lets the loop's current droop by a fifth while VOUT falls at
* 0.15 V/us, and VREF with it, 13 mV at tt and 20 mV at sf and 0 C. This returns it.
XCC CASCODE VOUT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends lp_bias
