LimitPump TUNE rule: the predicted and the tester's codes against the search's

.param pin_dbm=-12 rload=1e6
.param icmode=0 vpre=1.2
.param tune0=1 tune1=1 tune2=1 trim0=0 trim1=0 trim2=1

.include board.sp
.include search.sp

.control
set num_threads=1

let tunecode = 0
let exact = 0
let cuncut = 0
let ttune = 0
let bestcurrent = -1
let predicted = 0
let searched = 0
let c_uncut_pf = 0
let tester = 0
let tester_error = 0
let predicted_exact = 0
let tester_exact = 0
let c_tester_pf = 0

.include tune_predict.sp
let predicted = tunecode
let predicted_exact = exact
let c_uncut_pf = cuncut*1e12

.include tune_search.sp
let searched = tunecode

* the tester's reading at the top of the datasheet's level, 50 mV a side
alterparam vprobe=50m
.include tune_read.sp
alterparam vprobe=5m
.include tune_cut.sp
let tester = tunecode
let tester_exact = exact
let tester_error = abs(tester - searched)
let c_tester_pf = cuncut*1e12

let tunecode = searched
let code_error = abs(predicted - tunecode)
echo "predicted_code = $&predicted"
echo "search_code = $&tunecode"
echo "code_error = $&code_error"
echo "c_uncut_pf = $&c_uncut_pf"
echo "predicted_exact = $&predicted_exact"
echo "tester_code = $&tester"
echo "tester_error = $&tester_error"
echo "c_tester_pf = $&c_tester_pf"
echo "tester_exact = $&tester_exact"
.endc
.end
