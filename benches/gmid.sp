gm/ID sweeps of nfet_01v8_lvt, pfet_01v8_lvt and nfet_01v8 at VDS = 0.5 V, 27 C, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* W = 1 um everywhere, so ID is ID/W in A/um
VG g 0 0
VD d 0 0.5
EP gp 0 g 0 -1
VP dp 0 -0.5

XN1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch on-resistance at 10 mV drain
VR r 0 0.01
XR0 r g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 r g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 r g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach device xn1 xn2 xn3 xn4
  save @m.{$device}.msky130_fd_pr__nfet_01v8_lvt[id] @m.{$device}.msky130_fd_pr__nfet_01v8_lvt[gm] @m.{$device}.msky130_fd_pr__nfet_01v8_lvt[gds]
end
foreach device xp1 xp2 xp3 xp4
  save @m.{$device}.msky130_fd_pr__pfet_01v8_lvt[id] @m.{$device}.msky130_fd_pr__pfet_01v8_lvt[gm] @m.{$device}.msky130_fd_pr__pfet_01v8_lvt[gds]
end
foreach device xs1 xs2 xs3 xs4
  save @m.{$device}.msky130_fd_pr__nfet_01v8[id] @m.{$device}.msky130_fd_pr__nfet_01v8[gm] @m.{$device}.msky130_fd_pr__nfet_01v8[gds]
end
save i(VR) @m.xr0.msky130_fd_pr__nfet_01v8[id] @m.xr1.msky130_fd_pr__nfet_01v8[id] @m.xr2.msky130_fd_pr__nfet_01v8_lvt[id]
dc VG 0 1.8 0.01
wrdata gmid.txt all
* on-resistance times width, Ohm um
foreach vgs 0.75 1.0 1.3
  meas dc short_$vgs find @m.xr0.msky130_fd_pr__nfet_01v8[id] at=$vgs
  meas dc long_$vgs find @m.xr1.msky130_fd_pr__nfet_01v8[id] at=$vgs
  let ron_short = 0.01/short_$vgs
  meas dc lvt_$vgs find @m.xr2.msky130_fd_pr__nfet_01v8_lvt[id] at=$vgs
  let ron_long = 0.01/long_$vgs
  let ron_lvt = 0.01/lvt_$vgs
  echo "ron_um_l015_vgs$vgs = $&ron_short"
  echo "ron_um_l05_vgs$vgs = $&ron_long"
  echo "ron_um_lvt_l015_vgs$vgs = $&ron_lvt"
end
.endc
.end
