LimitPump cold start from 0 V

.param pin_dbm=-12 rload=100e3
.param tune0=0 tune1=0 tune2=0 trim0=1 trim1=1 trim2=0
.param vamp={vrun}

.include board.sp
.options itl1=1000 rshunt=1e13

.control
set num_threads=1
tran 1n 150u 0 0.35n
meas tran vend avg v(VOUT) from=148.009u to=150u
meas tran vpeak max v(VOUT)
meas tran flagend avg v(FLAG) from=148.009u to=150u
let ratio = flagend/vend
echo "cold_vout_v = $&vend"
echo "cold_flag_ratio = $&ratio"
if vpeak > 1.0
  meas tran t1v when v(VOUT)=1.0 rise=1
  let t1v_us = t1v*1e6
  echo "cold_t1v_us = $&t1v_us"
else
  echo "cold start: VOUT never reached 1.0 V"
end
.endc
.end
