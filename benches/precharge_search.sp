* precharge: a first pass from 1.2 V at the run's own power and temperature
* A control-section fragment, run after the TUNE search. The store level at the end of
* the pass becomes vpre; the measured run then starts again from its own operating point.
* The store settles on the pump's output resistance within 2 us; what settles slower (the
* rectifier inputs, the gates) restarts from the operating point anyway, so 10 us serve.
alterparam rfmode=1
alterparam rhold=1e15
alterparam icmode=1
alterparam vpre=1.2
let loadohm = @RL[resistance]
let vpre = 0
reset
option temp=$&tcorner
tran 1n 10u 0 0.35n
meas tran tpre avg v(tc) from=1u to=10u
meas tran vfirst avg v(VOUT) from=8.009u to=10u
echo "trace pre 1 temp $&tpre level $&vfirst"
let vpre = vfirst
destroy all
echo "trace code precharge $&vpre"
