.subckt vco_prescaler clk fdiv off vdd vss

* LOCAL SUPPLY
* The dividers' dynamic nodes are pushed beyond their rails at every edge, so the stages run from
* a rail dropped through this resistor. The drop follows the current, which is largest at ff and
* smallest at ss_cold, where the margin is needed. It has no DC path, so it costs nothing in
* power-down.
xrail vdd vlocal vss sky130_fd_pr__res_high_po w=2.85 l=8    ; about 1 kohm, 50 to 90 mV at ff_cold
xdecap vlocal vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10        ; 200 fF, ripple under the drop

* CLOCK INPUT
xclkin clk ck vlocal vss vco_clkin
cwire_ck ck vss 3f                                           ; 25 um to the first stage

* DIVIDE BY EIGHT
xdiv1 ck q1 off vlocal vss vco_prescaler_fast
xdiv2 q1 q2 off vlocal vss vco_prescaler_slow
xdiv3 q2 q3 off vlocal vss vco_prescaler_slow

* OUTPUT DRIVER
* fdiv is q3 nor off, so off high holds fdiv low whatever the dividers hold
xpoff drive off vlocal vlocal sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.49 as=0.49 pd=3.94 ps=3.94                          ; pair in series for the 22 fF load
xpout fdiv q3 drive vlocal sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
xnout fdiv q3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                          ; matches the pfet pair
xnoff fdiv off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
cwire_fdiv fdiv vss 3f                                       ; to the pin

.ends vco_prescaler

* FIRST DIVIDE-BY-TWO STAGE
* A true single-phase clock (TSPC) flip-flop whose output feeds its own input, so q toggles on
* every rising edge of ck. It needs one clock phase and four clocked gates, which keeps the
* clock load and the power low. It toggles up to 2.4 GHz at ss_cold in
* benches/blocks/vco_prescaler_tb.sp, 1.5 times the highest clock that the IP gives.
.subckt vco_prescaler_fast ck q off vdd vss

* SAMPLING STAGE
* a follows not q while ck is low
xp1 x q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                          ; pair in series pulls a up in half a cycle at ss_cold
xp2 a ck x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 a q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                          ; minimum, alone against the pfet pair

* PRECHARGED STAGE
* b is precharged while ck is low and takes not a when ck rises
xp3 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                          ; minimum, precharge has the whole low phase
xn2 b a y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                          ; evaluation sets the top frequency
xn3 y ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* OUTPUT STAGE
* q takes not b while ck is high and floats while ck is low
xp4 q b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                          ; drives the next stage's four clocked gates
xn4 q ck z vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xn5 z b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* POWER-DOWN CLAMP
* With ck stopped low, q would drift on leakage into a level that draws current here and in the
* next stage. off holds it low, so every node sits at a rail.
xclamp q off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* STACK NODE CAPACITORS
* The nodes inside the stacks float for part of each cycle and are bootstrapped beyond a rail by
* the overlap capacitance of the gates beside them. These hold that down without slowing the
* stage, which capacitors on a or b would.
xcx x vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3              ; about 4 fF each
xcy y vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
xcz z vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3

.ends vco_prescaler_fast

* LATER DIVIDE-BY-TWO STAGES
* the first stage's circuit at minimum width, clocked at half the rate or less; the last stage
* holds its dynamic nodes for 2.2 ns at 0.9 GHz, which leakage at ff_hot does not upset
.subckt vco_prescaler_slow ck q off vdd vss

* SAMPLING STAGE
xp1 x q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 a ck x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1 a q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* PRECHARGED STAGE
xp3 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 b a y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3 y ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT STAGE
xp4 q b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xn4 q ck z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xn5 z b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN CLAMP
xclamp q off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* NODE CAPACITORS
* Speed is to spare here, so a and b carry capacitors too, smaller ones so that the second stage
* keeps most of its speed.
xca a vss sky130_fd_pr__cap_mim_m3_1 w=0.9 l=0.9              ; about 2 fF
xcb b vss sky130_fd_pr__cap_mim_m3_1 w=0.9 l=0.9
xcx x vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3              ; about 4 fF
xcy y vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
xcz z vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3

.ends vco_prescaler_slow
