SAKLO operating point with en left open, tt, 1.8 V, 27 C

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27

.include $ROOT/cells/vco_core.spice
.include $ROOT/cells/vco_bank.spice
.include $ROOT/cells/vco_varactor.spice
.include $ROOT/cells/vco_tail.spice
.include $ROOT/cells/vco_footer.spice
.include $ROOT/cells/vco_cmhold.spice
.include $ROOT/cells/vco_varbias.spice
.include $ROOT/cells/vco_buffer.spice
.include $ROOT/cells/vco_pd.spice
.include $ROOT/cells/vco_osc.spice
.include $ROOT/benches/coil.spice
.include $ROOT/benches/divider_input.spice

* SOURCES
vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}
iref_bench iref 0 50u
rref_bench iref 0 1meg
vtune_bench vtune 0 0.2
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vpd pd 0 0

* DEVICE UNDER TEST
* en has no connection outside the IP.
xdut vdd 0 iref en pd vtune b3 b2 b1 b0 lp ln outp outn off vco_osc
xcoil lp ln 0 coil
xclock outp outn vdd_load 0 divider_input

.control
op
let supply_ua = -i(vsupply) * 1e6
print v(en) v(xdut.xfoot.gate) v(xdut.halt) v(xdut.tail) v(xdut.foot) v(lp) v(ln) supply_ua
.endc
.end
