.subckt vco_footer foot en vss

* SWITCH
* 320/0.15 keeps the drop under 10 mV at 2.5 mA, also with en at 1.62 V
xfooter foot en vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=32
+ ad=92.8 as=92.8 pd=39.14 ps=39.14

* PULL-DOWN
* 300 kohm holds an open en low, so the core stays off
xrpull1 en pull vss sky130_fd_pr__res_high_po w=0.35 l=150
xrpull2 pull vss vss sky130_fd_pr__res_high_po w=0.35 l=150

.ends vco_footer
