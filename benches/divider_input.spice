.subckt divider_input ckp ckn vdd vss

* CLOCK DEVICES OF VCO_QDIV
* The shared tail and head of each latch's input stage and the head compensation capacitor carry
* the only loads on ckp and ckn. Their other ends sit on a rail whenever the clock edge arrives,
* so they are tied there, and the local rails of vco_qdiv are replaced by the pins.
xmastertail vss ckp vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 nf=1
+ ad=1.015 as=1.015 pd=7.58 ps=7.58
xslavehead vdd ckp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmastercomp vdd ckp sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
xslavetail vss ckn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 nf=1
+ ad=1.015 as=1.015 pd=7.58 ps=7.58
xmasterhead vdd ckn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xslavecomp vdd ckn sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3

.ends divider_input
