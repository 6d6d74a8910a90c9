vco_bank on-state switch at ss_cold, gates through the divider against gates on the pin

* CORNER
* ss FETs with high res and cap, 1.62 V, -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $ROOT/cells/vco_bank.spice
.param supply=1.62 cm=0.75
.temp -40

* WHOLE BANK AT CODE 15
* Bits come through 1k, like a logic driver.
vdd vdd 0 dc {supply}
vp15 lp15 0 dc {cm} ac 0.5
vn15 ln15 0 dc {cm} ac 0.5 180
rb15_3 vdd b15_3 1k
rb15_2 vdd b15_2 1k
rb15_1 vdd b15_1 1k
rb15_0 vdd b15_0 1k
xbank15 lp15 ln15 b15_3 b15_2 b15_1 b15_0 vdd 0 vco_bank

* SINGLE UNITS, IDEAL MID-SUPPLY
vmid mid 0 dc {supply/2}
rbit vdd bit 1k
xgate bit gate 0 vco_bank_gate
vp_on lp_on 0 dc {cm} ac 0.5
vn_on ln_on 0 dc {cm} ac 0.5 180
xunit_on lp_on ln_on gate mid 0 vco_bank_unit
rbit_pin vdd bit_pin 1k
vp_pin lp_pin 0 dc {cm} ac 0.5
vn_pin ln_pin 0 dc {cm} ac 0.5 180
xunit_pin lp_pin ln_pin bit_pin mid 0 vco_bank_unit

* SERIES SWITCH DROP
* Copies of the series switch carry 1 mA from ground
xswitch_gate drop_gate gate 0 0 sky130_fd_pr__nfet_01v8 w=46 l=0.15 nf=10
+ ad=13.34 as=13.34 pd=15.58 ps=15.58
idrop_gate 0 drop_gate 1m
xswitch_pin drop_pin bit_pin 0 0 sky130_fd_pr__nfet_01v8 w=46 l=0.15 nf=10
+ ad=13.34 as=13.34 pd=15.58 ps=15.58
idrop_pin 0 drop_pin 1m

.control
set num_threads=1
op
let gate_level = v(gate)
let drop_gate = v(drop_gate)*1e3
let drop_pin = v(drop_pin)*1e3
let power = -v(vdd)*i(vdd)*1e6
echo "RESULT gate_v $&gate_level"
echo "RESULT bit_pin_v $&v(bit)"
echo "RESULT switch_drop_1ma_mv $&drop_gate"
echo "RESULT switch_drop_1ma_pin_mv $&drop_pin"

ac lin 1 1.9g 1.9g
let omega = 2*pi*frequency
let y15 = -(i(vp15) - i(vn15))/2
let q15 = imag(y15)/real(y15)
let yon = -(i(vp_on) - i(vn_on))/2
let ypin = -(i(vp_pin) - i(vn_pin))/2
let qon = imag(yon)/real(yon)
let qpin = imag(ypin)/real(ypin)
let ron = real(1/yon)
let rpin = real(1/ypin)
echo "RESULT q_code15 $&q15"
echo "RESULT unit_on_series_ohm $&ron"
echo "RESULT unit_on_q $&qon"
echo "RESULT unit_pin_series_ohm $&rpin"
echo "RESULT unit_pin_q $&qpin"
.endc

.end
