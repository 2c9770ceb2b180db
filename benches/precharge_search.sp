* precharge: a first pass from 1.2 V at the run's own power and temperature
* A control-section fragment, run after the TUNE search. The store level at the end of
* the pass becomes vpre; the measured run then starts again from its own operating point.
alterparam rfmode=1
alterparam rhold=1e15
alterparam icmode=1
alterparam vpre=1.2
let loadohm = @RL[resistance]
let vpre = 0
reset
option temp=$&tcorner
tran 1n 25u 0 0.35n
meas tran tpre avg v(tc) from=1u to=25u
meas tran vfirst avg v(VOUT) from=23.009u to=25u
echo "trace pre 1 temp $&tpre level $&vfirst"
let vpre = vfirst
destroy all
echo "trace code precharge $&vpre"
