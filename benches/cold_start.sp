LimitPump cold start from 0 V

.param pin_dbm=-12 rload=100e3
.param icmode=0 vpre=0
.param tune0=0 tune1=0 tune2=0 trim0=0 trim1=0 trim2=1

.include board.sp
.include search.sp

* run length: the slowest start, FLAG at -15 dBm, takes 36 us at ss_cold
VTS runlength 0 {(pin_dbm<-13.5)*70e-6+(pin_dbm>=-13.5)*40e-6}

.control
set num_threads=1

let tcorner = 0
let best = 99
let trimcode = 4
let tunecode = 0
let tstop = 70e-6
let tlast = 68e-6
let cuncut = 0
let ttune = 0

tran 1n 2n
let tcorner = v(tc)[0]
let tstop = v(runlength)[0]
let tlast = tstop - 1.991e-6
destroy all

* the corner's own codes, as the harvest bench finds them
.include trim_search.sp
.include tune_predict.sp

* start: store, pump, tank and detector at 0 V, hold open
* 70 us at -15 dBm and 40 us at -12 dBm cover the slowest starts with about twice their
* time; a start slower than the run prints 1000 us and fails, though the rows allow 100 us.
alterparam rfmode=1
alterparam rhold=1e15
alterparam icmode=2
reset
option temp=$&tcorner
save v(VOUT) v(FLAG) v(tc) v(XIP.RF_P) v(XIP.RF_N) @m.xip.xlim.xsh.msky130_fd_pr__nfet_01v8_lvt[id] @m.xip.xlim.xsh2.msky130_fd_pr__nfet_01v8_lvt[id]
tran 1n $&tstop 0 0.35n
meas tran tstart avg v(tc) from=1u to=$&tstop
echo "trace start temp $&tstart"

* time to 1.0 V
meas tran vpeak max v(VOUT)
let start_us = 1000
if vpeak > 1.0
  meas tran t1v when v(VOUT)=1.0 rise=1
  let start_us = t1v*1e6
end
echo "start_us = $&start_us"

* first rise of FLAG through half of the output
* Below 0.1 V both are at the noise floor, so the search starts where the output
* passes 0.1 V; a FLAG already above half of it there counts as a rise at 0.1 V.
let half = v(FLAG) - 0.5*v(VOUT)
let flag_us = 1000
let flag_vout_v = 0
if vpeak > 0.1
  meas tran tlow when v(VOUT)=0.1 rise=1
  meas tran halflow find half at=tlow
  meas tran halfmax max half from=tlow to=$&tstop
  if halflow > 0
    let flag_us = tlow*1e6
    let flag_vout_v = 0.1
  else
    if halfmax > 0
      meas tran tflag when half=0 rise=1 from=tlow
      meas tran vflag find v(VOUT) at=tflag
      let flag_us = tflag*1e6
      let flag_vout_v = vflag
    end
  end
end
echo "flag_us = $&flag_us"
echo "flag_vout_v = $&flag_vout_v"

* RF shunt during the first 20 us, while the inputs still rest near 0 V
let ishunt = @m.xip.xlim.xsh.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xip.xlim.xsh2.msky130_fd_pr__nfet_01v8_lvt[id]
let pshunt = ishunt*(v(XIP.RF_P)-v(XIP.RF_N))
let isq = ishunt*ishunt
meas tran shuntpower avg pshunt from=0 to=20u
meas tran shuntsquare avg isq from=0 to=20u
let shunt_power_uw = shuntpower*1e6
let shunt_rms_ua = sqrt(shuntsquare)*1e6
echo "shunt_power_uw = $&shunt_power_uw"
echo "shunt_rms_ua = $&shunt_rms_ua"

meas tran vend avg v(VOUT) from=$&tlast to=$&tstop
echo "end_vout_v = $&vend"
.endc
.end
