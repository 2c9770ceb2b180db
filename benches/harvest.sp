LimitPump harvest bench

.param pin_dbm=-12 rload=100e3
.param icmode=0 vpre=1.2
* length of the measured run; 250 us for the long record outside CI
.param tmeas=40e-6
.param tune0=0 tune1=0 tune2=0 trim0=0 trim1=0 trim2=1

.include board.sp
.include search.sp

* store precharge, the only initial condition
.ic v(VOUT)={vstart}

* run length, read back in the control section
VTM tm 0 {tmeas}

.control
set num_threads=1

* results kept across analyses
let tcorner = 0
let best = 99
let trimcode = 4
let tunecode = 0
let cuncut = 0
let ttune = 0
let tstop = 40e-6

* corner temperature, read before the searches
tran 1n 2n
let tcorner = v(tc)[0]
let tstop = v(tm)[0]
destroy all

.include trim_search.sp
.include tune_predict.sp
.include precharge_search.sp

* measured run at the corner temperature, from the precharged store
alterparam rfmode=1
alterparam rhold=1e15
alterparam icmode=1
alterparam vpre=$&vpre
reset
option temp=$&tcorner
echo "trace measured load $&loadohm"
echo "trace measured start 0"
echo "trace measured stop $&tstop"
tran 1n $&tstop 0 0.35n
* a 1 ns grid keeps the raw file small; the carrier period is 74 ns
linearize
write harvest.raw
.endc
.end
