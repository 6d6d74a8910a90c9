.subckt divider_input ckp ckn vdd vss

* CLOCK DEVICES OF VCO_QDIV
* The shared tail and head of each latch's input stage carry the only gates on ckp and ckn. Their
* drains sit on the rails whenever the device conducts, so drain and source are both tied there,
* and the local rails of vco_qdiv are replaced by the pins.
xmastertail vss ckp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xslavehead vdd ckp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xslavetail vss ckn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xmasterhead vdd ckn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends divider_input
