* lp_harvester: LimitPump top level
.subckt lp_harvester ANT_P ANT_N VOUT FLAG TRIM0 TRIM1 TRIM2 GND tune0=1 tune1=1 tune2=1
Xvbn ANT_P ANT_N RF_P RF_N GND lp_vbn tune0={tune0} tune1={tune1} tune2={tune2}
Xrect RF_P RF_N VOUT GND lp_rectifier
Xstore VOUT GND lp_storage
Xlim VOUT RF_P RF_N GND lp_limiter
Xbias VOUT VREF NBIAS GND lp_bias
Xdiv VOUT VDIV TRIM0 TRIM1 TRIM2 GND lp_divider
Xcomp VOUT VDIV VREF NBIAS FLAG GND lp_comparator
.ends lp_harvester
