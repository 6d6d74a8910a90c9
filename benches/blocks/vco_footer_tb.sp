VCO footer on-state drop and gate level at ss_cold

* CORNER
* ss FETs with high res and cap, 1.62 V, -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.param supply=1.62
.temp -40

.include $ROOT/cells/vco_footer.spice

* FOOTERS AT 2.5 AND 3.0 MA
* en comes through 100 ohm, as in the VCO benches
ven en_drive 0 {supply}
ren en_drive en 100
xfoot25 foot25 en 0 vco_footer
ifoot25 0 foot25 2.5m
xfoot30 foot30 en 0 vco_footer
ifoot30 0 foot30 3.0m

* EN STEP
* About 3 mA through 540 ohm once the gate is up
vstep step_drive 0 pulse(0 {supply} 1n 100p 100p 1 2)
rstep step_drive step 100
vload load 0 {supply}
rload load footstep 540
xfootstep footstep step 0 vco_footer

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

* SETTLING
tran 10p 30n
let final = v(xfootstep.gate)[length(time)-1]
let target = 0.9*final
meas tran t90 when v(xfootstep.gate)=$&target rise=1
let settle = (t90 - 1.05e-9)*1e9
echo "RESULT gate_settle_90pct_ns $&settle"
.endc

.end
