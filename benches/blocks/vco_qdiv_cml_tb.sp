vco_qdiv latch candidates, static against current-mode: toggle range and power

* CORNER
* For the slow cold comparison use section ss, supply=1.62 and .temp -40.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8 frequency=2.8e9 edge=30p
.temp 27

.include $ROOT/cells/vco_qdiv.spice
.include $ROOT/cells/vco_clkin.spice
.include $ROOT/cells/vco_prescaler.spice
.include $ROOT/benches/fdiv_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/divider_load.spice

* CURRENT-MODE CANDIDATE
* Two resistor-loaded latches whose tails the clocks switch, a differential to single-ended
* stage per output and the same drivers as vco_qdiv. Its latches and bias draw current all the
* time, so a foot switch opens them while off is high.
.subckt cml_qdiv ckp ckn ip in qp qn off vdd vss
xmaster ckp ckn sn sp mp mn high foot vss cml_latch
xslave ckn ckp mp mn sp sn high foot vss cml_latch
xconvip mp mn cip vbias high vss cml_convert
xconvin mn mp cin vbias high vss cml_convert
xconvqp sp sn cqp vbias high vss cml_convert
xconvqn sn sp cqn vbias high vss cml_convert
xdrvip cip on ip high low dfoot vss vco_qdiv_driver
xdrvin cin on in high low dfoot vss vco_qdiv_driver
xdrvqp cqp on qp high low dfoot vss vco_qdiv_driver
xdrvqn cqn on qn high low dfoot vss vco_qdiv_driver
xdfoot dfoot on low vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdummy qp dummy vdd vss vco_clkin
xdummyload dummy vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xoffn on off low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffp on off high high sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfoot foot on vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrbias high vbias vss sky130_fd_pr__res_high_po w=0.35 l=20
xbias vbias vbias bfoot vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasoff bfoot on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrhigh vdd high vss sky130_fd_pr__res_high_po w=8 l=1
xrlow low vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xchigh high vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclow low vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends cml_qdiv

.subckt cml_latch clk clkb dp dn qp qn high foot vss
xrp high qp vss sky130_fd_pr__res_high_po w=0.35 l=4
xrn high qn vss sky130_fd_pr__res_high_po w=0.35 l=4
xnip qn dp track vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnin qp dn track vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtrack track clk foot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnlp qn qp hold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnln qp qn hold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold hold clkb foot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends cml_latch

.subckt cml_convert a b y vbias high vss
xna x a tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb y b tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpx x x high high sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpy y x high high sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail tail vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cml_convert

.subckt clock_chain a y vdd vss
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends clock_chain

* SUPPLIES
* each candidate on a supply of its own, so each one's power is read alone
vstatic vdd_static 0 {supply}
vcml vdd_cml 0 {supply}
vclock vdd_clock 0 {supply}
vload vdd_load 0 {supply}
voff off 0 0

* CLOCKS
* pulses with 30 ps edges through two inverters, one chain per candidate clock
vckp ckp_source 0 pulse(0 {supply} 0 {edge} {edge} {0.5/frequency-edge} {1/frequency})
vckn ckn_source 0 pulse({supply} 0 0 {edge} {edge} {0.5/frequency-edge} {1/frequency})
xckp_static ckp_source ckp_static vdd_clock 0 clock_chain
xckn_static ckn_source ckn_static vdd_clock 0 clock_chain
xckp_cml ckp_source ckp_cml vdd_clock 0 clock_chain
xckn_cml ckn_source ckn_cml vdd_clock 0 clock_chain

* CANDIDATES
* each with the prescaler on ip and the mixer driver load on every output
xstatic ckp_static ckn_static ip_static in_static qp_static qn_static off vdd_static 0 vco_qdiv
xstatic_prescaler ip_static fdiv_static off vdd_static 0 vco_prescaler
xstatic_fdiv fdiv_static vdd_load 0 fdiv_load
xstatic_ip ip_static vdd_load 0 divider_load
xstatic_in in_static vdd_load 0 divider_load
xstatic_qp qp_static vdd_load 0 divider_load
xstatic_qn qn_static vdd_load 0 divider_load
xcml ckp_cml ckn_cml ip_cml in_cml qp_cml qn_cml off vdd_cml 0 cml_qdiv
xcml_prescaler ip_cml fdiv_cml off vdd_cml 0 vco_prescaler
xcml_fdiv fdiv_cml vdd_load 0 fdiv_load
xcml_ip ip_cml vdd_load 0 divider_load
xcml_in in_cml vdd_load 0 divider_load
xcml_qp qp_cml vdd_load 0 divider_load
xcml_qn qn_cml vdd_load 0 divider_load

.control
set num_threads=1
save v(ip_static) v(ip_cml) i(vstatic) i(vcml)
let supply = 1.8
* ip's total voltage travel over the last ten input cycles counts its output cycles without a
* measure that can fail. A candidate divides when that count is half the input cycles within
* 5% and ip passes 10% and 90% of the supply.
foreach freq 0.5e9 1.9e9 2.8e9 3.2e9 3.6e9 4.0e9 4.5e9 5.0e9 5.5e9 6.0e9
  let period = 1/$freq
  let width = period/2 - 30e-12
  alter @vckp[pulse] = [ 0 1.8 0 30e-12 30e-12 $&width $&period ]
  alter @vckn[pulse] = [ 1.8 0 0 30e-12 30e-12 $&width $&period ]
  let tstep = period/40
  let tsettle = 16*period
  let tstop = 26*period
  tran $&tstep $&tstop 0 $&tstep
  rusage all
  foreach candidate static cml
    let travel_v = abs(deriv(v(ip_$candidate)))
    meas tran travel_$candidate integ travel_v from=$&tsettle to=$&tstop
    meas tran low_$candidate min v(ip_$candidate) from=$&tsettle to=$&tstop
    meas tran high_$candidate max v(ip_$candidate) from=$&tsettle to=$&tstop
    meas tran current_$candidate avg i(v$candidate) from=$&tsettle to=$&tstop
    let ratio = 10*2*(high_$candidate - low_$candidate)/travel_$candidate
    let power = -current_$candidate*supply*1e3
    let divides = 0
    if abs(ratio - 2) < 0.1 & low_$candidate < 0.1*supply & high_$candidate > 0.9*supply
      let divides = 1
    end
    echo "RESULT f $freq $candidate ratio $&ratio divides $&divides power_mw $&power"
  end
  destroy all
end
.endc
.end
