* vco_bank differential capacitance, Q and bias power per band code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/vco_bank.spice
.temp 27

.param supply=1.8 cm=0.85

* BANKS, ONE PER CODE
* Every bank has its own supply and drive, so one AC run covers all 16 codes. Bits come through 1k, like a logic driver.
vdd0 vdd0 0 dc {supply}
vp0 lp0 0 dc {cm} ac 0.5
vn0 ln0 0 dc {cm} ac 0.5 180
rb0_3 0 b0_3 1k
rb0_2 0 b0_2 1k
rb0_1 0 b0_1 1k
rb0_0 0 b0_0 1k
xbank0 lp0 ln0 b0_3 b0_2 b0_1 b0_0 vdd0 0 vco_bank

vdd1 vdd1 0 dc {supply}
vp1 lp1 0 dc {cm} ac 0.5
vn1 ln1 0 dc {cm} ac 0.5 180
rb1_3 0 b1_3 1k
rb1_2 0 b1_2 1k
rb1_1 0 b1_1 1k
rb1_0 vdd1 b1_0 1k
xbank1 lp1 ln1 b1_3 b1_2 b1_1 b1_0 vdd1 0 vco_bank

vdd2 vdd2 0 dc {supply}
vp2 lp2 0 dc {cm} ac 0.5
vn2 ln2 0 dc {cm} ac 0.5 180
rb2_3 0 b2_3 1k
rb2_2 0 b2_2 1k
rb2_1 vdd2 b2_1 1k
rb2_0 0 b2_0 1k
xbank2 lp2 ln2 b2_3 b2_2 b2_1 b2_0 vdd2 0 vco_bank

vdd3 vdd3 0 dc {supply}
vp3 lp3 0 dc {cm} ac 0.5
vn3 ln3 0 dc {cm} ac 0.5 180
rb3_3 0 b3_3 1k
rb3_2 0 b3_2 1k
rb3_1 vdd3 b3_1 1k
rb3_0 vdd3 b3_0 1k
xbank3 lp3 ln3 b3_3 b3_2 b3_1 b3_0 vdd3 0 vco_bank

vdd4 vdd4 0 dc {supply}
vp4 lp4 0 dc {cm} ac 0.5
vn4 ln4 0 dc {cm} ac 0.5 180
rb4_3 0 b4_3 1k
rb4_2 vdd4 b4_2 1k
rb4_1 0 b4_1 1k
rb4_0 0 b4_0 1k
xbank4 lp4 ln4 b4_3 b4_2 b4_1 b4_0 vdd4 0 vco_bank

vdd5 vdd5 0 dc {supply}
vp5 lp5 0 dc {cm} ac 0.5
vn5 ln5 0 dc {cm} ac 0.5 180
rb5_3 0 b5_3 1k
rb5_2 vdd5 b5_2 1k
rb5_1 0 b5_1 1k
rb5_0 vdd5 b5_0 1k
xbank5 lp5 ln5 b5_3 b5_2 b5_1 b5_0 vdd5 0 vco_bank

vdd6 vdd6 0 dc {supply}
vp6 lp6 0 dc {cm} ac 0.5
vn6 ln6 0 dc {cm} ac 0.5 180
rb6_3 0 b6_3 1k
rb6_2 vdd6 b6_2 1k
rb6_1 vdd6 b6_1 1k
rb6_0 0 b6_0 1k
xbank6 lp6 ln6 b6_3 b6_2 b6_1 b6_0 vdd6 0 vco_bank

vdd7 vdd7 0 dc {supply}
vp7 lp7 0 dc {cm} ac 0.5
vn7 ln7 0 dc {cm} ac 0.5 180
rb7_3 0 b7_3 1k
rb7_2 vdd7 b7_2 1k
rb7_1 vdd7 b7_1 1k
rb7_0 vdd7 b7_0 1k
xbank7 lp7 ln7 b7_3 b7_2 b7_1 b7_0 vdd7 0 vco_bank

vdd8 vdd8 0 dc {supply}
vp8 lp8 0 dc {cm} ac 0.5
vn8 ln8 0 dc {cm} ac 0.5 180
rb8_3 vdd8 b8_3 1k
rb8_2 0 b8_2 1k
rb8_1 0 b8_1 1k
rb8_0 0 b8_0 1k
xbank8 lp8 ln8 b8_3 b8_2 b8_1 b8_0 vdd8 0 vco_bank

vdd9 vdd9 0 dc {supply}
vp9 lp9 0 dc {cm} ac 0.5
vn9 ln9 0 dc {cm} ac 0.5 180
rb9_3 vdd9 b9_3 1k
rb9_2 0 b9_2 1k
rb9_1 0 b9_1 1k
rb9_0 vdd9 b9_0 1k
xbank9 lp9 ln9 b9_3 b9_2 b9_1 b9_0 vdd9 0 vco_bank

vdd10 vdd10 0 dc {supply}
vp10 lp10 0 dc {cm} ac 0.5
vn10 ln10 0 dc {cm} ac 0.5 180
rb10_3 vdd10 b10_3 1k
rb10_2 0 b10_2 1k
rb10_1 vdd10 b10_1 1k
rb10_0 0 b10_0 1k
xbank10 lp10 ln10 b10_3 b10_2 b10_1 b10_0 vdd10 0 vco_bank

vdd11 vdd11 0 dc {supply}
vp11 lp11 0 dc {cm} ac 0.5
vn11 ln11 0 dc {cm} ac 0.5 180
rb11_3 vdd11 b11_3 1k
rb11_2 0 b11_2 1k
rb11_1 vdd11 b11_1 1k
rb11_0 vdd11 b11_0 1k
xbank11 lp11 ln11 b11_3 b11_2 b11_1 b11_0 vdd11 0 vco_bank

vdd12 vdd12 0 dc {supply}
vp12 lp12 0 dc {cm} ac 0.5
vn12 ln12 0 dc {cm} ac 0.5 180
rb12_3 vdd12 b12_3 1k
rb12_2 vdd12 b12_2 1k
rb12_1 0 b12_1 1k
rb12_0 0 b12_0 1k
xbank12 lp12 ln12 b12_3 b12_2 b12_1 b12_0 vdd12 0 vco_bank

vdd13 vdd13 0 dc {supply}
vp13 lp13 0 dc {cm} ac 0.5
vn13 ln13 0 dc {cm} ac 0.5 180
rb13_3 vdd13 b13_3 1k
rb13_2 vdd13 b13_2 1k
rb13_1 0 b13_1 1k
rb13_0 vdd13 b13_0 1k
xbank13 lp13 ln13 b13_3 b13_2 b13_1 b13_0 vdd13 0 vco_bank

vdd14 vdd14 0 dc {supply}
vp14 lp14 0 dc {cm} ac 0.5
vn14 ln14 0 dc {cm} ac 0.5 180
rb14_3 vdd14 b14_3 1k
rb14_2 vdd14 b14_2 1k
rb14_1 vdd14 b14_1 1k
rb14_0 0 b14_0 1k
xbank14 lp14 ln14 b14_3 b14_2 b14_1 b14_0 vdd14 0 vco_bank

vdd15 vdd15 0 dc {supply}
vp15 lp15 0 dc {cm} ac 0.5
vn15 ln15 0 dc {cm} ac 0.5 180
rb15_3 vdd15 b15_3 1k
rb15_2 vdd15 b15_2 1k
rb15_1 vdd15 b15_1 1k
rb15_0 vdd15 b15_0 1k
xbank15 lp15 ln15 b15_3 b15_2 b15_1 b15_0 vdd15 0 vco_bank

* SINGLE UNIT, IDEAL MID-SUPPLY
vmid_on mid_on 0 dc {supply/2}
vbit_on bit_on_src 0 dc {supply}
rbit_on bit_on_src bit_on 1k
xgate_on bit_on gate_on 0 vco_bank_gate
vp_on lp_on 0 dc {cm} ac 0.5
vn_on ln_on 0 dc {cm} ac 0.5 180
xunit_on lp_on ln_on gate_on mid_on 0 vco_bank_unit

* The same unit with its gates on an unloaded pin, as before the gate divider, for its cost
vbit_pin bit_pin_src 0 dc {supply}
rbit_pin bit_pin_src bit_pin 1k
vp_pin lp_pin 0 dc {cm} ac 0.5
vn_pin ln_pin 0 dc {cm} ac 0.5 180
xunit_pin lp_pin ln_pin bit_pin mid_on 0 vco_bank_unit

* SERIES SWITCH DROP
* A copy of the series switch carries 1 mA from ground, gate through the divider and on the pin
xswitch_gate drop_gate gate_on 0 0 sky130_fd_pr__nfet_01v8 w=46 l=0.15 nf=10
+ ad=13.34 as=13.34 pd=15.58 ps=15.58
idrop_gate 0 drop_gate 1m
xswitch_pin drop_pin bit_pin 0 0 sky130_fd_pr__nfet_01v8 w=46 l=0.15 nf=10
+ ad=13.34 as=13.34 pd=15.58 ps=15.58
idrop_pin 0 drop_pin 1m

vmid_off mid_off 0 dc {supply/2}
vbit_off bit_off_src 0 dc 0
rbit_off bit_off_src bit_off 1k
vp_off lp_off 0 dc {cm} ac 0.5
vn_off ln_off 0 dc {cm} ac 0.5 180
xunit_off lp_off ln_off bit_off mid_off 0 vco_bank_unit

.control
set num_threads=1
op
echo "code  mid_V  power_uW"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let power = -v(vdd$k)*i(vdd$k)*1e6
  let vmid = v(xbank{$k}.mid)
  echo "$k  $&vmid  $&power"
end
let gate_level = v(gate_on)
let drop_gate = v(drop_gate)*1e3
let drop_pin = v(drop_pin)*1e3
echo "RESULT gate_v $&gate_level"
echo "RESULT bit_pin_v $&v(bit_on)"
echo "RESULT switch_drop_1ma_mv $&drop_gate"
echo "RESULT switch_drop_1ma_pin_mv $&drop_pin"

* 1.9, 2.4 and 2.9 GHz
ac lin 3 1.9g 2.9g
let omega = 2*pi*frequency
echo "code  C_fF(1.9G 2.4G 2.9G)  Q(1.9G 2.4G 2.9G)"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let y = -(i(vp$k) - i(vn$k))/2
  let c = imag(y)/omega*1e15
  let q = imag(y)/real(y)
  echo "$k  $&c  $&q"
end
let y0 = -(i(vp0) - i(vn0))/2
let y1 = -(i(vp1) - i(vn1))/2
let y15 = -(i(vp15) - i(vn15))/2
let step = imag(y1 - y0)/omega*1e15
let qstep = imag(y1 - y0)/real(y1 - y0)
let stepavg = imag(y15 - y0)/omega*1e15/15
let yon = -(i(vp_on) - i(vn_on))/2
let yoff = -(i(vp_off) - i(vn_off))/2
let con = imag(yon)/omega*1e15
let coff = imag(yoff)/omega*1e15
let qon = imag(yon)/real(yon)
let qoff = imag(yoff)/real(yoff)
let ypin = -(i(vp_pin) - i(vn_pin))/2
let qpin = imag(ypin)/real(ypin)
let ron = real(1/yon)
let rpin = real(1/ypin)
echo "step code 1 minus 0 fF: $&step   Q of the step: $&qstep"
echo "average step (15 minus 0)/15 fF: $&stepavg"
echo "single unit on fF: $&con  off fF: $&coff  Q on: $&qon  Q off: $&qoff"
echo "RESULT unit_on_series_ohm $&ron"
echo "RESULT unit_on_q $&qon"
echo "RESULT unit_pin_series_ohm $&rpin"
echo "RESULT unit_pin_q $&qpin"
.endc

.end
