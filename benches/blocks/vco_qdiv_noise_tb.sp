vco_qdiv latch noise at its switching point, and the divider's phase-noise floor (estimate)

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8 frequency=2.45e9 edge=30p
.temp 27

.include $ROOT/cells/vco_qdiv.spice
.include $ROOT/cells/vco_clkin.spice
.include $ROOT/cells/vco_prescaler.spice
.include $ROOT/benches/fdiv_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/divider_load.spice

* SUPPLIES
vdd vdd 0 {supply}
vclock vdd_clock 0 {supply}
vload vdd_load 0 {supply}

* SWITCHING DIVIDER
* Clocked from pulses through two inverters a side, for the slew of the master latch's nodes as
* they cross. It uses the whole divider with its loads and the prescaler on ip.
vckp ckp_source 0 pulse(0 {supply} 0 {edge} {edge} {0.5/frequency-edge} {1/frequency})
vckn ckn_source 0 pulse({supply} 0 0 {edge} {edge} {0.5/frequency-edge} {1/frequency})
xckp1 ckp_source ckp_mid vdd_clock 0 clock_inverter_small
xckp2 ckp_mid ckp vdd_clock 0 clock_inverter
xckn1 ckn_source ckn_mid vdd_clock 0 clock_inverter_small
xckn2 ckn_mid ckn vdd_clock 0 clock_inverter
voff off 0 0
xdiv ckp ckn ip in qp qn off vdd 0 vco_qdiv
xprescaler ip fdiv off vdd 0 vco_prescaler
xloadfdiv fdiv vdd_load 0 fdiv_load
xloadip ip vdd_load 0 divider_load
xloadin in vdd_load 0 divider_load
xloadqp qp vdd_load 0 divider_load
xloadqn qn vdd_load 0 divider_load

.subckt clock_inverter_small a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends clock_inverter_small

.subckt clock_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends clock_inverter

* HELD LATCH
* One latch, transparent (clk at the supply), with both inputs on one level. The DC sweep finds
* the level at which each output equals its input, where the latch switches. The latch sees its
* next stage's input and its own drivers through a second latch and four driver stages, and
* the local rails are the supply pins.
vheld_clk held_clk 0 {supply}
vheld_clkb held_clkb 0 0
vheld held_dp 0 dc 0.9 ac 1
vtie held_dn held_dp 0
xheld held_clk held_clkb held_dp held_dn held_qp held_qn vdd 0 0 vco_qdiv_latch
xheld_next held_clk held_clkb held_qp held_qn next_qp next_qn vdd 0 0 vco_qdiv_latch
xheld_drvp held_qp vdd held_yp vdd 0 0 0 vco_qdiv_driver
xheld_drvn held_qn vdd held_yn vdd 0 0 0 vco_qdiv_driver
xheld_drvp2 next_qp vdd next_yp vdd 0 0 0 vco_qdiv_driver
xheld_drvn2 next_qn vdd next_yn vdd 0 0 0 vco_qdiv_driver

.control
set num_threads=1

* SLEW AT THE CROSSING
* ngspice has no deriv in meas, so the slope is read 2 ps either side of the crossing.
save v(xdiv.mp) v(xdiv.mn) v(ip)
let period = 1/2.45e9
let tstep = period/200
let tstop = 24*period
tran $&tstep $&tstop 0 $&tstep
rusage all
let tstart = 12*period
meas tran cross_rise when v(xdiv.mp)=v(xdiv.mn) rise=1 td=$&tstart
meas tran cross_fall when v(xdiv.mp)=v(xdiv.mn) fall=1 td=$&tstart
let before_rise = cross_rise - 2p
let after_rise = cross_rise + 2p
let before_fall = cross_fall - 2p
let after_fall = cross_fall + 2p
meas tran mp_before_rise find v(xdiv.mp) at=$&before_rise
meas tran mn_before_rise find v(xdiv.mn) at=$&before_rise
meas tran mp_after_rise find v(xdiv.mp) at=$&after_rise
meas tran mn_after_rise find v(xdiv.mn) at=$&after_rise
meas tran mp_before_fall find v(xdiv.mp) at=$&before_fall
meas tran mn_before_fall find v(xdiv.mn) at=$&before_fall
meas tran mp_after_fall find v(xdiv.mp) at=$&after_fall
meas tran mn_after_fall find v(xdiv.mn) at=$&after_fall
meas tran output_period trig v(ip) val=0.9 rise=1 td=$&tstart targ v(ip) val=0.9 rise=2 td=$&tstart
let rise = (mp_after_rise - mn_after_rise) - (mp_before_rise - mn_before_rise)
let fall = (mp_before_fall - mn_before_fall) - (mp_after_fall - mn_after_fall)
let slew = (rise + fall)/2/4p
let f_output = 1/output_period
set slew = "$&slew"
set f_output = "$&f_output"

* TRIP POINT
save v(held_dp) v(held_qp) v(held_qn)
dc vheld 0.5 1.3 0.002
let offset = v(held_qn) - v(held_dp)
meas dc trip find v(held_dp) when offset=0
set trip = "$&trip"
alter vheld dc = $trip
op
let balance = v(held_qp) - v(held_qn)
echo "RESULT trip_v $trip"
echo "RESULT output_balance_v $&balance"

* NOISE
* KLU breaks .noise, so the sparse solver is used for it.
option sparse
save all
noise v(held_qp, held_qn) vheld dec 20 1e3 1e11 1
setplot noise1
let density_1mhz = onoise_spectrum[60]
let at_1mhz = frequency[60]
let psd = onoise_spectrum^2
let points = length(psd)
let white = 0
let k = 80
while k < points - 1
  let white = white + (psd[k] + psd[k+1])/2*(frequency[k+1] - frequency[k])
  let k = k + 1
end

* PHASE-NOISE FLOOR
* A noise voltage at the crossing moves the edge by v/slew. Both edges of an output come from
* the master, so the far-out floor is the edge jitter, from the noise above 10 MHz, sampled
* twice per output period. The noise at the offset itself moves every edge alike. The held
* latch has its whole DC gain, which a switching latch passes through only briefly, so the
* 1 MHz figure leans high.
let slew = $slew
let f_output = $f_output
let jitter = sqrt(white)/slew
let omega = 2*pi*f_output
let floor_far = 10*log10(omega^2*jitter^2/(2*f_output))
let floor_1mhz = 10*log10(10^(floor_far/10) + omega^2*density_1mhz^2/(2*slew^2))
let slew_ps = slew*1e-12
let output_ghz = f_output/1e9
let white_uv = sqrt(white)*1e6
let density_nv = density_1mhz*1e9
let jitter_fs = jitter*1e15
echo "RESULT master_slew_v_per_ps $&slew_ps"
echo "RESULT output_ghz $&output_ghz"
echo "RESULT noise_read_at_hz $&at_1mhz"
echo "RESULT noise_above_10mhz_uv $&white_uv"
echo "RESULT noise_1mhz_nv_per_rthz $&density_nv"
echo "RESULT edge_jitter_fs $&jitter_fs"
echo "RESULT pn_floor_far_dbc_estimate $&floor_far"
echo "RESULT pn_floor_1mhz_dbc_estimate $&floor_1mhz"
.endc
.end
