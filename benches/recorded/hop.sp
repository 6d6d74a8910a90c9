SAKLO band hop between codes 7 and 8 at 0.9 V tuning, tt, 1.8 V, 27 C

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

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}
iref_bench iref 0 50u
rref_bench iref 0 1meg
ven_bench en_source 0 {vdd}
ren_bench en_source en 100
vpd_bench pd_source 0 0
rpd_bench pd_source pd 1k
vtune_bench vtune_source 0 0.9
rtune_bench vtune_source vtune 1k

* CODE
* Code 7 until 100 ns, code 8 until 250 ns, then code 7 again; every bit flips at each hop.
vb3_bench b3_source 0 pwl(0 0 100n 0 100.1n {vdd} 250n {vdd} 250.1n 0)
vb2_bench b2_source 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 250n 0 250.1n {vdd})
vb1_bench b1_source 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 250n 0 250.1n {vdd})
vb0_bench b0_source 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 250n 0 250.1n {vdd})
rb3_bench b3_source b3 1k
rb2_bench b2_source b2 1k
rb1_bench b1_source b1 1k
rb0_bench b0_source b0 1k

* DEVICE UNDER TEST
xdut vdd 0 iref en pd vtune b3 b2 b1 b0 lp ln outp outn off vco_osc
xcoil lp ln 0 coil
xclock outp outn vdd_load 0 divider_input

* KICK
ikick lp ln pulse(0 0.5m 0.1n 50p 50p 0.2n 1)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(lp) v(ln) v(xdut.pgate)
tran 4p 400n
wrdata hop.txt v(lp) v(ln) v(xdut.pgate)
rusage all
.endc
.end
