vco_bank unit step and bank Q at 2.0 GHz
.param cm=0.85

* BANKS AT CODES 0, 1 AND 15
* Tank ends at the running common mode, bits through 1k like a logic driver.
vdd vdd 0 dc {vdd}
vp lp 0 dc {cm} ac 0.5
vn ln 0 dc {cm} ac 0.5 180
rb0_3 0 c0_3 1k
rb0_2 0 c0_2 1k
rb0_1 0 c0_1 1k
rb0_0 0 c0_0 1k
xcode0 lp ln c0_3 c0_2 c0_1 c0_0 vdd 0 vco_bank
vp1 lp1 0 dc {cm} ac 0.5
vn1 ln1 0 dc {cm} ac 0.5 180
rb1_3 0 c1_3 1k
rb1_2 0 c1_2 1k
rb1_1 0 c1_1 1k
rb1_0 vdd c1_0 1k
xcode1 lp1 ln1 c1_3 c1_2 c1_1 c1_0 vdd 0 vco_bank
vp15 lp15 0 dc {cm} ac 0.5
vn15 ln15 0 dc {cm} ac 0.5 180
rb15_3 vdd c15_3 1k
rb15_2 vdd c15_2 1k
rb15_1 vdd c15_1 1k
rb15_0 vdd c15_0 1k
xcode15 lp15 ln15 c15_3 c15_2 c15_1 c15_0 vdd 0 vco_bank

.control
set num_threads=1
save i(vp) i(vn) i(vp1) i(vn1) i(vp15) i(vn15)
ac lin 1 2.0g 2.0g
let omega = 2*pi*frequency
let y0 = -(i(vp) - i(vn))/2
let y1 = -(i(vp1) - i(vn1))/2
let y15 = -(i(vp15) - i(vn15))/2
let c0 = imag(y0)/omega*1e15
let step = imag(y1 - y0)/omega*1e15
let c15 = imag(y15)/omega*1e15
let q15 = imag(y15)/real(y15)
echo "c_code0_ff = $&c0"
echo "step_ff = $&step"
echo "c_code15_ff = $&c15"
echo "q_code15 = $&q15"
.endc
.end
