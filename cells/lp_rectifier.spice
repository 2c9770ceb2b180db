* lp_rectifier: two modified cross-coupled charge-pump stages
.subckt lp_rectifier RF_P RF_N VOUT GND

* stage 1, GND to v1
XCA1 RF_P a1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=24
* pump caps, 4.9 pF: 2.4 kOhm at 13.56 MHz, a seventh of the input resistance
XCB1 RF_N b1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=24
XNA1 a1 b1 GND GND sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=19.16 ps=28.74
* main pairs: 74% pump efficiency at 1.0 V drive, rectifier alone at tt
XNB1 b1 a1 GND GND sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=19.16 ps=28.74
XPA1 a1 ga1 v1 v1 sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=35.16 ps=52.74
* main PMOS: twice the NMOS, for its mobility
XPB1 b1 gb1 v1 v1 sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=35.16 ps=52.74
XKA1 RF_N ga1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4
* aux caps, 0.8 pF: over ten times the main PMOS gate
XKB1 RF_P gb1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4
XXA1 GND GND ga1 v1 sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=19.16 ps=28.74
* aux diodes, clamp the gate top near a threshold above the stage input
* Wide, so that at ss_cold the clamp sits low enough for the main PMOS to turn on.
XXB1 GND GND gb1 v1 sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=19.16 ps=28.74
* gate pull-ups, diodes from the stage output
* The aux diode only pulls its gate node down, so without these the node drifts for
* hundreds of us. Each conducts only where the gate dips a threshold below the stage
* output, at a few hundredths of the main PMOS's current.
XUA1 ga1 ga1 v1 v1 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUB1 gb1 gb1 v1 v1 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 2, v1 to VOUT, NMOS in deep n-well tied to v1
XCA2 RF_P a2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=24
XCB2 RF_N b2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=24
XNA2 a2 b2 v1 v1 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=19.16 ps=28.74
XNB2 b2 a2 v1 v1 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=19.16 ps=28.74
XPA2 a2 ga2 VOUT VOUT sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=35.16 ps=52.74
XPB2 b2 gb2 VOUT VOUT sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=35.16 ps=52.74
XKA2 RF_N ga2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4
XKB2 RF_P gb2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4
* stage-2 aux diodes in wells of their own, tied to the gate node
* No body effect, so the clamp drops by about 0.1 V at ss_cold. Settled, the gate nodes
* stay above 0.2 V; only in the first us of a start at 0 dBm do they dip to -0.6 V and
* forward-bias the well to the substrate, near 0.4 uA. Stage 1 keeps its wells on v1,
* because its settled gates swing to -0.5 V at 0 dBm.
XXA2 v1 v1 ga2 ga2 sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=19.16 ps=28.74
XXB2 v1 v1 gb2 gb2 sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=19.16 ps=28.74
XUA2 ga2 ga2 VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUB2 gb2 gb2 VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DC return of the inputs to v1, 0.15 MOhm
* Resting the inputs near half the rail keeps the limiter's RF shunt off at -12 dBm.
* With about 77 pF on each input, loss times settling time is fixed near 0.3 us, so
* 0.15 MOhm spends 2.8% of the available power at -12 dBm to settle in 12 us; at
* 0.45 MOhm the inputs were still 18 mV off their level at the end of a 40 us run.
XRDP RF_P v1 GND sky130_fd_pr__res_high_po w=0.35 l=150
XRDN RF_N v1 GND sky130_fd_pr__res_high_po w=0.35 l=150
.ends lp_rectifier
