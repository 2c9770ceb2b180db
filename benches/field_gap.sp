LimitPump field gap: the carrier cut and restored onto the charged store

.param pin_dbm=0 rload=1e6 gap_us=10
.param icmode=0 vpre=1.2
.param tune0=0 tune1=0 tune2=0 trim0=0 trim1=0 trim2=1

.include board.sp
.include search.sp

.ic v(VOUT)={vstart}

* gap length and input power, read back in the control section
VGU gapus 0 {gap_us}
VPD pdbm 0 {pin_dbm}

.control
set num_threads=1

let tcorner = 0
let best = 99
let trimcode = 4
let tunecode = 0
let cuncut = 0
let ttune = 0
let gapsec = 0
let settle = 30e-6
let after = 20e-6

tran 1n 2n
let tcorner = v(tc)[0]
let gapsec = v(gapus)[0]*1e-6
* below the clamp's onset the precharge lands within a few mV, and 15 us settle the pump's
* inner nodes; at 0 dBm the limiter's gate needs the full 30 us. After a brown-out at
* -12 dBm FLAG waits for the bias to restart and VREF to settle, up to 25 us at ss_cold.
if v(pdbm)[0] < -6
  let settle = 15e-6
  let after = 35e-6
end
destroy all

.include trim_search.sp
.include tune_predict.sp
.include precharge_search.sp

* settled for 15 or 30 us, the carrier cut for gap_us, then 35 or 20 us after its return
alterparam rfmode=1
alterparam rhold=1e15
alterparam icmode=1
alterparam vpre=$&vpre
alterparam tcut=$&settle
alterparam gap=$&gapsec
reset
option temp=$&tcorner
let tback = settle + 10e-9 + gapsec
let tstop = tback + after
echo "trace measured load $&loadohm"
echo "trace measured start 0"
echo "trace measured cut $&settle"
echo "trace measured return $&tback"
echo "trace measured stop $&tstop"
tran 1n $&tstop 0 0.35n
linearize
write gap.raw
.endc
.end
