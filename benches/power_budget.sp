LimitPump power budget at -12 dBm into 100 kOhm

.param pin_dbm=-12 rload=100e3
.param icmode=0 vpre=1.2
.param tune0=0 tune1=0 tune2=0 trim0=0 trim1=0 trim2=1

.include board.sp
.include search.sp

.ic v(VOUT)={vstart}

.control
set num_threads=1

let tcorner = 0
let tunecode = 0
let cuncut = 0
let ttune = 0
tran 1n 2n
let tcorner = v(tc)[0]
destroy all

.include tune_predict.sp
.include precharge_search.sp

alterparam rfmode=1
alterparam rhold=1e15
alterparam icmode=1
alterparam vpre=$&vpre
reset
option temp=$&tcorner
save all @m.xip.xlim.xsh.msky130_fd_pr__nfet_01v8_lvt[id] @m.xip.xlim.xsh2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xip.xlim.xm1.msky130_fd_pr__nfet_01v8[id]
save @m.xip.xlim.xsw.msky130_fd_pr__nfet_01v8[id] @m.xip.xlim.xpp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xip.xlim.xpn.msky130_fd_pr__nfet_01v8_lvt[id]
tran 1n 40u 0 0.35n

* powers in uW over the last 27 carrier periods
let from = 38.009e-6
let rind = 6.2831853*13.56e6*5e-6/30
let pind = ((v(lpr)-v(ant_p))^2 + (v(lnr)-v(ant_n))^2)/rind
let pin = v(ant_p)*(v(lpr)-v(ant_p))/rind + v(ant_n)*(v(lnr)-v(ant_n))/rind
* the bank's and the returns' resistors at their drawn values, 1 MOhm and 0.15 MOhm
let pbank = (v(xip.xvbn.x0)^2 + v(xip.xvbn.y0)^2 + v(xip.xvbn.x1)^2 + v(xip.xvbn.y1)^2 + v(xip.xvbn.x2)^2 + v(xip.xvbn.y2)^2)/1e6
let pret = ((v(xip.rf_p)-v(xip.xrect.v1))^2 + (v(xip.rf_n)-v(xip.xrect.v1))^2)/150e3
let pshunt = (@m.xip.xlim.xsh.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xip.xlim.xsh2.msky130_fd_pr__nfet_01v8_lvt[id])*(v(xip.rf_p)-v(xip.rf_n))
* swing clamp: its shunt, and its peak diodes, whose current ends in the bleed of H
let pswing = @m.xip.xlim.xsw.msky130_fd_pr__nfet_01v8[id]*(v(xip.rf_p)-v(xip.rf_n)) + @m.xip.xlim.xpp.msky130_fd_pr__nfet_01v8_lvt[id]*v(xip.rf_p) + @m.xip.xlim.xpn.msky130_fd_pr__nfet_01v8_lvt[id]*v(xip.rf_n)
let pclamp = @m.xip.xlim.xm1.msky130_fd_pr__nfet_01v8[id]*v(vout)
let pload = v(vout)^2/loadohm
meas tran inductors_uw avg pind from=38.009u to=40u
meas tran into_ip_uw avg pin from=38.009u to=40u
meas tran bank_uw avg pbank from=38.009u to=40u
meas tran returns_uw avg pret from=38.009u to=40u
meas tran shunt_uw avg pshunt from=38.009u to=40u
meas tran swing_uw avg pswing from=38.009u to=40u
meas tran clamp_uw avg pclamp from=38.009u to=40u
meas tran load_uw avg pload from=38.009u to=40u
meas tran vout_v avg v(vout) from=38.009u to=40u
let available_uw = 1e3*10^(-1.2)
let scale = 1e6
let inductors_uw = inductors_uw*scale
let into_ip_uw = into_ip_uw*scale
let bank_uw = bank_uw*scale
let returns_uw = returns_uw*scale
let shunt_uw = shunt_uw*scale
let swing_uw = swing_uw*scale
let clamp_uw = clamp_uw*scale
let load_uw = load_uw*scale
let reflected_uw = available_uw - inductors_uw - into_ip_uw
let rest_uw = into_ip_uw - bank_uw - returns_uw - shunt_uw - swing_uw - clamp_uw - load_uw
echo "available_uw = $&available_uw"
echo "inductors_uw = $&inductors_uw"
echo "reflected_uw = $&reflected_uw"
echo "into_ip_uw = $&into_ip_uw"
echo "bank_uw = $&bank_uw"
echo "returns_uw = $&returns_uw"
echo "shunt_uw = $&shunt_uw"
echo "swing_clamp_uw = $&swing_uw"
echo "clamp_uw = $&clamp_uw"
echo "load_uw = $&load_uw"
echo "pump_and_detector_uw = $&rest_uw"
echo "vout_v = $&vout_v"
.endc
.end
