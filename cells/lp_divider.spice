* lp_divider: trimmed res_high_po divider of VOUT
* 8.7 MOhm at code 100, 115 nA at 1.0 V; VDIV/VOUT from 0.817 (code 000) to 0.639 (code 111)
.subckt lp_divider VOUT VDIV TRIM0 TRIM1 TRIM2 GND

* trim segments at the VOUT end
* A set bit opens its switch and raises the threshold by one, two or four 31 mV steps.
* Steps under 30 mV left ss_cold_low or ff_hot_high at an end code (doc/failures.rst).
* Trim below the tap would give steps growing threefold from code 000 to 111.
* each is 295, 580 or 1148 kOhm plus one switch's 11 kOhm
XT0 VOUT T1 GND sky130_fd_pr__res_high_po w=0.35 l=307.0
XT1 T1 T2 GND sky130_fd_pr__res_high_po w=0.35 l=603.0
XT2 T2 T3 GND sky130_fd_pr__res_high_po w=0.35 l=1194.0

* trim switches, source on the upper node
* Gate drive is all of VOUT. L 1 um: 3 nA off at ff and 70 C, a sixteenth of what
* L 0.35 um leaks at the same on-resistance.
* 11 kOhm at tt and 0.875 V, 22 kOhm at ss, 0 C and 0.8 V
XS0 T1 TRIM0 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1 T2 TRIM1 T1 VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2 T3 TRIM2 T2 VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pin defaults, untrimmed code 100
* A keeper holds each pin at its untrimmed level when nothing is tied to it; a tie
* overrides it, and its inverter then turns the keeper off, so no static current flows
* in either state. The MIM unit on each pin sets the side it takes as VOUT rises from
* 0 V: TRIM2 rides up with VOUT, TRIM0 and TRIM1 stay at GND against the switch's
* gate coupling (about 35 fF).
XI2P K2 TRIM2 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2N K2 TRIM2 GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2 TRIM2 K2 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 TRIM2 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XI1P K1 TRIM1 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N K1 TRIM1 GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1 TRIM1 K1 GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1 TRIM1 GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XI0P K0 TRIM0 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0N K0 TRIM0 GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK0 TRIM0 K0 GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC0 TRIM0 GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* fixed part above the tap, 1.12 MOhm
* n-well at VOUT
XRT1 T3 T4 VOUT sky130_fd_pr__res_high_po w=0.35 l=563.0
* centring resistor, 0.11 mV/um
* Sets code 100 at tt to 0.886 V, 11 mV over 0.875 V, so that codes 001 and 110 reach both
* ends of the process spread. A move of the comparator's offset is undone here alone.
XRT2 T4 VDIV VOUT sky130_fd_pr__res_high_po w=0.35 l=808.0

* below the tap, 6.11 MOhm
* The upper 55 % lies in the same n-well at VOUT. Its poly-to-well charge feeds the string
* as VOUT rises and cancels most of the lag that the grounded rest gives the tap.
XRB1 VDIV B1 VOUT sky130_fd_pr__res_high_po w=0.35 l=844.1
XRB2 B1 B2 VOUT sky130_fd_pr__res_high_po w=0.35 l=844.1
XRB3 B2 B3 VOUT sky130_fd_pr__res_high_po w=0.35 l=844.1
XRB4 B3 B4 VOUT sky130_fd_pr__res_high_po w=0.35 l=844.1
* grounded part
XRB5 B4 B5 GND sky130_fd_pr__res_high_po w=0.35 l=690.5
XRB6 B5 B6 GND sky130_fd_pr__res_high_po w=0.35 l=690.5
XRB7 B6 B7 GND sky130_fd_pr__res_high_po w=0.35 l=690.5
XRB8 B7 GND GND sky130_fd_pr__res_high_po w=0.35 l=690.5

* estimated wire loads
CWD VDIV GND 10f
CW0 TRIM0 GND 5f
CW1 TRIM1 GND 5f
CW2 TRIM2 GND 5f
.ends lp_divider
