.subckt vco_footer foot en vss

* SWITCH
* 320/0.15 keeps the drop under 10 mV at 3 mA, also with its gate at 1.57 V (en at 1.62 V)
xfooter foot gate vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=32
+ ad=92.8 as=92.8 pd=39.14 ps=39.14

* GATE LEVEL
* The gate sits 3% under en, through this resistor over the pull-down. With the gate on en at ff
* (1.98 V) the foot's ripple below vss took the switch past the device limit.
xrseries en gate vss sky130_fd_pr__res_high_po w=0.35 l=4

* PULL-DOWN
* 150 kohm holds an open en low, so the core stays off. It also sets the gate's time constant,
* about 3 ns at ss_cold, against 12 uA from en at 1.8 V.
xrpull1 gate pull vss sky130_fd_pr__res_high_po w=0.35 l=75
xrpull2 pull vss vss sky130_fd_pr__res_high_po w=0.35 l=75

.ends vco_footer
