LimitPump power step, -12 to 0 dBm

.param pin_dbm=-12 rload=1e6
.param icmode=0 vpre=1.2
.param tune0=0 tune1=0 tune2=0 trim0=0 trim1=0 trim2=1

.include board.sp
.include search.sp

.ic v(VOUT)={vstart}

.control
set num_threads=1

let tcorner = 0
let best = 99
let trimcode = 4
let tunecode = 0
let cuncut = 0
let ttune = 0

tran 1n 2n
let tcorner = v(tc)[0]
destroy all

.include trim_search.sp
.include tune_predict.sp
.include precharge_search.sp

* settled at -12 dBm for 45 us, then a step of 12 dB over 100 ns
* The rectifier inputs start at the operating point's v1 and settle on 77 pF through
* 0.15 MOhm, 11.5 us; after 30 us they were still 17 mV high at ss_cold.
alterparam rfmode=1
alterparam rhold=1e15
alterparam icmode=1
alterparam vpre=$&vpre
alterparam kstep=3.98107
alterparam tstep=45u
reset
option temp=$&tcorner
echo "trace measured load $&loadohm"
echo "trace measured start 0"
echo "trace measured step 45e-6"
echo "trace measured stop 85e-6"
tran 1n 85u 0 0.35n
linearize
write step.raw
.endc
.end
