.subckt vco_prescaler clk fdiv off vdd vss

* CLOCK INPUT
* vco_clkin gives ck, and one inverter gives ckb 40 to 60 ps later at ss_cold. The clocked
* inverters of a latch only pull one way during that skew, so it cannot race through. The divider
* carries the same vco_clkin on Q, on the same pins.
xclkin clk ck vdd vss vco_clkin
xckbn ckb ck low vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.487 as=0.487 pd=3.94 ps=3.94                        ; drives the first stage's 7.6 um of clock gates
xckbp ckb ck high high sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1
+ ad=0.974 as=0.974 pd=7.3 ps=7.3

* FIRST DIVIDE-BY-TWO STAGE
xm1 ck ckb s1n s1p m1p m1n high low vss vco_prescaler_latch1
xs1 ckb ck m1p m1n s1p s1n high low vss vco_prescaler_latch1

* SECOND STAGE CLOCKS
* The first stage's outputs cross slowly at ss_cold, and with them as clocks both latches of the
* next stage stayed half open and the stage toggled at random for about 15 ns after start-up.
* These inverters give it sharp complementary clocks.
xc2an c2p s1n low vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xc2ap c2p s1n high high sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.487 as=0.487 pd=3.94 ps=3.94
xc2bn c2n s1p low vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xc2bp c2n s1p high high sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.487 as=0.487 pd=3.94 ps=3.94

* SECOND STAGE
xm2 c2p c2n s2n s2p m2p m2n high low vss vco_prescaler_latch2
xs2 c2n c2p m2p m2n s2p s2n high low vss vco_prescaler_latch2

* THIRD STAGE CLOCKS
xc3an c3p s2n low vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xc3ap c3p s2n high high sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.487 as=0.487 pd=3.94 ps=3.94
xc3bn c3n s2p low vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xc3bp c3n s2p high high sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.487 as=0.487 pd=3.94 ps=3.94

* THIRD STAGE
xm3 c3p c3n s3n s3p m3p m3n high low vss vco_prescaler_latch2
xs3 c3n c3p m3p m3n s3p s3n high low vss vco_prescaler_latch2

* OUTPUT DRIVER
* fdiv is s3n and on, so off high holds fdiv low whatever the stages hold. Its rising and falling
* edges are matched at tt. With a slow rise fdiv's duty read 53.5%, each half period 0.57 input
* periods off 8, and the logic that counts fdiv should see its edges evenly spaced.
xoffn on off low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffp on off high high sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xzn z s3n zfoot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                          ; stacked pair as fast as the pfet
xzon zfoot on low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xzp z s3n high high sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xzpon z on high high sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xoutn fdiv z flow vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58                        ; slow edges keep fdiv's overshoot small
xoutp fdiv z fhigh fhigh sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1
+ ad=0.725 as=0.725 pd=5.58 ps=5.58                        ; rises as fast as xoutn falls
cwire_fdiv fdiv vss 3f                                       ; to the pin

* LOCAL RAILS
* The clocked devices push the first stage's nodes up to 120 mV past its rails when a latch
* closes, and the drop follows the current, which is smallest at 0.9 GHz. 1.31 kohm and
* 0.83 kohm keep every device under 1.96 V at ff_cold from 0.9 GHz on, while the first stage
* still divides 1.6 GHz at ss_cold. fdiv is driven from taps part way along the rail resistors,
* so it passes 90% of vdd at ss_cold while the stages keep their drop. A rail of its own would
* carry too little current for a steady drop.
xrhigha vdd fhigh vss sky130_fd_pr__res_high_po w=2.85 l=5.2   ; 736 ohm
xrhighb fhigh high vss sky130_fd_pr__res_high_po w=2.85 l=4    ; 574 ohm
xrlowa flow vss vss sky130_fd_pr__res_high_po w=2.85 l=3       ; 485 ohm
xrlowb low flow vss sky130_fd_pr__res_high_po w=2.85 l=1.8    ; 341 ohm
xcfhigh fhigh vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10        ; 0.2 pF
xcflow flow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xchigh high vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24          ; 1.2 pF
xclow low vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24

.ends vco_prescaler

* FIRST STAGE LATCH
* The divider's static latch scaled down for 1.6 GHz: clocked inverters with shared clock
* devices, a keeper and a breaker. Every node is driven in both phases, so nothing floats and
* no current flows with the clock stopped.
.subckt vco_prescaler_latch1 clk clkb dp dn qp qn high low vss

* INPUT STAGE
xnip qn dp tail vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1
+ ad=0.365 as=0.365 pd=3.1 ps=3.1                          ; a quarter of the divider's, for half its rate
xnin qp dn tail vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1
+ ad=0.365 as=0.365 pd=3.1 ps=3.1
xntail tail clk low vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1
+ ad=0.731 as=0.731 pd=5.62 ps=5.62
xpip qn dp head high sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1
+ ad=0.731 as=0.731 pd=5.62 ps=5.62
xpin qp dn head high sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1
+ ad=0.731 as=0.731 pd=5.62 ps=5.62
xphead head clkb high high sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1
+ ad=1.46 as=1.46 pd=11.06 ps=11.06

* KEEPER
* long enough for the input stage to overcome at ss_cold, short enough to resolve a balanced
* start within one phase
xknp qn qp low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xkpp qn qp high high sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xknn qp qn low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xkpn qp qn high high sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* BREAKER
* pulls qp up only while qp and qn are both low, as in the divider's latch
xbreak1 break qn high high sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xbreak2 qp qp break high sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xbreakdummy qn high high high sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends vco_prescaler_latch1

* LATER STAGE LATCH
* At 0.8 GHz and below the latch is smaller, with keepers strong enough to settle a stage within
* one phase, and it leaves every symmetric state on its own: the qn side of the input stage is
* wider, and a second breaker pulls qn down while both nodes are high. With the first breaker
* alone, one sizing held the third stage balanced near mid-rail through a 60-cycle run at
* ss_cold, and another took about 20 ns to start dividing in the whole chain there.
.subckt vco_prescaler_latch2 clk clkb dp dn qp qn high low vss

* INPUT STAGE
xnip qn dp tail vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1
+ ad=0.319 as=0.319 pd=2.78 ps=2.78                        ; 20% over xnin, the designed imbalance
xnin qp dn tail vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 nf=1
+ ad=0.261 as=0.261 pd=2.38 ps=2.38
xntail tail clk low vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1
+ ad=0.392 as=0.392 pd=3.28 ps=3.28
xpip qn dp head high sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 nf=1
+ ad=0.522 as=0.522 pd=4.18 ps=4.18
xpin qp dn head high sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 nf=1
+ ad=0.522 as=0.522 pd=4.18 ps=4.18
xphead head clkb high high sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 nf=1
+ ad=0.783 as=0.783 pd=5.98 ps=5.98

* KEEPER
* With 0.3 um keepers the second stage toggled at random for 20 ns after a start with clk high
* at ss_cold.
xknp qn qp low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xkpp qn qp high high sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xknn qp qn low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xkpn qp qn high high sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* BREAKERS
xbreak1 break qn high high sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xbreak2 qp qp break high sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xbreakdummy qn high high high sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xbreak3 qn qn nbreak vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xbreak4 nbreak qp low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xbreakdummy2 qp low low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends vco_prescaler_latch2
