* vco_bank terminal voltages, bias droop and settling under a 2.4 GHz swing
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/vco_bank.spice
.temp 27

.param supply=1.8 cm=0.85 swing=0.75 fosc=2.4g

* BANKS UNDER SWING
* lp and ln swing 0.75 V each in antiphase around the tank common mode
vdd0 vdd0 0 dc {supply}
vp0 lp0 0 dc {cm} sin({cm} {swing} {fosc} 0 0 0)
vn0 ln0 0 dc {cm} sin({cm} {swing} {fosc} 0 0 180)
rb0_3 0 b0_3 1k
rb0_2 0 b0_2 1k
rb0_1 0 b0_1 1k
rb0_0 0 b0_0 1k
xbank0 lp0 ln0 b0_3 b0_2 b0_1 b0_0 vdd0 0 vco_bank

vdd1 vdd1 0 dc {supply}
vp1 lp1 0 dc {cm} sin({cm} {swing} {fosc} 0 0 0)
vn1 ln1 0 dc {cm} sin({cm} {swing} {fosc} 0 0 180)
rb1_3 0 b1_3 1k
rb1_2 0 b1_2 1k
rb1_1 0 b1_1 1k
rb1_0 vdd1 b1_0 1k
xbank1 lp1 ln1 b1_3 b1_2 b1_1 b1_0 vdd1 0 vco_bank

vdd14 vdd14 0 dc {supply}
vp14 lp14 0 dc {cm} sin({cm} {swing} {fosc} 0 0 0)
vn14 ln14 0 dc {cm} sin({cm} {swing} {fosc} 0 0 180)
rb14_3 vdd14 b14_3 1k
rb14_2 vdd14 b14_2 1k
rb14_1 vdd14 b14_1 1k
rb14_0 0 b14_0 1k
xbank14 lp14 ln14 b14_3 b14_2 b14_1 b14_0 vdd14 0 vco_bank

vdd15 vdd15 0 dc {supply}
vp15 lp15 0 dc {cm} sin({cm} {swing} {fosc} 0 0 0)
vn15 ln15 0 dc {cm} sin({cm} {swing} {fosc} 0 0 180)
rb15_3 vdd15 b15_3 1k
rb15_2 vdd15 b15_2 1k
rb15_1 vdd15 b15_1 1k
rb15_0 vdd15 b15_0 1k
xbank15 lp15 ln15 b15_3 b15_2 b15_1 b15_0 vdd15 0 vco_bank

* SETTLING
* Bit 0 falls at 1 ns and unit 0 charges from ground towards mid. No swing here, so the edge is clean.
vdds vdds 0 dc {supply}
vps lps 0 dc {cm}
vns lns 0 dc {cm}
vbits bits_src 0 dc {supply} pulse({supply} 0 1n 100p 100p 1 2)
rbits bits_src bits 1k
xbanks lps lns 0 0 0 bits vdds 0 vco_bank

.save lps xbanks.xu0.a xbanks.mid bits lp0 ln0 b0_0 b0_3 vdd0 xbank0.mid xbank0.xu0.a xbank0.xu0.b xbank0.xu14.a xbank0.xu14.b lp1 ln1 b1_0 b1_3 vdd1 xbank1.mid xbank1.xu0.a xbank1.xu0.b xbank1.xu14.a xbank1.xu14.b lp14 ln14 b14_0 b14_3 vdd14 xbank14.mid xbank14.xu0.a xbank14.xu0.b xbank14.xu14.a xbank14.xu14.b lp15 ln15 b15_0 b15_3 vdd15 xbank15.mid xbank15.xu0.a xbank15.xu0.b xbank15.xu14.a xbank15.xu14.b xbank0.g0 xbank0.g3 xbank1.g0 xbank1.g3 xbank14.g0 xbank14.g3 xbank15.g0 xbank15.g3

.control
set num_threads=1
tran 2p 60n 0 4p

* WORST TERMINAL PAIRS
* Unit 0 hangs on g0 and unit 14 on g3, the gate lines behind b0 and b3, so each bank shows
* one unit in each state where the code has both
let worst = 0
let lowest = 10
let peak = vecmax(abs(v(xbank0.xu0.a)-v(xbank0.xu0.b)))
let peak = max(peak, vecmax(abs(v(xbank0.g0)-v(xbank0.xu0.a))))
let peak = max(peak, vecmax(abs(v(xbank0.g0)-v(xbank0.xu0.b))))
let peak = max(peak, vecmax(abs(v(xbank0.g0))))
let peak = max(peak, vecmax(abs(v(xbank0.xu0.a))))
let peak = max(peak, vecmax(abs(v(xbank0.xu0.b))))
let peak = max(peak, vecmax(abs(v(lp0)-v(xbank0.xu0.a))))
let peak = max(peak, vecmax(abs(v(xbank0.xu0.b)-v(ln0))))
let peak = max(peak, vecmax(abs(v(xbank0.xu0.a)-v(xbank0.mid))))
let peak = max(peak, vecmax(abs(v(xbank0.xu0.b)-v(xbank0.mid))))
let low = min(vecmin(v(xbank0.xu0.a)), vecmin(v(xbank0.xu0.b)))
let gate = vecmax(abs(v(xbank0.g0)-v(xbank0.xu0.a)))
let across = vecmax(abs(v(xbank0.xu0.a)-v(xbank0.xu0.b)))
let mean_mid = mean(v(xbank0.mid))
let mid_low = vecmin(v(xbank0.mid))
echo "code 0 unit 0: peak $&peak V  gate to a $&gate V  a to b $&across V  lowest terminal $&low V  mid mean $&mean_mid min $&mid_low V"
let worst = max(worst, peak)
let lowest = min(lowest, low)
let peak = vecmax(abs(v(xbank0.xu14.a)-v(xbank0.xu14.b)))
let peak = max(peak, vecmax(abs(v(xbank0.g3)-v(xbank0.xu14.a))))
let peak = max(peak, vecmax(abs(v(xbank0.g3)-v(xbank0.xu14.b))))
let peak = max(peak, vecmax(abs(v(xbank0.g3))))
let peak = max(peak, vecmax(abs(v(xbank0.xu14.a))))
let peak = max(peak, vecmax(abs(v(xbank0.xu14.b))))
let peak = max(peak, vecmax(abs(v(lp0)-v(xbank0.xu14.a))))
let peak = max(peak, vecmax(abs(v(xbank0.xu14.b)-v(ln0))))
let peak = max(peak, vecmax(abs(v(xbank0.xu14.a)-v(xbank0.mid))))
let peak = max(peak, vecmax(abs(v(xbank0.xu14.b)-v(xbank0.mid))))
let low = min(vecmin(v(xbank0.xu14.a)), vecmin(v(xbank0.xu14.b)))
let gate = vecmax(abs(v(xbank0.g3)-v(xbank0.xu14.a)))
let across = vecmax(abs(v(xbank0.xu14.a)-v(xbank0.xu14.b)))
let mean_mid = mean(v(xbank0.mid))
let mid_low = vecmin(v(xbank0.mid))
echo "code 0 unit 14: peak $&peak V  gate to a $&gate V  a to b $&across V  lowest terminal $&low V  mid mean $&mean_mid min $&mid_low V"
let worst = max(worst, peak)
let lowest = min(lowest, low)
let peak = vecmax(abs(v(xbank1.xu0.a)-v(xbank1.xu0.b)))
let peak = max(peak, vecmax(abs(v(xbank1.g0)-v(xbank1.xu0.a))))
let peak = max(peak, vecmax(abs(v(xbank1.g0)-v(xbank1.xu0.b))))
let peak = max(peak, vecmax(abs(v(xbank1.g0))))
let peak = max(peak, vecmax(abs(v(xbank1.xu0.a))))
let peak = max(peak, vecmax(abs(v(xbank1.xu0.b))))
let peak = max(peak, vecmax(abs(v(lp1)-v(xbank1.xu0.a))))
let peak = max(peak, vecmax(abs(v(xbank1.xu0.b)-v(ln1))))
let peak = max(peak, vecmax(abs(v(xbank1.xu0.a)-v(xbank1.mid))))
let peak = max(peak, vecmax(abs(v(xbank1.xu0.b)-v(xbank1.mid))))
let low = min(vecmin(v(xbank1.xu0.a)), vecmin(v(xbank1.xu0.b)))
let gate = vecmax(abs(v(xbank1.g0)-v(xbank1.xu0.a)))
let across = vecmax(abs(v(xbank1.xu0.a)-v(xbank1.xu0.b)))
let mean_mid = mean(v(xbank1.mid))
let mid_low = vecmin(v(xbank1.mid))
echo "code 1 unit 0: peak $&peak V  gate to a $&gate V  a to b $&across V  lowest terminal $&low V  mid mean $&mean_mid min $&mid_low V"
let worst = max(worst, peak)
let lowest = min(lowest, low)
let peak = vecmax(abs(v(xbank1.xu14.a)-v(xbank1.xu14.b)))
let peak = max(peak, vecmax(abs(v(xbank1.g3)-v(xbank1.xu14.a))))
let peak = max(peak, vecmax(abs(v(xbank1.g3)-v(xbank1.xu14.b))))
let peak = max(peak, vecmax(abs(v(xbank1.g3))))
let peak = max(peak, vecmax(abs(v(xbank1.xu14.a))))
let peak = max(peak, vecmax(abs(v(xbank1.xu14.b))))
let peak = max(peak, vecmax(abs(v(lp1)-v(xbank1.xu14.a))))
let peak = max(peak, vecmax(abs(v(xbank1.xu14.b)-v(ln1))))
let peak = max(peak, vecmax(abs(v(xbank1.xu14.a)-v(xbank1.mid))))
let peak = max(peak, vecmax(abs(v(xbank1.xu14.b)-v(xbank1.mid))))
let low = min(vecmin(v(xbank1.xu14.a)), vecmin(v(xbank1.xu14.b)))
let gate = vecmax(abs(v(xbank1.g3)-v(xbank1.xu14.a)))
let across = vecmax(abs(v(xbank1.xu14.a)-v(xbank1.xu14.b)))
let mean_mid = mean(v(xbank1.mid))
let mid_low = vecmin(v(xbank1.mid))
echo "code 1 unit 14: peak $&peak V  gate to a $&gate V  a to b $&across V  lowest terminal $&low V  mid mean $&mean_mid min $&mid_low V"
let worst = max(worst, peak)
let lowest = min(lowest, low)
let peak = vecmax(abs(v(xbank14.xu0.a)-v(xbank14.xu0.b)))
let peak = max(peak, vecmax(abs(v(xbank14.g0)-v(xbank14.xu0.a))))
let peak = max(peak, vecmax(abs(v(xbank14.g0)-v(xbank14.xu0.b))))
let peak = max(peak, vecmax(abs(v(xbank14.g0))))
let peak = max(peak, vecmax(abs(v(xbank14.xu0.a))))
let peak = max(peak, vecmax(abs(v(xbank14.xu0.b))))
let peak = max(peak, vecmax(abs(v(lp14)-v(xbank14.xu0.a))))
let peak = max(peak, vecmax(abs(v(xbank14.xu0.b)-v(ln14))))
let peak = max(peak, vecmax(abs(v(xbank14.xu0.a)-v(xbank14.mid))))
let peak = max(peak, vecmax(abs(v(xbank14.xu0.b)-v(xbank14.mid))))
let low = min(vecmin(v(xbank14.xu0.a)), vecmin(v(xbank14.xu0.b)))
let gate = vecmax(abs(v(xbank14.g0)-v(xbank14.xu0.a)))
let across = vecmax(abs(v(xbank14.xu0.a)-v(xbank14.xu0.b)))
let mean_mid = mean(v(xbank14.mid))
let mid_low = vecmin(v(xbank14.mid))
echo "code 14 unit 0: peak $&peak V  gate to a $&gate V  a to b $&across V  lowest terminal $&low V  mid mean $&mean_mid min $&mid_low V"
let worst = max(worst, peak)
let lowest = min(lowest, low)
let peak = vecmax(abs(v(xbank14.xu14.a)-v(xbank14.xu14.b)))
let peak = max(peak, vecmax(abs(v(xbank14.g3)-v(xbank14.xu14.a))))
let peak = max(peak, vecmax(abs(v(xbank14.g3)-v(xbank14.xu14.b))))
let peak = max(peak, vecmax(abs(v(xbank14.g3))))
let peak = max(peak, vecmax(abs(v(xbank14.xu14.a))))
let peak = max(peak, vecmax(abs(v(xbank14.xu14.b))))
let peak = max(peak, vecmax(abs(v(lp14)-v(xbank14.xu14.a))))
let peak = max(peak, vecmax(abs(v(xbank14.xu14.b)-v(ln14))))
let peak = max(peak, vecmax(abs(v(xbank14.xu14.a)-v(xbank14.mid))))
let peak = max(peak, vecmax(abs(v(xbank14.xu14.b)-v(xbank14.mid))))
let low = min(vecmin(v(xbank14.xu14.a)), vecmin(v(xbank14.xu14.b)))
let gate = vecmax(abs(v(xbank14.g3)-v(xbank14.xu14.a)))
let across = vecmax(abs(v(xbank14.xu14.a)-v(xbank14.xu14.b)))
let mean_mid = mean(v(xbank14.mid))
let mid_low = vecmin(v(xbank14.mid))
echo "code 14 unit 14: peak $&peak V  gate to a $&gate V  a to b $&across V  lowest terminal $&low V  mid mean $&mean_mid min $&mid_low V"
let worst = max(worst, peak)
let lowest = min(lowest, low)
let peak = vecmax(abs(v(xbank15.xu0.a)-v(xbank15.xu0.b)))
let peak = max(peak, vecmax(abs(v(xbank15.g0)-v(xbank15.xu0.a))))
let peak = max(peak, vecmax(abs(v(xbank15.g0)-v(xbank15.xu0.b))))
let peak = max(peak, vecmax(abs(v(xbank15.g0))))
let peak = max(peak, vecmax(abs(v(xbank15.xu0.a))))
let peak = max(peak, vecmax(abs(v(xbank15.xu0.b))))
let peak = max(peak, vecmax(abs(v(lp15)-v(xbank15.xu0.a))))
let peak = max(peak, vecmax(abs(v(xbank15.xu0.b)-v(ln15))))
let peak = max(peak, vecmax(abs(v(xbank15.xu0.a)-v(xbank15.mid))))
let peak = max(peak, vecmax(abs(v(xbank15.xu0.b)-v(xbank15.mid))))
let low = min(vecmin(v(xbank15.xu0.a)), vecmin(v(xbank15.xu0.b)))
let gate = vecmax(abs(v(xbank15.g0)-v(xbank15.xu0.a)))
let across = vecmax(abs(v(xbank15.xu0.a)-v(xbank15.xu0.b)))
let mean_mid = mean(v(xbank15.mid))
let mid_low = vecmin(v(xbank15.mid))
echo "code 15 unit 0: peak $&peak V  gate to a $&gate V  a to b $&across V  lowest terminal $&low V  mid mean $&mean_mid min $&mid_low V"
let worst = max(worst, peak)
let lowest = min(lowest, low)
let peak = vecmax(abs(v(xbank15.xu14.a)-v(xbank15.xu14.b)))
let peak = max(peak, vecmax(abs(v(xbank15.g3)-v(xbank15.xu14.a))))
let peak = max(peak, vecmax(abs(v(xbank15.g3)-v(xbank15.xu14.b))))
let peak = max(peak, vecmax(abs(v(xbank15.g3))))
let peak = max(peak, vecmax(abs(v(xbank15.xu14.a))))
let peak = max(peak, vecmax(abs(v(xbank15.xu14.b))))
let peak = max(peak, vecmax(abs(v(lp15)-v(xbank15.xu14.a))))
let peak = max(peak, vecmax(abs(v(xbank15.xu14.b)-v(ln15))))
let peak = max(peak, vecmax(abs(v(xbank15.xu14.a)-v(xbank15.mid))))
let peak = max(peak, vecmax(abs(v(xbank15.xu14.b)-v(xbank15.mid))))
let low = min(vecmin(v(xbank15.xu14.a)), vecmin(v(xbank15.xu14.b)))
let gate = vecmax(abs(v(xbank15.g3)-v(xbank15.xu14.a)))
let across = vecmax(abs(v(xbank15.xu14.a)-v(xbank15.xu14.b)))
let mean_mid = mean(v(xbank15.mid))
let mid_low = vecmin(v(xbank15.mid))
echo "code 15 unit 14: peak $&peak V  gate to a $&gate V  a to b $&across V  lowest terminal $&low V  mid mean $&mean_mid min $&mid_low V"
let worst = max(worst, peak)
let lowest = min(lowest, low)
echo "largest terminal pair $&worst V, lowest switch terminal $&lowest V"

* GATE LINE UNDER SWING
let gate_mean = mean(v(xbank15.g3))
let gate_peak = vecmax(v(xbank15.g3))
echo "RESULT gate_line_code15_mean_v $&gate_mean"
echo "RESULT gate_line_code15_peak_v $&gate_peak"

* SETTLE TIME CONSTANT
let start = v(xbanks.xu0.a)[0]
let final = v(xbanks.mid)[length(v(xbanks.mid))-1]
let target = start + 0.632*(final - start)
meas tran t63 when v(xbanks.xu0.a)=$&target rise=1
let tau = (t63 - 1.05e-9)*1e9
echo "settle: a from $&start to $&final V, time constant $&tau ns"
.endc

.end
