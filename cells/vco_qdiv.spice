.subckt vco_qdiv ckp ckn ip in qp qn off vdd vss

* MASTER LATCH
* transparent while ckp is high, so I moves on the rising edge of ckp
xmaster ckp ckn sn sp mp mn high low vss vco_qdiv_latch

* SLAVE LATCH
* Transparent while ckn is high. It takes the master half an input period later, so Q lags I by
* a quarter of the output period.
xslave ckn ckp mp mn sp sn high low vss vco_qdiv_latch

* OUTPUT DRIVERS
xdrvip mp off ip high low vss vco_qdiv_driver
xdrvin mn off in high low vss vco_qdiv_driver
xdrvqp sp off qp high low vss vco_qdiv_driver
xdrvqn sn off qn high low vss vco_qdiv_driver

* DUMMY PRESCALER INPUT
* The prescaler's input stage loads ip, so an identical one loads qp to keep I and Q balanced.
* It runs from the local rails, because on the supply pin its unloaded output overshot to
* 2.10 V from drain to source at ff_cold.
xdummy qp dummy high low vco_clkin

* LOCAL RAILS
* Every output edge overshoots its rail by up to 70 mV through Cgd at ff_cold, which puts an nfet
* drain on a rail at 1.98 V past the device limit. The divider's own switching current holds high
* 130 to 220 mV under vdd at ff_cold over 1.9 to 3.2 GHz, and the outputs still pass 90% of vdd
* at ss_cold. The drop follows the current, so with the clocks stopped both rails sit on the pins.
xrhigh vdd high vss sky130_fd_pr__res_high_po w=2.85 l=1     ; 257 ohm
xrlow low vss vss sky130_fd_pr__res_high_po w=5.73 l=1      ; 129 ohm
xchigh high vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30        ; 1.8 pF
xclow low vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30          ; 1.8 pF

.ends vco_qdiv

.subckt vco_qdiv_latch clk clkb dp dn qp qn high low vss

* INPUT STAGE
* Clocked inverters whose clock devices are shared by both halves. Only one half switches at a
* time, so each sees the whole clock device, and the clock load is half that of separate ones.
xnip qn dp tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1
+ ad=0.725 as=0.725 pd=5.58 ps=5.58
xnin qp dn tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1
+ ad=0.725 as=0.725 pd=5.58 ps=5.58
xntail tail clk low vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58                       ; twice the data device, 3.6 GHz at ss_cold
xpip qn dp head high sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xpin qp dn head high sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xphead head clkb high high sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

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

.subckt vco_qdiv_driver a off y high low vss

* OFF INVERTER
xoffn on off low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffp on off high high sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* NAND WITH ON
* Two stages keep the output load off the latch node. The stack sits on the nfet side, where it
* costs least.
xnanda z a stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandon stack on low vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandpa z a high high sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandpon z on high high sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                       ; only holds z high while off

* OUTPUT INVERTER
* about 35 fF of load (the mixer driver, its wire and a prescaler input); 9 um against 3 um
* balances rise and fall to 0.3% of duty cycle at tt
xoutn y z low vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xoutp y z high high sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=1
+ ad=2.61 as=2.61 pd=18.58 ps=18.58

.ends vco_qdiv_driver
