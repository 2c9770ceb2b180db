* lp_divider: trimmed res_high_po divider of VOUT
.subckt lp_divider VOUT VDIV TRIM0 TRIM1 TRIM2 GND

* 100 kOhm for each 100 um of 0.35 um strip
XRT VOUT VDIV GND sky130_fd_pr__res_high_po w=0.35 l=2600
XRF VDIV n3 GND sky130_fd_pr__res_high_po w=0.35 l=4200

* trim segments, each shorted by its own switch
* A set bit removes its segment and raises the threshold by about 25, 50 or 100 mV.
XR2 n3 n2 GND sky130_fd_pr__res_high_po w=0.35 l=2000
XR1 n2 n1 GND sky130_fd_pr__res_high_po w=0.35 l=1000
XR0 n1 GND GND sky130_fd_pr__res_high_po w=0.35 l=500
XS2 n3 TRIM2 n2 GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* switches: 15 kOhm at 1 V, a thirtieth of the smallest segment
XS1 n2 TRIM1 n1 GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0 n1 TRIM0 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire load on the tap
CWD VDIV GND 10f
.ends lp_divider
