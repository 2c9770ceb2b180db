LimitPump TUNE rule: the predicted code against the search's

.param pin_dbm=-12 rload=1e6
.param icmode=0 vpre=1.2
.param tune0=1 tune1=1 tune2=1 trim0=0 trim1=0 trim2=1

.include board.sp
.include search.sp

.control
set num_threads=1

let tunecode = 0
let cuncut = 0
let ttune = 0
let c_step_pf = 0
let bestcurrent = -1
let creading = 0
let readlevel = 1.2
let readdown = 1
let readstart = 21e-6

.include tune_predict.sp
let predicted = tunecode
let c_uncut_pf = cuncut*1e12

* the step of the bank's lowest bit, on the same die
alterparam tune0=0
alterparam tune1=1
alterparam tune2=1
alterparam acv=1
reset
option temp=27
ac lin 1 13.56meg 13.56meg
let yport = i(vap)/(v(ant_p)-v(ant_n))
let c6 = imag(yport)/(2*pi*13.56e6)
let c_step_pf = (cuncut - c6)*1e12
destroy all
alterparam acv=0

.include tune_search.sp
let searched = tunecode

* the tester's reading: VOUT held at 1.2 V, 5 mV a side, read 20 us after VOUT is up
.include tune_read.sp
let scale = creading/cnominal
let exact = 7 - (creading - cnominal + 4*cstep)/(scale*cstep)
let tester = floor(exact + 0.5)
if tester < 0
  let tester = 0
end
if tester > 7
  let tester = 7
end
let tester_error = abs(tester - searched)
let c_tester_pf = creading*1e12

let tunecode = searched
let code_error = abs(predicted - tunecode)
echo "predicted_code = $&predicted"
echo "search_code = $&tunecode"
echo "code_error = $&code_error"
echo "c_uncut_pf = $&c_uncut_pf"
echo "c_step_pf = $&c_step_pf"
echo "tester_code = $&tester"
echo "tester_error = $&tester_error"
echo "c_tester_pf = $&c_tester_pf"
.endc
.end
