* lp_vbn: tank capacitance, tuning bank and divider capacitors
.subckt lp_vbn ANT_P ANT_N RF_P RF_N GND tune0=1 tune1=1 tune2=1

* fixed boost capacitance
* 51 units centre the bank: codes 1, 3 and 6 at ss_cold, tt and ff_hot
XCB ANT_P ANT_N sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=51

* tuning bank, binary, a series pair of units per step
* Each step is closed by a metal link, cut by laser at wafer test for each die's code,
* so the selection holds with no supply. A switch gated from VOUT left the tank off
* tune until VOUT was up, and the harvester did not start from 0 V at -15 dBm. A cut
* link is modelled as 1 TOhm, and each open pair's nodes are held at GND through 1 MOhm.
XT0P ANT_P x0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=6
XT0N ANT_N y0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=6
RS0 x0 y0 {0.1+(1-tune0)*1e12}
XRX0 x0 GND GND sky130_fd_pr__res_high_po w=0.35 l=1000
XRY0 y0 GND GND sky130_fd_pr__res_high_po w=0.35 l=1000
XT1P ANT_P x1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=12
XT1N ANT_N y1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=12
RS1 x1 y1 {0.1+(1-tune1)*1e12}
XRX1 x1 GND GND sky130_fd_pr__res_high_po w=0.35 l=1000
XRY1 y1 GND GND sky130_fd_pr__res_high_po w=0.35 l=1000
XT2P ANT_P x2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=24
XT2N ANT_N y2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=24
RS2 x2 y2 {0.1+(1-tune2)*1e12}
XRX2 x2 GND GND sky130_fd_pr__res_high_po w=0.35 l=1000
XRY2 y2 GND GND sky130_fd_pr__res_high_po w=0.35 l=1000

* divider capacitors to the rectifier
* 60 pF: at full power the limiter's RF shunt draws about 1 mA through them, and
* their drop adds to the swing across the tank capacitance. At 40 pF the tank
* reached 2.03 V at ss_cold, 0 dBm.
XCDP ANT_P RF_P sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=288
XCDN ANT_N RF_N sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=288

* estimated wire loads
CWAP ANT_P GND 50f
CWAN ANT_N GND 50f
CWRP RF_P GND 50f
CWRN RF_N GND 50f
.ends lp_vbn
