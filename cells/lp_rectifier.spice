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
XXA1 GND GND ga1 v1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* aux diodes: narrow and long, so the gate top sits a full diode above the stage input
XXB1 GND GND gb1 v1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* stage 2, v1 to VOUT, NMOS in deep n-well tied to v1
XCA2 RF_P a2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=24
XCB2 RF_N b2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=24
XNA2 a2 b2 v1 v1 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=19.16 ps=28.74
XNB2 b2 a2 v1 v1 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=19.16 ps=28.74
XPA2 a2 ga2 VOUT VOUT sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=35.16 ps=52.74
XPB2 b2 gb2 VOUT VOUT sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=35.16 ps=52.74
XKA2 RF_N ga2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4
XKB2 RF_P gb2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4
XXA2 v1 v1 ga2 VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XXB2 v1 v1 gb2 VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DC return of the inputs to v1, about 0.5% of the available power
* Resting the inputs near half the rail keeps the limiter's RF shunt off at -12 dBm.
XRDP RF_P v1 GND sky130_fd_pr__res_high_po w=0.35 l=1000
XRDN RF_N v1 GND sky130_fd_pr__res_high_po w=0.35 l=1000

* estimated wire loads
CWA1 a1 GND 20f
CWB1 b1 GND 20f
CWA2 a2 GND 20f
CWB2 b2 GND 20f
CWV1 v1 GND 30f
.ends lp_rectifier
