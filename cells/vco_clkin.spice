.subckt vco_clkin in out vdd vss

* FIRST INVERTER
* the load that the divider's I output sees, so the dummy on Q copies this stage exactly
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.49 as=0.49 pd=3.94 ps=3.94

* SECOND INVERTER
* the first inverter's own load, kept inside the cell so the dummy's input Miller term matches
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2
+ ad=0.49 as=0.49 pd=4.02 ps=4.02

.ends vco_clkin
