limiter
X1 vout 0 0 0 lp_limiter
V1 vout 0 0

.control
save i(V1)
dc V1 0 1.9 0.001
let ilim = -i(V1)

meas dc onset_v when ilim=1e-6 rise=1
meas dc v_at_0p2ma_v when ilim=2e-4 rise=1
meas dc v_at_0p5ma_v when ilim=5e-4 rise=1
meas dc i_1v0_a find ilim at=1.0
meas dc i_1v3_a find ilim at=1.3

let i_1v0_na = i_1v0_a*1e9
let i_1v3_na = i_1v3_a*1e9
echo "onset_v = $&onset_v"
echo "i_1v0_na = $&i_1v0_na"
echo "i_1v3_na = $&i_1v3_na"
echo "v_at_0p2ma_v = $&v_at_0p2ma_v"
echo "v_at_0p5ma_v = $&v_at_0p5ma_v"
.endc
.end
