.subckt vco_bank lp ln b3 b2 b1 b0 vdd vss

* MID-SUPPLY BIAS
* Every on unit loads mid with its two bias resistors, so mid sags towards 0.6 V at code 15.
* The divider is the compromise between that droop and the 1 mW budget. Width 4 keeps the current density low.
xrtop vdd mid vss sky130_fd_pr__res_high_po w=4 l=28
xrbot mid vss vss sky130_fd_pr__res_high_po w=4 l=28

* GATE LEVEL
* Every bit reaches its switch gates through a divider that holds them about 60 mV under vdd.
* At ff the supply is 1.98 V, so a gate on the pin plus its ripple would exceed the device limit.
xg3 b3 g3 vss vco_bank_gate
xg2 b2 g2 vss vco_bank_gate
xg1 b1 g1 vss vco_bank_gate
xg0 b0 g0 vss vco_bank_gate

* BIT 0
xu0 lp ln g0 mid vss vco_bank_unit

* BIT 1
xu1 lp ln g1 mid vss vco_bank_unit
xu2 lp ln g1 mid vss vco_bank_unit

* BIT 2
xu3 lp ln g2 mid vss vco_bank_unit
xu4 lp ln g2 mid vss vco_bank_unit
xu5 lp ln g2 mid vss vco_bank_unit
xu6 lp ln g2 mid vss vco_bank_unit

* BIT 3
xu7 lp ln g3 mid vss vco_bank_unit
xu8 lp ln g3 mid vss vco_bank_unit
xu9 lp ln g3 mid vss vco_bank_unit
xu10 lp ln g3 mid vss vco_bank_unit
xu11 lp ln g3 mid vss vco_bank_unit
xu12 lp ln g3 mid vss vco_bank_unit
xu13 lp ln g3 mid vss vco_bank_unit
xu14 lp ln g3 mid vss vco_bank_unit

.ends vco_bank

.subckt vco_bank_unit lp ln bit mid vss

* MIM PLATES
* 164 fF a side, which sets the 68 fF differential step after the off-state remainder is taken away.
* Both top plates face the tank, so the two halves mirror about the tank axis, and each bottom
* plate's substrate capacitance sits on a switch node, which the on switch shorts.
xcp lp a sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9
xcn ln b sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9

* SERIES SWITCH
* 46 um gives an on-unit Q of 59 at 1.9 GHz with the gate 60 mV under vdd.
* Each extra micron costs 3.4 fF of off-state bank capacitance.
xsw a bit b vss sky130_fd_pr__nfet_01v8 w=46 l=0.15 nf=10
+ ad=13.34 as=13.34 pd=15.58 ps=15.58

* SHUNT SWITCHES
* minimum width, because they only hold a and b at ground against the bias current
xsha a bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=2.0 ps=2.0
xshb b bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=2.0 ps=2.0

* OFF-STATE BIAS
* 75k for a 19 ns settle, because each terminal carries about 250 fF while it charges
xra a mid vss sky130_fd_pr__res_high_po w=0.35 l=75
xrb b mid vss sky130_fd_pr__res_high_po w=0.35 l=75

.ends vco_bank_unit

.subckt vco_bank_gate bit gate vss

* DIVIDER
* 4.1k over 151k sets the gates 3.4% under a bit driven through 1k, for about 12 uA per set bit
xrseries bit gate vss sky130_fd_pr__res_high_po w=0.35 l=3.4
xrdown gate vss vss sky130_fd_pr__res_high_po w=0.35 l=150

* RIPPLE
* The on channels couple the tank's common-mode ripple onto the gate line, which the divider
* alone cannot hold. A MIM of the units' own size is enough even with eight units on the line.
xcgate gate vss sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9

.ends vco_bank_gate
