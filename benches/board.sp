* board fixture: balanced 50 Ohm source, inductor halves, loads and pin ties
.include ../cells/lp_harvester.spice

.param fin=13.56meg lhalf=5u qind=30
.param vrun={sqrt(0.4*pow(10,pin_dbm/10))}

* source and inductor halves of Q 30
* The amplitude steps once, by kstep at tstep over tedge; by default it never does.
.param kstep=1 tstep=1 tedge=100n
VENV env 0 pwl(0 1 {tstep} 1 {tstep+tedge} {kstep})
* The carrier is cut once, at tcut for gap with 10 ns edges; by default it never is.
.param tcut=1 gap=1u
VGAP carrier 0 pwl(0 1 {tcut} 1 {tcut+10n} 0 {tcut+10n+gap} 0 {tcut+20n+gap} 1)
BSP sp 0 V={vamp/2}*v(env)*v(carrier)*sin(6.2831853*fin*time)
BSN sn 0 V={-vamp/2}*v(env)*v(carrier)*sin(6.2831853*fin*time)
RSP sp lp {25+probe*1e12}
RSN sn ln {25+probe*1e12}
LP lp lpr {lhalf}
LN ln lnr {lhalf}
RLP lpr ANT_P {6.2831853*fin*lhalf/qind}
RLN lnr ANT_N {6.2831853*fin*lhalf/qind}

* wafer-test probe for the TUNE reading
* With probe=1 the board is lifted off the pads, each pad is driven through 50 Ohm
* (vprobe a side from tprobe) and VOUT is held at 0 V. With probe=0 the probe is 1 TOhm
* from each pad and from VOUT.
.param probe=0 vprobe=5m tprobe=0
VTP tp 0 dc 0 sin(0 {probe*vprobe} {fin} {tprobe})
VTN tn 0 dc 0 sin(0 {-probe*vprobe} {fin} {tprobe})
RTP tp ANT_P {50+(1-probe)*1e12}
RTN tn ANT_N {50+(1-probe)*1e12}
RTV VOUT 0 {1+(1-probe)*1e12}

XIP ANT_P ANT_N VOUT FLAG TRIM0 TRIM1 TRIM2 0 lp_harvester tune0={tune0} tune1={tune1} tune2={tune2}

* loads
RL VOUT 0 {rload}
XINV FLAG 0 0 VOUT VOUT FLAGB sky130_fd_sc_hd__inv_1
CINV FLAGB 0 5f

* trim pins, tied to VOUT or GND; TUNE is a strap option of lp_vbn
RRU0 TRIM0 VOUT {1+(1-trim0)*1e12}
RRD0 TRIM0 0 {1+trim0*1e12}
RRU1 TRIM1 VOUT {1+(1-trim1)*1e12}
RRD1 TRIM1 0 {1+trim1*1e12}
RRU2 TRIM2 VOUT {1+(1-trim2)*1e12}
RRD2 TRIM2 0 {1+trim2*1e12}
