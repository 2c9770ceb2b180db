* lp_storage: 50 pF MIM store
.subckt lp_storage VOUT GND
XC1 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=243
* 243 unit cells, 24,300 um2
.ends lp_storage
