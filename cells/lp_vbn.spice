* lp_vbn: tank capacitance, tuning bank and divider capacitors
.subckt lp_vbn ANT_P ANT_N RF_P RF_N TUNE0 TUNE1 TUNE2 GND

* fixed boost capacitance
XCB ANT_P ANT_N sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=55

* tuning bank, binary, a series pair of units per step
* Each switch node is held at GND through 1 MOhm, so an open pair floats at a known level.
XT0P ANT_P x0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=6
XT0N ANT_N y0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=6
XS0 x0 TUNE0 y0 GND sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* switches: 1.9 kOhm um at VGS 1 V, so 0.38 kOhm here against 9.5 kOhm a side
XRX0 x0 GND GND sky130_fd_pr__res_high_po w=0.35 l=1000
XRY0 y0 GND GND sky130_fd_pr__res_high_po w=0.35 l=1000
XT1P ANT_P x1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=12
XT1N ANT_N y1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=12
XS1 x1 TUNE1 y1 GND sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=21.16
XRX1 x1 GND GND sky130_fd_pr__res_high_po w=0.35 l=1000
XRY1 y1 GND GND sky130_fd_pr__res_high_po w=0.35 l=1000
XT2P ANT_P x2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=24
XT2N ANT_N y2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=24
XS2 x2 TUNE2 y2 GND sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XRX2 x2 GND GND sky130_fd_pr__res_high_po w=0.35 l=1000
XRY2 y2 GND GND sky130_fd_pr__res_high_po w=0.35 l=1000

* divider capacitors to the rectifier
* 40 pF: at full power the limiter's RF shunt draws about 1 mA through them, and
* their drop adds to the swing across the tank capacitance.
XCDP ANT_P RF_P sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=192
XCDN ANT_N RF_N sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=192

* estimated wire loads
CWAP ANT_P GND 50f
CWAN ANT_N GND 50f
CWRP RF_P GND 50f
CWRN RF_N GND 50f
.ends lp_vbn
