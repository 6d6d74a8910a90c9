VCO footer and section switch on-state drop and gate level at ss_cold

* CORNER
* ss FETs with high res and cap, 1.62 V, -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.param supply=1.62
.temp -40

.include $ROOT/cells/vco_footer.spice

* FOOTERS AT 2.5 AND 3.0 MA, SECTION AT 1.2 MA OF THE 3.0
* en and b3 come through 100 ohm and 1 kohm, as in the VCO benches
ven en_drive 0 {supply}
ren en_drive en 100
vbit bit_drive 0 {supply}
rbit bit_drive bit 1k
xfoot25 foot25 section25 en 0 0 vco_footer
ifoot25 0 foot25 2.5m
rsection25 section25 0 1g
xfoot30 foot30 section30 en bit 0 vco_footer
ifoot30 0 foot30 1.8m
isection30 0 section30 1.2m

* EN STEP
* About 3 mA through 540 ohm once the gate is up
vstep step_drive 0 pulse(0 {supply} 1n 100p 100p 1 2)
rstep step_drive step 100
vload load 0 {supply}
rload load footstep 540
xfootstep footstep section_step step 0 0 vco_footer
rsection_step section_step 0 1g

.control
set num_threads=1
op
let supply = v(en_drive)
let gate = v(xfoot25.gate)
let under = (supply - gate)*1e3
let drop25 = v(foot25)*1e3
let drop30 = v(foot30)*1e3
let ron = drop30/3.0
echo "RESULT gate_v $&gate"
echo "RESULT gate_under_en_mv $&under"
echo "RESULT drop_2m5_mv $&drop25"
echo "RESULT drop_3m0_mv $&drop30"
echo "RESULT on_resistance_ohm $&ron"
let section_gate = v(xfoot30.section_gate)
let section_drop = (v(section30) - v(foot30))*1e3
echo "RESULT section_gate_v $&section_gate"
echo "RESULT section_drop_1m2_mv $&section_drop"

* SETTLING
tran 10p 30n
let final = v(xfootstep.gate)[length(time)-1]
let target = 0.9*final
meas tran t90 when v(xfootstep.gate)=$&target rise=1
let settle = (t90 - 1.05e-9)*1e9
echo "RESULT gate_settle_90pct_ns $&settle"
.endc

.end
