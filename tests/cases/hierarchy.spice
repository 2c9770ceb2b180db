* two levels of cells with kit devices
.subckt inner A B GND
XM1 A B GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15
XC1 A n1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2
XR1 n1 GND GND sky130_fd_pr__res_high_po w=0.35 l=10
.ends inner
.subckt outer IN OUT GND
X1 IN mid GND inner
X2 mid OUT GND inner
.ends outer
