SAKLO start-up with iref stepped at en, code 0 at 0.2 V, tt, 1.8 V, 27 C

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.option seed=1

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
.param bit3=0 bit2=0 bit1=0 bit0=0 vtune=0.2 en_low=0 t_en=5n
.include $ROOT/benches/fixture_osc.spice
xcoil lp ln 0 coil_noisy

* IREF STEP
* Cancels the fixture's 50 uA until en rises, so the reference and en step together.
icancel 0 iref pwl(0 50u 5n 50u 5.1n 0)


.control
save v(lp) v(ln) v(xdut.pgate) i(vsupply)
tran 4p 125n
let differential = v(lp) - v(ln)
meas tran vpp_at_50ns pp differential from=53n to=55n
meas tran vpp_at_120ns pp differential from=118n to=120n
meas tran pgate_at_55ns find v(xdut.pgate) at=55n
.endc
.end
