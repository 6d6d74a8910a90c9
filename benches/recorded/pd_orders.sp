SAKLO pd and en toggled in every order, supply current and output levels in each state, tt

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27

* CELLS
* The drawn blocks as their schematics
.include $ROOT/cells/vco_core.spice
.include $ROOT/cells/vco_bank.spice
.include $ROOT/cells/vco_varactor.spice
.include $ROOT/cells/vco_tail.spice
.include $ROOT/cells/vco_footer.spice
.include $ROOT/cells/vco_cmhold.spice
.include $ROOT/cells/vco_varbias.spice
.include $ROOT/cells/vco_buffer.spice
.include $ROOT/cells/vco_pd.spice
.include $ROOT/cells/vco_qdiv.spice
.include $ROOT/cells/vco_clkin.spice
.include $ROOT/cells/vco_prescaler.spice
.include $ROOT/cells/vco_divheader.spice
.include $ROOT/cells/vco_osc.spice
.include $ROOT/cells/saklo_vco.spice
.include $ROOT/benches/coil.spice
.include $ROOT/benches/divider_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/fdiv_load.spice

* TIMELINE
* pd low and en low from the ramp, en high at 120 us, pd high at 120.3 us with en high, en low at
* 140 us with pd high, en high at 160 us with pd high, pd low at 180 us with en high, en low at
* 180.3 us, pd high at 200 us with en low. Each state holds long enough for its current to
* settle except the two running ones, which last 300 ns.
.param t_ramp=1u
.param t_en1=120u t_pd1=120.3u t_en2=140u t_en3=160u t_pd2=180u t_en4=180.3u t_pd3=200u t_end=220u
.param rpd=1k

* SOURCES
vsupply vdd 0 pwl(0 0 {t_ramp} {vdd})
vdivider vdd_div 0 pwl(0 0 {t_ramp} {vdd})
vload vdd_load 0 pwl(0 0 {t_ramp} {vdd})
iref_bench iref 0 pwl(0 0 {t_ramp} 50u)
rref_bench iref 0 1meg
vtune_bench vtune_source 0 pwl(0 0 {t_ramp} 0.9)
rtune_bench vtune_source vtune 1k
vb3_bench b3 0 0
vb2_bench b2 0 0
vb1_bench b1 0 0
vb0_bench b0 0 0
ven_bench en_source 0 pwl(0 0 {t_en1} 0 {t_en1+1n} {vdd} {t_en2} {vdd} {t_en2+1n} 0 {t_en3} 0 {t_en3+1n} {vdd}
+ {t_en4} {vdd} {t_en4+1n} 0)
ren_bench en_source en 100
vpd_bench pd_source 0 pwl(0 0 {t_pd1} 0 {t_pd1+1n} {vdd} {t_pd2} {vdd} {t_pd2+1n} 0 {t_pd3} 0 {t_pd3+1n} {vdd})
rpd_bench pd_source pd {rpd}

* DEVICE UNDER TEST
xdut vdd vdd_div 0 iref en pd vtune b3 b2 b1 b0 lp ln ip in qp qn fdiv saklo_vco
xcoil lp ln 0 coil

* KICK
* The quiet coil, because the noisy one's breakpoints every 40 ps would cost millions of points
* over 220 us. A short current kick 1 ns after each rise of en starts the tank.
ikick lp ln pwl(0 0 {t_en1+1n} 0 {t_en1+1.05n} 0.5m {t_en1+1.25n} 0.5m {t_en1+1.3n} 0
+ {t_en3+1n} 0 {t_en3+1.05n} 0.5m {t_en3+1.25n} 0.5m {t_en3+1.3n} 0)
xloadip ip vdd_load 0 divider_load
xloadin in vdd_load 0 divider_load
xloadqp qp vdd_load 0 divider_load
xloadqn qn vdd_load 0 divider_load
xloadfdiv fdiv vdd_load 0 fdiv_load

.control
set num_threads=1
save i(vsupply) i(vdivider) v(pd) v(en) v(lp) v(ln) v(ip) v(in) v(qp) v(qn) v(fdiv) v(iref)

* The running states need the tank's own steps, the quiet ones up to 20 ns.
tran 10n 220u 0 20n
rusage accept
let supply_ua = -i(vsupply)*1e6
let divider_ua = -i(vdivider)*1e6
let missing = -999

* STATES
* Each state's currents are averaged over its last 5 us, or over the last 100 ns of a running one,
* and every output's lowest and highest level over the same window.
foreach state 1 2 3 4 5 6 7
  if $state = 1
    set label = "pd_low_en_low"
    let to = 120u
    let span = 5u
  end
  if $state = 2
    set label = "pd_low_en_high"
    let to = 120.3u
    let span = 100n
  end
  if $state = 3
    set label = "pd_high_en_high"
    let to = 140u
    let span = 5u
  end
  if $state = 4
    set label = "pd_high_en_low"
    let to = 160u
    let span = 5u
  end
  if $state = 5
    set label = "pd_high_en_high_again"
    let to = 180u
    let span = 5u
  end
  if $state = 6
    set label = "pd_falling_en_high"
    let to = 180.3u
    let span = 100n
  end
  if $state = 7
    set label = "pd_high_after_en_low"
    let to = 220u
    let span = 5u
  end
  let from = to - span
  let vdd_current = missing
  let div_current = missing
  meas tran vdd_current avg supply_ua from=$&from to=$&to
  meas tran div_current avg divider_ua from=$&from to=$&to
  echo "RESULT $label supply_ua $&vdd_current vdd_div_ua $&div_current"
  foreach node ip in qp qn fdiv lp
    let low = missing
    let high = missing
    meas tran low min v($node) from=$&from to=$&to
    meas tran high max v($node) from=$&from to=$&to
    echo "RESULT $label $node $&low to $&high V"
  end
end

* PD LEFT OPEN
* The pin's own pull-up powers the IP down with en low.
alterparam rpd=1e12
reset
tran 10n 40u 0 20n
rusage accept
let supply_ua = -i(vsupply)*1e6
let divider_ua = -i(vdivider)*1e6
* every let is made in the new run's plot, so the marker is set again
let missing = -999
let vdd_current = missing
let div_current = missing
let pin = missing
meas tran vdd_current avg supply_ua from=35u to=40u
meas tran div_current avg divider_ua from=35u to=40u
meas tran pin avg v(pd) from=35u to=40u
echo "RESULT pd_open supply_ua $&vdd_current vdd_div_ua $&div_current pd_v $&pin"
foreach node ip in qp qn fdiv lp
  let low = missing
  let high = missing
  meas tran low min v($node) from=35u to=40u
  meas tran high max v($node) from=35u to=40u
  echo "RESULT pd_open $node $&low to $&high V"
end
.endc
.end
