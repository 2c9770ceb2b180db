* lp_limiter
.subckt lp_limiter VOUT RF_P RF_N GND

* reference stack
* Each nfet sits in its own p-well in deep n-well with body to source. Body at GND
* loses a quarter of the gate swing to body effect and widens the corner spread.
* l=4 for the lowest threshold spread per volt; w=8 on 1 MOhm puts the onset at
* 1.19 V at ff_hot and 1.13 V at the sf_hot crossing, and charges G fast enough to
* hold the crest of a step to 0 dBm at ss_cold (1.80 V with w=3 on 4 MOhm)
XS1 VOUT VOUT S1 S1 sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2 S1 S1 G G sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate pull-down, 1 MOhm in two strips
* The stack draws 73 nA at 1.0 V, tt. Its high corner at ss_cold pulls the onset
* down where the stack pushes it up.
XR1 G R1 GND sky130_fd_pr__res_high_po w=0.35 l=500
XR2 R1 GND GND sky130_fd_pr__res_high_po w=0.35 l=500

* shunt clamp, 32 fingers of 25 um
* Short and wide so that 0.5 mA needs the least gate swing above the 1 uA onset
XM1 VOUT G GND GND sky130_fd_pr__nfet_01v8 w=800 l=0.15 nf=32 ad=116 as=123.25 pd=809.28 ps=859.86

* RF shunt on the same gate
* The pump can't absorb the excess at full power, so without it the tank rings up
* past the stress limit. RF_P and RF_N rest near v1, so the shunt's channel never
* goes below GND and stays off at -12 dBm.
* two halves, since the model has no bin past 1000 um; 640 um held the tank to 2.05 V at tt
XSH RF_P G RF_N GND sky130_fd_pr__nfet_01v8_lvt w=640 l=0.15 nf=32 ad=92.8 as=98.6 pd=652.6 ps=693.2
XSH2 RF_P G RF_N GND sky130_fd_pr__nfet_01v8_lvt w=640 l=0.15 nf=32 ad=92.8 as=98.6 pd=652.6 ps=693.2

* feed-forward from VOUT, band-pass into G
* The stack passes little current until VOUT is past the onset, so through a step to
* 0 dBm G lagged the tank's ring-up and the tank capacitance reached 2.04 V at ss_cold.
* The pair lifts G with VOUT's rise; XRX returns X to GND in 3.2 us, so the slow rise
* of a start from 0 V lifts G little. A single 2 pF from VOUT to G held G up through
* the start and slowed it from 4.6 to 13.7 us at ss_cold, -12 dBm.
* With X returned in 0.8 us (0.1 MOhm), X's fall after the fast recharge that follows
* a field gap pulled G down again, and the output crested 0.12 V over its level.
XCF X VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=20
XC2 G X sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=20
* 0.4 MOhm
XRX X GND GND sky130_fd_pr__res_high_po w=0.35 l=400

* swing clamp, on a gate H of its own
* G follows VOUT, so it is low whenever the carrier returns onto a store that fell
* during a gap, and the tank rang up within a microsecond, before G rose. H is held
* one peak-diode drop below the higher input, and XSW conducts once H is a threshold
* above the lower input. It takes 0.1 mW at 1.23, 1.31 and 1.38 V of differential
* peak at ff_hot, tt and ss_cold; -12 dBm gives about 1.0 V at every corner. H does not
* touch G.
* peak diodes, lvt, fast enough to lift H within a carrier cycle
XPP RF_P RF_P H GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPN RF_N RF_N H GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bleed of H, 8 MOhm in eight strips
* Its current comes from v1 through the inputs' returns; 2 MOhm cost 7 mV of output at
* ff_hot, -12 dBm.
XRH1 H RH1 GND sky130_fd_pr__res_high_po w=0.35 l=1000
XRH2 RH1 RH2 GND sky130_fd_pr__res_high_po w=0.35 l=1000
XRH3 RH2 RH3 GND sky130_fd_pr__res_high_po w=0.35 l=1000
XRH4 RH3 RH4 GND sky130_fd_pr__res_high_po w=0.35 l=1000
XRH5 RH4 RH5 GND sky130_fd_pr__res_high_po w=0.35 l=1000
XRH6 RH5 RH6 GND sky130_fd_pr__res_high_po w=0.35 l=1000
XRH7 RH6 RH7 GND sky130_fd_pr__res_high_po w=0.35 l=1000
XRH8 RH7 GND GND sky130_fd_pr__res_high_po w=0.35 l=1000
* swing shunt, six fingers of 20 um
* Standard threshold and l=0.5 for the least corner spread of its onset; an lvt shunt
* with a standard peak diode spread it by 0.24 V and loaded ff_hot at -12 dBm.
XSW RF_P H RF_N GND sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32

* estimated wire loads, until drawn
CG G GND 5f
CH H GND 5f
.ends lp_limiter
