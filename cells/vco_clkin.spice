.subckt vco_clkin in out vdd vss

* FIRST INVERTER
* the only load that the divider's output sees, so the dummy on Q copies this cell exactly
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                          ; 5 to 8 fF at the pin with the wire
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.49 as=0.49 pd=3.94 ps=3.94                          ; 2x the nfet for a mid-rail threshold

* SECOND INVERTER
* drives the first divider stage's clock gates and about 40 um of wire
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                          ; fan-out of about 3 from the first inverter
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT WIRE ESTIMATE
* The cell sits beside the divider's output, on Q as on I, so both carry the same short stub.
cwire in vss 2f

.ends vco_clkin
