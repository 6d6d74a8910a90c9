.subckt vco_clkin in out vdd vss

* INPUT
* The divider's output edges are fast enough to push mid about 100 mV past its rail through the
* first inverter's overlap at ff_cold. The resistor slows the edge at the gates to about 15 ps.
xrin in inr vss sky130_fd_pr__res_high_po w=0.35 l=3         ; 3.9 kohm
cwire in vss 2f                                              ; stub beside the divider's output

* FIRST INVERTER
* the only load that the divider's output sees, so the dummy on Q copies this cell exactly
xn1 mid inr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26                        ; 5 to 8 fF at the pin with the wire
xp1 mid inr rail1 rail1 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.487 as=0.487 pd=3.94 ps=3.94                        ; 2x the nfet for a mid-rail threshold

* SECOND INVERTER
* drives the prescaler's first stage and its ckb inverter, about 12 um of gates
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2 out mid rail2 rail2 sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* LOCAL RAILS
* Each inverter has a rail of its own, so the first one, which sets the load on the divider,
* draws the same current whatever hangs on out. Both cells sit on the pins, and the divider loads
* its dummy's out with a capacitor like the prescaler's clock gates. The drops are sized at
* 0.9 GHz and ff_cold, where the current is smallest, and at ss_cold and 1.6 GHz the first
* inverter still switches on its 160 mV lower rail.
xr1 vdd rail1 vss sky130_fd_pr__res_high_po w=0.35 l=8       ; 8.9 kohm
xc1 rail1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10          ; 0.2 pF
xr2 vdd rail2 vss sky130_fd_pr__res_high_po w=0.35 l=3       ; 3.9 kohm
xc2 rail2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16          ; 0.5 pF

.ends vco_clkin
