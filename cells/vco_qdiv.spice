.subckt vco_qdiv ckp ckn ip in qp qn off vdd vss

* MASTER LATCH
* transparent while ckp is high, so I moves on the rising edge of ckp
xmaster ckp ckn sn sp mp mn high low vss vco_qdiv_latch

* SLAVE LATCH
* Transparent while ckn is high. It takes the master half an input period later, so Q lags I by
* a quarter of the output period.
xslave ckn ckp mp mn sp sn high low vss vco_qdiv_latch

* OUTPUT DRIVERS
xdrvip mp on ip dhigh dlow foot vss vco_qdiv_driver
xdrvin mn on in dhigh dlow foot vss vco_qdiv_driver
xdrvqp sp on qp dhigh dlow foot vss vco_qdiv_driver
xdrvqn sn on qn dhigh dlow foot vss vco_qdiv_driver

* OFF INVERTER AND DRIVER FOOT
* off opens the shared foot of the drivers' first stages, so no stack slows their signal path.
xoffn on off dlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffp on off dhigh dhigh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xfoot foot on dlow vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58                          ; shared by the four 3 um first stages
xcfoot foot vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10        ; 0.2 pF, holds the foot during an edge

* DUMMY PRESCALER INPUT
* The prescaler's own vco_clkin loads ip, so the same cell on the same pins loads qp. The MIM
* stands for the prescaler's first stage on the cell's output, so both cells draw the same current
* through their internal rails.
xdummy qp dummy vdd vss vco_clkin
xdummyload dummy vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2  ; 22 fF

* LATCH RAILS
* The clocked devices push the latch nodes past their rails at every opaque edge. The drop
* follows the latches' own current, so it is smallest at the lowest input frequency. 285 and
* 256 ohm keep every latch device under 1.96 V at ff_cold from 1.9 GHz on, and the latches still
* divide 3.2 GHz at ss_cold once the buffer's clocks pass about 1.5 V.
xrhigh vdd high vss sky130_fd_pr__res_high_po w=2.56 l=1     ; 285 ohm
xrlow low vss vss sky130_fd_pr__res_high_po w=2.86 l=1       ; 256 ohm
xchigh high vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30        ; 1.8 pF
xclow low vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30          ; 1.8 pF

* DRIVER RAILS
* The drivers have rails of their own, so their current leaves the latches' drop alone. Each
* output overshoots its rail by up to 110 mV when the first stage switches, which these drops
* absorb at ff_cold.
xrdhigh vdd dhigh vss sky130_fd_pr__res_high_po w=1.71 l=1   ; 422 ohm
xrdlow dlow vss vss sky130_fd_pr__res_high_po w=3.44 l=1     ; 214 ohm
xcdhigh dhigh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdlow dlow vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends vco_qdiv

.subckt vco_qdiv_latch clk clkb dp dn qp qn high low vss

* INPUT STAGE
* Clocked inverters whose clock devices are shared by both halves. Only one half switches at a
* time, so each sees the whole clock device, and the clock load is half that of separate ones.
xnip qn dp tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1
+ ad=0.725 as=0.725 pd=5.58 ps=5.58
xnin qp dn tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1
+ ad=0.725 as=0.725 pd=5.58 ps=5.58
xntail tail clk low vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 nf=1
+ ad=1.015 as=1.015 pd=7.58 ps=7.58                        ; lvt, so a narrower tail with less clock load and feedthrough
xpip qn dp head high sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xpin qp dn head high sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xphead head clkb high high sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* HEAD COMPENSATION
* When the latch closes, clkb rises through the head device's overlap and lifts the head and the
* high latch node about 80 mV over the rail at ff_cold. clk falls at the same moment, so this
* capacitor takes the charge back. It costs 4 fF on each clock and lets the high latch rail drop
* less.
xcomph head clk sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3      ; 4.2 fF, about the head's overlap

* KEEPER
* Always on, so qp and qn are cross-coupled in both phases. A clocked hold stage instead let the
* divider lock at 2.5 GHz at tt with both nodes of each latch equal, master low and slave high,
* and never toggle. A fifth of the input stage, so the input stage overcomes it.
xknp qn qp low vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xkpp qn qp high high sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xknn qp qn low vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xkpn qp qn high high sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* BREAKER
* A weak pull-up on qp that conducts only while qp and qn are both low. It tips the latch out of
* the balanced operating point and out of a state with both nodes equal. Without it the divider
* needed 11 input cycles to leave the operating point at ss_cold and 3.2 GHz. The dummy drain on
* qn keeps both nodes equally loaded.
xbreak1 break qn high high sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xbreak2 qp qp break high sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xbreakdummy qn high high high sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends vco_qdiv_latch

.subckt vco_qdiv_driver a on y high low foot vss

* FIRST STAGE
* A plain inverter from the latch node, its nfet on the shared foot. A NAND with on here took
* 89 ps to rise, and the delay spent there spread with mismatch.
xn1 z a foot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58                          ; latch load held to what divides 3.2 GHz at ss_cold
xp1 z a high high sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xpon z on high high sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                       ; only holds z high while off

* OUTPUT INVERTER
* about 35 fF of load (the mixer driver, its wire and a prescaler input); the nfet is wider than
* half the pfet to balance the latch's slower rising edge, which leaves duty within 1.4% at tt
xoutn y z low vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1
+ ad=1.595 as=1.595 pd=12.08 ps=12.08
xoutp y z high high sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends vco_qdiv_driver
