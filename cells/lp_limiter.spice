* lp_limiter
.subckt lp_limiter VOUT RF_P RF_N GND

* reference stack
* Each nfet sits in its own p-well in deep n-well with body to source. Body at GND
* loses a quarter of the gate swing to body effect and widens the corner spread.
* l=4 for the lowest threshold spread per volt, w=3 puts the ff_hot onset near 1.17 V
XS1 VOUT VOUT S1 S1 sky130_fd_pr__nfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS2 S1 S1 G G sky130_fd_pr__nfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* gate pull-down, 4 MOhm in eight strips
* High enough that the stack draws 21 nA at 1.0 V, tt. Its high corner at ss_cold
* pulls the onset down where the stack pushes it up.
XR1 G R1 GND sky130_fd_pr__res_high_po w=0.35 l=500
XR2 R1 R2 GND sky130_fd_pr__res_high_po w=0.35 l=500
XR3 R2 R3 GND sky130_fd_pr__res_high_po w=0.35 l=500
XR4 R3 R4 GND sky130_fd_pr__res_high_po w=0.35 l=500
XR5 R4 R5 GND sky130_fd_pr__res_high_po w=0.35 l=500
XR6 R5 R6 GND sky130_fd_pr__res_high_po w=0.35 l=500
XR7 R6 R7 GND sky130_fd_pr__res_high_po w=0.35 l=500
XR8 R7 GND GND sky130_fd_pr__res_high_po w=0.35 l=500

* shunt clamp, 32 fingers of 25 um
* Short and wide so that 0.5 mA needs the least gate swing above the 1 uA onset
XM1 VOUT G GND GND sky130_fd_pr__nfet_01v8 w=800 l=0.15 nf=32 ad=116 as=123.25 pd=809.28 ps=859.86

* RF shunt on the same gate
* The pump can't absorb the excess at full power, so without it the tank rings up
* past the stress limit. RF_P and RF_N rest near v1, so the shunt's channel never
* goes below GND and stays off at -12 dBm.
XSH RF_P G RF_N GND sky130_fd_pr__nfet_01v8_lvt w=640 l=0.15 nf=32 ad=92.8 as=98.6 pd=652.6 ps=693.2

* estimated wire load on G, until drawn
CG G GND 5f
.ends lp_limiter
